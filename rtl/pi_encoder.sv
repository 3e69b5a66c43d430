// Code to quadrant select and weight of each PI, launched on the falling edge of clk_word.
module pi_encoder (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [6:0]  code,        // PI 0, 1/64 UI
  output logic [27:0] pi_sel_wt    // PI k in [7k+6:7k] as {sel1, sel0, wt[4:0]}
);

  // The quadrant is Gray coded and the weight counts down in odd quadrants, so sel changes only
  // where the leaving input has zero weight.
  function automatic logic [6:0] encode(input logic [6:0] pi_code);
    return {pi_code[6], pi_code[6] ^ pi_code[5], pi_code[4:0] ^ {5{pi_code[5]}}};
  endfunction

  // The falling edge keeps the bus still through the high half, while the PI latches are open.
  always_ff @(negedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 4; k++)
        pi_sel_wt[7*k +: 7] <= encode(7'(16*k));
    end else begin
      for (int k = 0; k < 4; k++)
        pi_sel_wt[7*k +: 7] <= encode(code + 7'(16*k));
    end
  end

endmodule
