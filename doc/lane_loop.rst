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

The deck is the lane's (benches/lane_deck.tcl writes both), so the logic's d16 pins, their routed wires and the
couplers to clk_word and to the neighbouring bit are those of the lane (benches/logic_loads.sp).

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

- first_good_word_ui: the first word after wake from which every bit the logic gives matches the far end's,
  counted in the far end's bits from its first. Each given bit is placed on the bit it was sampled from by the
  instant of its sample (the rising edge of the phase that took it, from the raw file) against vin's crossings.
- errors_after_first_good and bits_after_first_good: the same comparison from there to the end.
- prbs_errors_after_lock: the logic's own checker, from the word it locks to the end.
- crossings_min: quadrant boundaries (every 32 codes and the wrap) crossed while the state is TRACK, counted for
  each PI from the codes in the trace, and the least over the four.
- integral_ppm: the integral word at the end, as an offset. The runs track for only 23 to 29 words, so this is
  not yet the settled figure that the model bench's integral_error row judges after 100,000 words.
- selected_phase_mean_ui and selected_phase_worst_ui: the instant of each selected sample against the midpoint of
  the vin crossings around its bit, over the tracking words. It is read at the phase edge, and the sampler
  resolves about 0.09 UI after it, so the twin's figure for the same words reads about 0.09 UI later.
- energy_pj_per_bit: the five supplies of the slice over the tracking words, over the bits the logic gave in
  them.
- d16_flipped_samples: every d16 bit at both clk_word edges from 1.5 ns, as row d16_flips of the lane.

The twin (`python3 -m measure.lane_loop model`) runs the link model on the same case: the corner's block runs,
the far end's start mapped onto the model's time as the lane does it, no random jitter, the same words before and
after wake, and the trims written through the port. It cannot share the divider's word boundary against ph0, and
its PI steps are ideal and take effect at once.

Results
-------

In CI the bench runs at tt at -5,000 ppm. In the CI run of eea9421 the first good word came 4 UI after wake (model
twin 4 UI), and the 350 bits after it held no error by the bit compare or by the logic's checker. The fewest
crossings were 1, the integral word -5,630 ppm after 27 tracking words (twin -5,295 ppm), the selected sample
-0.214 UI from the eye centre on average and 0.378 UI at worst, the slice's energy 0.147 pJ/bit, and 2,048 d16
samples held with no flip and a worst margin of 274.4 mV. The bench took 1,008 CPU s (894 s of ngspice, 1.69 CPU s
a simulated bit).

The table is from `make lane-loop` on commit f6d46f2 (6 runs side by side on 8 cores), the PI before its duty
correction; the target has not been run on the present PI. Every run is 528 UI with wake at 18.5 ns and the far end
0.113 UI after it. The loop rows' bars are a first good word within 64 UI, no error after it over at
least 250 bits, no error from the logic's checker, at least one crossing by every PI and no flipped d16 sample.

.. list-table::
   :header-rows: 1

   * - Corner, offset
     - First good word, lane_loop / model (UI)
     - Bits after it, errors
     - Checker errors (words locked)
     - Fewest crossings
     - Integral, lane_loop / model (ppm)
     - Selected sample mean / worst (UI)
     - Energy (pJ/bit)
     - ngspice CPU (s)
   * - tt, -5,000
     - 2 / 1
     - 358, 0
     - 0 (36)
     - 1
     - -5,920 / -5,325
     - -0.204 / 0.387
     - 0.1277
     - 1,062
   * - ss, -5,000
     - 3 / 4
     - 352, 0
     - 0 (35)
     - 2
     - -5,203 / -4,807
     - -0.138 / 0.381
     - 0.1051
     - 1,005
   * - ff, -5,000
     - 1 / 1
     - 359, 0
     - 0 (36)
     - 2
     - -4,990 / -4,959
     - -0.179 / 0.369
     - 0.1635
     - 1,101
   * - tt, +5,000
     - 2 / 1
     - 360, 0
     - 0 (36)
     - 2
     - +5,447 / +5,264
     - -0.033 / 0.141
     - 0.1267
     - 1,059
   * - ss, +5,000
     - 4 / 4
     - 361, 0
     - 0 (36)
     - 3
     - +4,807 / +5,203
     - -0.195 / 0.449
     - 0.1041
     - 991
   * - ff, +5,000
     - 1 / 1
     - 361, 0
     - 0 (36)
     - 1
     - +5,569 / +5,142
     - -0.009 / 0.155
     - 0.1627
     - 1,132

Every run meets every bar, and no d16 sample flipped (2,048 to 2,064 checked a run, worst margin 252.6 mV at ss).
Each run took 1,086 to 1,234 CPU s in all, about 2.0 CPU s a simulated bit for ngspice with six runs on the
machine.

The logic enters ACQUIRE two words after wake rises, through the wake synchroniser, and TRACK 16 to 22 words later,
once the estimator has counted its slips; it then tracks with the integral preset from the estimate. Every run
starts tracking at code 0. At -5,000 ppm the code rises, and PI 1 and 3, which start 16 codes below a crossing,
cross 4 to 15 words into tracking and PI 0 and 2 four or five words after them; the last first crossing (tt) comes 9
words before the end. At +5,000 ppm the code falls, and PI 0 and 2 cross on the first tracking step. At
-5,000 ppm and at ss +5,000 ppm the selected sample sits early of the eye centre, by 0.14 to 0.20 UI on average
at the phase edge, or 0.05 to 0.11 UI from where the sampler resolves, against 0.03 to 0.10 UI in the twin; at tt
and ff +5,000 ppm its mean is within 0.04 UI of the edge figure's centre. The worst single sample, 0.37 to 0.45 UI
at the phase edge, falls in the words where the loop pulls in and the selector moves to the next sample. The
integral word is 0.2% to 18% from the offset after these few words, in both directions, and the twin's is 0.8% to
6.5%. The first good word agrees with the twin's within 1 UI in every case. doc/plots/training_lane_loop.png draws the tt run at -5,000 ppm over its twin.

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
