Closed-loop lane
================

The lane_loop bench closes the clock recovery loop on transistors. It is the lane's deck (channel, pads, both
neighbours and the whole slice of the corner) with rx_logic in the same ngspice run, so the PI code that the
samplers see is the one the logic launches from the samples that the slice itself took. The far end starts
sending PRBS7 at wake with a frequency offset against the bench clocks, and the logic's own sequencer, estimator,
loop and bit selector take it from there.

Bench
-----

rx_logic runs inside ngspice through the XSPICE d_cosim model. The wrapper tb/lane_loop_logic.v is compiled
with Verilator by ngspice's vlnggen script in the run folder on every run. The RTL is the same set of files that
the flow synthesises.

.. list-table::
   :header-rows: 1

   * - Path
     - Bridge
     - Timing
   * - clk_word and d16[15:0] from the demultiplexer into the logic
     - adc_bridge at vdd/2
     - 1 ps
   * - rst_n, wake and the register port (reg_write, reg_addr, reg_wdata) from the bench
     - PWL sources at 0 and vdd through adc_bridge
     - 1 ps
   * - pi_sel_wt (4 x 7 bits) from the logic into the four PIs
     - d_cosim output delay, then dac_bridge
     - 216, 270 and 163 ps after the clk_word fall at tt, ss and ff, 15 ps ramps
   * - trim (8 x 7 bits) from the logic into the samplers
     - d_cosim output delay, then dac_bridge
     - as pi_sel_wt

The launch delays are the late paths of the routed logic from the clk_word fall to pi_sel_wt at ss and ff
(doc/flow.rst). The flow times no typical corner, so tt takes the mean of the two. XSPICE bridges default to 1 ns,
which would hold a code across the next latch window, so every delay in the deck is given.

The logic's d16 pins, their routed wires and the couplers to clk_word and to the neighbouring bit are those of the
lane (benches/logic_loads.sp).

Verilator's ports through the d_cosim shim carry at most 32 bits each, so the wrapper has two input ports (25 port
bits and 17 demultiplexer bits) and three outputs of 28 bits. vlnggen keeps the ports in their declared order,
and the bench fails if its generated port list differs from the order that the deck connects.

Sequence
--------

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - supplies ramp in 100 ps, clocks start, rst_n low
   * - 0.5 ns
     - rst_n released; reset_sync holds the logic for 8 words after its two flops
   * - 12.0 to 18.25 ns
     - five register writes of 1.25 ns each, so that each meets exactly one rising clk_word edge: the trims of
       samplers 0 to 7 (TRIM_CODE, two a write), then CONTROL with trim_override set and cal_enable clear
   * - 18.5 ns
     - wake rises
   * - 18.5 ns plus the start phase
     - the far end's first bit; the line is at zero differential before it
   * - 66 ns
     - end (528 UI)

The trims are offset_cal's result on this corner's link model, as the lane takes them (tb/run_lane_codes.py). The
start phase within the first word comes from the seed as in the link model's lock cases (seed 1, 0.113 UI). The
logic resets its phase accumulator to 0, so the four PIs start at codes 0, 16, 32 and 48, two of them on a
quadrant crossing.

Each row of the trace is printed by the wrapper at a clk_word fall, when the registers hold what the rising edge
before left them and pi_sel_wt holds the code that the PIs latched in that high half. measure/loop_trace.py times
each row on the transistor clk_word and writes loop_trace.txt.

Measurement
-----------

measure/lane_loop.py compares the logic's data output with the far end's bits, as the link model does for its own
lock figure, and also reads the logic's PRBS checker.

Results
-------

Failures met
------------

- Icarus through ivlng. d_cosim with simulation="ivlng" loaded the compiled design and ran its initial blocks, but
  no input change from the bridges ever reached it, with wire or variable ports and with a 1 ps timescale; with
  variable ports one case hung. The same small design built with Verilator (vlnggen) followed its inputs, so the
  bench uses Verilator.
- Ports over 32 bits. A 42-bit input port passed only its low 32 bits through the shim, so rst_n, wake and
  reg_write never reached the logic, and vlnggen cannot build a port over 64 bits at all. The wrapper's ports are
  at most 28 bits wide.
- $fopen in the Verilated design ended ngspice with a double free, so the trace goes to standard output with
  $display, and measure/loop_trace.py takes the rows from ngspice's log. ngspice's progress line ends in a
  carriage return and can share a line of the log with a row, so the rows are split at carriage returns too.
- Register writes under the internal reset. The first run wrote the trims and CONTROL from 4 ns, inside the 8
  words for which reset_sync holds the logic after rst_n, so the writes were lost and the sequencer sat in
  calibration through wake. The writes now start 11.5 words after rst_n.
