// Reset, calibration, acquisition and tracking sequence, driven by the link layer's wake.
module wake_seq (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        wake,             // asynchronous, from the link layer
  input  logic        cal_enable,
  input  logic        recalibrate,      // write pulse
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        estimate_done,
  input  logic [15:0] cal_timeout,      // words
  input  logic [15:0] acq_timeout,      // words
  output logic [2:0]  state,
  output logic        wake_sync,
  output logic        cal_start,
  output logic        cal_run,
  output logic        estimate_clear,
  output logic        estimate_run,
  output logic        load_estimate,
  output logic        load_default,
  output logic        track_start,      // on the edge that enters TRACK
  output logic        track,
  output logic        coast,
  output logic        locked_once,
  output logic        cal_timed_out,
  output logic        acq_timed_out
);

  // STATES
  localparam logic [2:0] RESET    = 3'd0;
  localparam logic [2:0] CAL      = 3'd1;
  localparam logic [2:0] CAL_FAIL = 3'd2;
  localparam logic [2:0] IDLE     = 3'd3;
  localparam logic [2:0] ACQUIRE  = 3'd4;
  localparam logic [2:0] TRACK    = 3'd5;
  localparam logic [2:0] COAST    = 3'd6;

  logic [1:0]  wake_meta;
  logic [2:0]  state_next;
  logic [15:0] timer;               // words in CAL or ACQUIRE
  logic [16:0] timer_words;
  logic        timer_end;
  logic        acq_expired;

  // WAKE SYNCHRONISER
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n)
      wake_meta <= 2'b00;
    else
      wake_meta <= {wake_meta[0], wake};
  end

  assign wake_sync = wake_meta[1];

  // TIME-OUTS
  assign timer_words = {1'b0, timer} + 17'd1;
  assign timer_end   = timer_words >= {1'b0, (state == CAL) ? cal_timeout : acq_timeout};

  // TRANSITIONS
  // IDLE lies only between calibration and the first wake, so a wake in IDLE always acquires.
  // A wake that falls in ACQUIRE ends the acquisition as a small offset would, so that later
  // bursts track from their first word.
  // cal_enable resets to 1, so a write of 0 stops a calibration under way and leaves the trims to
  // trim_override.
  always_comb begin
    state_next = state;
    case (state)
      RESET:    state_next = cal_enable ? CAL : IDLE;
      CAL:      if (!cal_enable)
                  state_next = IDLE;
                else if (cal_done)
                  state_next = cal_fail ? CAL_FAIL : IDLE;
                else if (timer_end)
                  state_next = CAL_FAIL;
      CAL_FAIL: if (recalibrate)
                  state_next = CAL;
      IDLE:     if (wake_sync)
                  state_next = ACQUIRE;
      ACQUIRE:  if (!wake_sync)
                  state_next = COAST;
                else if (estimate_done || timer_end)
                  state_next = TRACK;
      TRACK:    if (!wake_sync)
                  state_next = COAST;
      COAST:    if (wake_sync)
                  state_next = TRACK;
      default:  state_next = RESET;
    endcase
  end

  // MODES
  assign cal_start      = state != CAL && state_next == CAL;
  assign cal_run        = state == CAL;
  assign estimate_clear = state == IDLE && state_next == ACQUIRE;
  assign estimate_run   = state == ACQUIRE;
  assign load_estimate  = state == ACQUIRE && state_next == TRACK && estimate_done;
  assign acq_expired    = state == ACQUIRE && state_next == TRACK && !estimate_done;
  assign load_default   = acq_expired || (state == ACQUIRE && state_next == COAST);
  assign track_start    = state != TRACK && state_next == TRACK;
  assign track          = state == TRACK;
  assign coast          = state == COAST;

  // REGISTERS
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      state         <= RESET;
      timer         <= 16'd0;
      locked_once   <= 1'b0;
      cal_timed_out <= 1'b0;
      acq_timed_out <= 1'b0;
    end else begin
      state <= state_next;

      if (state_next != state || (state != CAL && state != ACQUIRE))
        timer <= 16'd0;
      else
        timer <= timer_words[15:0];

      if (cal_start)
        cal_timed_out <= 1'b0;
      else if (state == CAL && state_next == CAL_FAIL && !cal_done)
        cal_timed_out <= 1'b1;

      if (acq_expired)
        acq_timed_out <= 1'b1;

      if (load_estimate || load_default)
        locked_once <= 1'b1;
    end
  end

endmodule
