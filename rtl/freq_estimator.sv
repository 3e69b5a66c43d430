// Frequency offset from two slips of the voted edge position in the same direction.
module freq_estimator (
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic               clear,         // on the edge that enters acquisition
  input  logic               run,           // wake_seq in acquisition
  input  logic [1:0]         position,      // from ospd, same word
  input  logic               no_edge,
  input  logic [7:0]         quiet_words,   // words without a slip that make the offset small
  output logic               done,
  output logic               small_offset,  // no slip in quiet_words words, so no preset
  output logic signed [11:0] preset,        // integral word, 1/256 code a word
  output logic [2:0]         k1,            // eighths of a code
  output logic [2:0]         k2             // integral units a vote
);

  // GAIN TABLE
  // Rows by |preset| in integral units, the low row below MID_FROM.
  localparam int         MID_FROM  = 131;
  localparam int         HIGH_FROM = 393;
  localparam logic [2:0] K1_LOW    = 3'd3;
  localparam logic [2:0] K2_LOW    = 3'd1;
  localparam logic [2:0] K1_MID    = 3'd3;
  localparam logic [2:0] K2_MID    = 3'd1;
  localparam logic [2:0] K1_HIGH   = 3'd2;
  localparam logic [2:0] K2_HIGH   = 3'd1;

  localparam int MIN_SPAN = 8;
  localparam int SPANS    = 512;

  typedef struct packed {
    logic [1:0] q;             // held position
    logic       q_valid;
    logic [1:0] prev_p;        // last word's position
    logic       prev_valid;
    logic       last_dir;      // 1 is up
    logic       dir_valid;
    logic [1:0] slips;
    logic [8:0] age;           // words since the reference
    logic [7:0] quiet;         // words since the last slip
    logic       done;
    logic       small_offset;
    logic [8:0] span;          // words from the reference to the second slip
    logic       rising;
  } estimator_t;

  estimator_t  now, next;
  logic [7:0]  quiet_limit;
  logic [1:0]  delta;
  logic        held, direction, slip;
  logic [10:0] magnitude;
  logic [10:0] reciprocal [SPANS];

  // A window of 0 words is taken as 1.
  assign quiet_limit = (quiet_words == 8'd0) ? 8'd1 : quiet_words;

  // NEXT STATE
  always_comb begin
    next      = now;
    slip      = 1'b0;
    held      = now.prev_valid && position == now.prev_p;
    delta     = position - now.q;
    direction = delta == 2'd1;

    if (run && !now.done) begin
      next.age = (now.age == 9'd511) ? now.age : now.age + 9'd1;

      if (!no_edge) begin
        if (!now.q_valid) begin
          if (held) begin
            next.q       = position;
            next.q_valid = 1'b1;
          end
        end else if (held && position != now.q) begin
          next.q = position;
          if (delta[0]) begin
            if (now.dir_valid && direction == now.last_dir) begin
              slip       = 1'b1;
              next.slips = now.slips + 2'd1;
              if (now.slips == 2'd1) begin
                next.done   = 1'b1;
                next.span   = now.age + 9'd1;
                next.rising = direction;
              end
            end else begin
              next.slips     = 2'd0;
              next.age       = 9'd0;
              next.last_dir  = direction;
              next.dir_valid = 1'b1;
            end
          end else begin
            next.dir_valid = 1'b0;
            next.slips     = 2'd0;
          end
        end
        next.prev_p     = position;
        next.prev_valid = 1'b1;
      end

      next.quiet = slip ? 8'd0 : (now.quiet == 8'd255) ? now.quiet : now.quiet + 8'd1;
      if (!next.done && next.quiet >= quiet_limit) begin
        next.done         = 1'b1;
        next.small_offset = 1'b1;
      end
    end

    if (clear)
      next = '0;
  end

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n)
      now <= '0;
    else
      now <= next;
  end

  assign done         = now.done;
  assign small_offset = now.small_offset;

  // PRESET AND GAINS
  // 0.5 UI is 32 codes, 8192 units, spread over the span. The span is under twice quiet_words,
  // so under SPANS words, because each slip comes within quiet_words words of the slip before it
  // or of the clear, and the reference comes after both. A table replaces the divider, which
  // would be about 120 gates deep.
  for (genvar i = 0; i < SPANS; i++) begin : g_reciprocal
    assign reciprocal[i] = 11'(8192 / ((i < MIN_SPAN) ? MIN_SPAN : i));
  end

  assign magnitude = reciprocal[now.span];

  always_comb begin
    preset = 12'sd0;
    if (now.done && !now.small_offset)
      preset = now.rising ? $signed({1'b0, magnitude}) : -$signed({1'b0, magnitude});
  end

  always_comb begin
    k1 = K1_LOW;
    k2 = K2_LOW;
    if (!now.small_offset && 32'(magnitude) >= HIGH_FROM) begin
      k1 = K1_HIGH;
      k2 = K2_HIGH;
    end else if (!now.small_offset && 32'(magnitude) >= MID_FROM) begin
      k1 = K1_MID;
      k2 = K2_MID;
    end
  end

endmodule
