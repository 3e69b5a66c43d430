// Logic reset, asserted at once and released 8 words after a two-flop synchroniser.
module reset_sync (
  input  logic clk_word,
  input  logic rst_n,        // asynchronous, from the pin
  output logic rst_int_n,    // for asynchronous clears
  output logic rst_sync_n    // same timing, for the bit selector's synchronous reset
);

  localparam int HOLD_WORDS = 8;

  logic [1:0] sync;
  logic [3:0] held;
  logic       release_now;

  assign release_now = sync[1] && held >= 4'(HOLD_WORDS - 1);

  // Two flops carry the same value, so that no net serves as both an asynchronous and a
  // synchronous reset.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      sync       <= 2'b00;
      held       <= 4'd0;
      rst_int_n  <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (sync[1] && held != 4'(HOLD_WORDS))
        held <= held + 4'd1;
      rst_int_n  <= release_now;
      rst_sync_n <= release_now;
    end
  end

endmodule
