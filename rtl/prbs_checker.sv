// Self-synchronising PRBS7 check of the selector's words, with an error count and a lock flag.
module prbs_checker (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        clear,        // error counter only
  input  logic [8:0]  data,         // data[0] is the earliest bit
  input  logic [3:0]  count,
  output logic [15:0] errors,       // saturating
  output logic        prbs_lock     // 64 checked bits in a row without error
);

  localparam int LOCK_BITS = 64;

  logic [6:0]  history, history_next;    // history[0] is the last bit received
  logic [2:0]  received, received_next;  // saturating at 7
  logic [6:0]  run, run_next;            // clean checked bits, saturating at LOCK_BITS
  logic [15:0] stream;                   // oldest first
  logic [8:0]  checked, mismatch;
  logic [3:0]  word_errors, clean_tail;
  logic [7:0]  run_sum;
  logic [16:0] errors_sum;

  // CHECKS
  // x^7 + x^6 + 1, so every bit is the XOR of the bits 7 and 6 before it.
  always_comb begin
    for (int k = 0; k < 7; k++)
      stream[k] = history[6 - k];
    stream[15:7] = data;

    word_errors = 4'd0;
    for (int i = 0; i < 9; i++) begin
      checked[i]  = 4'(i) < count && 4'(received) + 4'(i) >= 4'd7;
      mismatch[i] = checked[i] && (data[i] != (stream[i] ^ stream[i + 1]));
      word_errors = word_errors + {3'd0, mismatch[i]};
    end
  end

  // RUN AND HISTORY
  always_comb begin
    clean_tail = 4'd0;
    for (int i = 0; i < 9; i++) begin
      if (mismatch[i])
        clean_tail = 4'd0;
      else if (checked[i])
        clean_tail = clean_tail + 4'd1;
    end

    run_sum = {1'b0, run} + {4'd0, clean_tail};
    if (word_errors != 4'd0)
      run_next = {3'd0, clean_tail};
    else if (run_sum >= 8'(LOCK_BITS))
      run_next = 7'(LOCK_BITS);
    else
      run_next = run_sum[6:0];

    history_next  = history;
    received_next = received;
    for (int i = 0; i < 9; i++) begin
      if (4'(i) < count) begin
        history_next = {history_next[5:0], data[i]};
        if (received_next != 3'd7)
          received_next = received_next + 3'd1;
      end
    end
  end

  assign errors_sum = {1'b0, errors} + {13'd0, word_errors};

  // REGISTERS
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      history  <= 7'd0;
      received <= 3'd0;
      run      <= 7'd0;
      errors   <= 16'd0;
    end else begin
      history  <= history_next;
      received <= received_next;
      run      <= run_next;
      if (clear)
        errors <= 16'd0;
      else
        errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
    end
  end

  assign prbs_lock = run == 7'(LOCK_BITS);

endmodule
