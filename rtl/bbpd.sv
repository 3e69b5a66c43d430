// Early or late majority vote of a word from its 0 and 180 degree samples.
module bbpd (
  input  logic        clk_word,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] samples,   // the odd samples are not used
  /* verilator lint_on UNUSEDSIGNAL */
  output logic        up,        // sampling early, the code must rise
  output logic        down       // sampling late, the code must fall
);

  logic       last_data, last_edge;
  logic [8:0] data_bits;         // D(-1) to D(7)
  logic [7:0] edge_bits;         // E(-1) to E(6)
  logic [3:0] early, late;

  // The last word's samples 28 and 30 are refilled every word and need no reset.
  always_ff @(posedge clk_word) begin
    last_data <= samples[28];
    last_edge <= samples[30];
  end

  // PAIRS
  always_comb begin
    data_bits[0] = last_data;
    edge_bits[0] = last_edge;
    for (int i = 0; i < 8; i++)
      data_bits[i + 1] = samples[4*i];
    for (int i = 0; i < 7; i++)
      edge_bits[i + 1] = samples[4*i + 2];
  end

  // VOTE
  always_comb begin
    early = 4'd0;
    late  = 4'd0;
    for (int k = 0; k < 8; k++) begin
      if (data_bits[k] != data_bits[k + 1]) begin
        if (edge_bits[k] == data_bits[k])
          early = early + 4'd1;
        else
          late = late + 4'd1;
      end
    end
  end

  assign up   = early > late;
  assign down = late > early;

endmodule
