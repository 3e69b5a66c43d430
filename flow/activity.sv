// Dumps rx_logic's activity over a window of tracking words in the reset test.
`timescale 1ps/1ps

module activity_window;

  localparam int SETTLE_WORDS = 8;       // after the first word in TRACK
  localparam int WINDOW_WORDS = 256;     // ends before the idle gap of tb_reset
  localparam logic [2:0] TRACK = 3'd5;

  string path;

  initial begin
    if (!$value$plusargs("vcd=%s", path))
      $fatal(1, "activity_window: no +vcd=PATH");

    wait (tb_reset.rst_n === 1'b1 && tb_reset.state === TRACK);
    repeat (SETTLE_WORDS) @(posedge tb_reset.clk_word);

    $dumpfile(path);
    $dumpvars(0, tb_reset.dut);
    for (int word = 0; word < WINDOW_WORDS; word++) begin
      @(posedge tb_reset.clk_word);
      if (tb_reset.state !== TRACK)
        $fatal(1, "activity_window: left TRACK %0d words into the window", word);
    end

    // One ps after the last edge lets that edge's updates into the dump.
    #1;
    $display("activity_words = %0d", WINDOW_WORDS);
    $display("activity_from_ps = %0t", $time - WINDOW_WORDS * 1000);
    $dumpflush;
    $finish;
  end

endmodule
