// Two d16 halves a clk_word cycle make one word of 32 samples.
module deser_1to2 (
  input  logic        clk_word,
  input  logic [15:0] d16,
  output logic [31:0] samples   // samples[0] is the earliest
);

  logic [15:0] early_half;

  always_ff @(negedge clk_word)
    early_half <= d16;

  always_ff @(posedge clk_word)
    samples <= {d16, early_half};

endmodule
