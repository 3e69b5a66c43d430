// rx_logic inside the transistor lane through d_cosim, with ports of at most 32 bits.
module lane_loop_logic (
  input  logic [24:0] port,       // {rst_n, wake, reg_write, reg_addr, reg_wdata}
  input  logic [16:0] demux,      // {clk_word, d16}
  output logic [27:0] code,
  output logic [27:0] trim_high,  // samplers 7 to 4
  output logic [27:0] trim_low    // samplers 3 to 0
);

  logic        rst_n, wake, reg_write, clk_word;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata, d16, reg_rdata;
  logic [8:0]  data;
  logic [3:0]  count;
  logic [27:0] pi_sel_wt;
  logic [55:0] trim;
  logic [2:0]  state;
  logic        cal_fail, acq_timeout;
  integer      word;

  assign {rst_n, wake, reg_write, reg_addr, reg_wdata} = port;
  assign {clk_word, d16} = demux;
  assign code = pi_sel_wt;
  assign {trim_high, trim_low} = trim;

  rx_logic logic_under_test (
    .clk_word, .rst_n, .wake, .d16, .reg_addr, .reg_wdata, .reg_write, .reg_rdata, .data, .count, .pi_sel_wt,
    .trim, .state, .cal_fail, .acq_timeout
  );

  // TRACE
  // Printed on the fall, when the registers hold what the rise left and the bus still holds the
  // code that the PIs latched in the high half.
  initial word = 0;
  always @(negedge clk_word) begin
    $display("loop_trace %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %08x %0d %0d",
             word, rst_n, wake, state, pi_sel_wt[6:0], pi_sel_wt[13:7], pi_sel_wt[20:14], pi_sel_wt[27:21],
             logic_under_test.phase_acc, logic_under_test.integral, logic_under_test.preset,
             logic_under_test.estimate_done, logic_under_test.small_offset, logic_under_test.k1,
             logic_under_test.k2, logic_under_test.centred, logic_under_test.phase, count, data,
             logic_under_test.samples, logic_under_test.prbs_lock, logic_under_test.prbs_errors);
    word = word + 1;
  end

endmodule
