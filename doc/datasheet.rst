prelock receiver slice
======================

prelock is an 8 Gb/s NRZ receiver slice for a chip-to-chip link in the style of MIPI LLI, on the ASAP7 0.7 V
predictive FinFET models. It recovers data within tens of UI of wake across the offset of two unrelated reference
clocks, with no elastic FIFO. Every bit is sampled four times by eight StrongARM samplers at half rate, from eight
phases made by four CMOS phase interpolators. The logic finds the edges in the 32 samples of each 1 GHz word,
estimates the frequency offset from the slips of the edge position, presets the gains and integral word of a
second-order bang-bang loop from that estimate, and picks the sample nearest the eye centre. It hands on 7, 8 or 9
bits a word with a valid count.

The design is pre-layout. The analog and clock blocks are hand-written SPICE and are judged on their schematics
with estimated wire loads. The logic is SystemVerilog and is routed through the kit's OpenROAD flow. Every
figure below names its run and says whether it comes from the schematic, the link model, the RTL or the routed
logic. The channel is the project's own model, and no compliance with a standard is claimed.

Block diagram
-------------

::

   bench TX --pad--[ channel ]--pad--> rx_frontend --inp/inn--> sampler x8 --d[7:0]--> tspc_demux --d16[15:0]--> rx_logic
                                                                 ^ ph[7:0]                ^ clk_2g      clk_word      |
   ck0/90/180/270 (4 GHz) --> clk_rx x4 --> pi x4 --> phase_buf x16 --------+-----> clk_div ------+------------> rx_logic |
                                                 ^                     sampler x8 <-- trim (8 x 7 bits) ------------------+
                                                 +------ pi_sel_wt (4 x 7 bits), launched after the clk_word fall --------+
   rx_logic: deser_1to2 -> ospd, bbpd -> freq_estimator -> loop_filter -> pi_encoder
             bit_selector -> data[8:0], count    prbs_checker    offset_cal -> trim codes    regs    wake_seq

- rx_frontend holds the pads, the clamps and the 100 ohm differential termination, whose centre tap is held by
  1 pF. Two 25 ohm resistors keep the pad charge off the sampler gates.
- Each sampler is a StrongARM latch with a 7-bit capacitive offset-trim DAC, clocked at 4 GHz.
- Each interpolator mixes two of the four quadrature clocks in 32 steps a quadrant, 128 codes a turn of 1/64 UI
  each. PI k runs at code c + 16k, so its phases are 0.25 UI apart. A code is latched in the high half of
  clk_word, and the logic launches it on the falling edge. Each PI trims its own output duty by comparing the
  means of out and outb, so that ph4 to ph7 stay 1 UI after ph0 to ph3 under mismatch (doc/design_failures.rst,
  Phases far apart under mismatch).
  The trim settles within about 6 ns of power-up at ss.
- tspc_demux retimes the eight decisions into 16 bits at 2 GHz and holds each output static through the low
  half of clk_2g, when the logic takes it. clk_div makes clk_2g and clk_word from ph0, with one clk_word driver
  for the PIs' code latches and one for the logic.
- Each PI output drives two phase buffers, one into its sampler's clock pin and one for the divider (PI 0's out),
  for the retime flops of tspc_demux (PI 3's out and outb) or as a dummy, so every phase carries the same load.
- rx_logic deserialises to 32 samples a word, calibrates the samplers, runs the loop and the bit selector, checks
  PRBS7 and holds the registers and the wake sequencer (doc/logic.rst).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Data rate
     - 8 Gb/s NRZ (125 ps UI)
   * - Supply
     - 0.7 V +-5% (0.665 to 0.735 V), one supply for every block
   * - Temperature
     - 0 to 100 C
   * - Corners judged
     - tt 0.70 V 25 C, ss 0.665 V 100 C, ff 0.735 V 0 C, passives at 1.0, 1.2 and 0.8 of nominal with wire loads
       of 0.15 fF a net, and again with wire loads doubled
   * - Input
     - 0.4 Vppd from a 50 ohm a side source with 20 ps 20-80% edges, through the channel
   * - Channel
     - coupled differential RLGC trace with skin and dielectric loss, 2 dB at 4 GHz, two neighbours switching
   * - Termination
     - 100 ohm differential, centre tap on 1 pF, 150 fF of pad and clamp a side
   * - Reference clocks
     - 4 GHz quadrature (ck0, ck90, ck180, ck270), rail to rail, 20 ps 20-80%, through 100 ohm
   * - Frequency offset
     - up to +-5,000 ppm between the far end and the reference clocks
   * - Word clock
     - clk_word at 1 GHz from the slice's divider

Pins and ports
--------------

The slice (cells/rx_slice.sp) has these ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - padp, padn
     - in
     - the differential input at the bumps
   * - ck0, ck90, ck180, ck270
     - in
     - 4 GHz quadrature reference clocks
   * - piK_sel1, piK_sel0, piK_wt4 to piK_wt0 (K = 0 to 3)
     - in
     - code of PI K, quadrant select and weight, from pi_sel_wt of rx_logic
   * - sJ_trim6 to sJ_trim0 (J = 0 to 7)
     - in
     - trim code of sampler J, from trim of rx_logic
   * - d16_15 to d16_0
     - out
     - samples at 2 GHz; d16[n] comes from sampler (n + 4) mod 8
   * - clk_2g, clk_word
     - out
     - 2 GHz and 1 GHz clocks from the divider on ph0
   * - vdd_fe, vdd_samp, vdd_pi, vdd_clk, vdd_dig, vss
     - supply
     - front end, samplers, interpolators, clock receivers and phase buffers, demultiplexer and divider

The logic (rtl/rx_logic.sv) has these ports, all on clk_word except where noted.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Meaning
   * - clk_word
     - 1
     - in
     - 1 GHz word clock from the slice
   * - rst_n
     - 1
     - in
     - reset, asynchronous assertion
   * - wake
     - 1
     - in
     - asynchronous, from the link layer; synchronised inside
   * - d16
     - 16
     - in
     - samples from tspc_demux
   * - reg_addr, reg_wdata, reg_write
     - 6, 16, 1
     - in
     - register port, written on the rising edge of clk_word
   * - reg_rdata
     - 16
     - out
     - register read data, combinational
   * - data, count
     - 9, 4
     - out
     - recovered bits (data[0] earliest) and how many of them are valid (7, 8 or 9)
   * - pi_sel_wt
     - 28
     - out
     - codes of the four PIs, PI k in [7k+6:7k], launched on the falling edge of clk_word
   * - trim
     - 56
     - out
     - trim codes, sampler j in [7j+6:7j]
   * - state
     - 3
     - out
     - wake sequencer state
   * - cal_fail, acq_timeout
     - 1, 1
     - out
     - calibration failed, acquisition timed out

Register map
------------

Writes take effect on the rising edge of clk_word. Unlisted addresses read 0. The bit-level meaning of every field
is in doc/logic.rst (Register map).

.. list-table::
   :header-rows: 1

   * - Address
     - Fields
     - Access
     - Reset
   * - 0x00
     - cal_enable (0), gain_override (1), pi_override (2), trim_override (3)
     - RW
     - 1, 0, 0, 0
   * - 0x01
     - recalibrate (0), prbs_clear (1), pulses
     - W
     - 0
   * - 0x02
     - K1 (2:0), K2 (6:4), override gains
     - RW
     - 2, 1
   * - 0x03
     - pi_code (6:0), override code
     - RW
     - 0
   * - 0x04
     - cal_timeout (15:0), words allowed in calibration
     - RW
     - 1024
   * - 0x05
     - acq_timeout (15:0), words allowed in acquisition
     - RW
     - 512
   * - 0x06
     - quiet_words (7:0), words without a slip after which the offset counts as small
     - RW
     - 24
   * - 0x08 to 0x0b
     - override trims, sampler 2m in 6:0 and 2m + 1 in 14:8 at 0x08 + m
     - RW
     - 64, 64
   * - 0x10
     - status: state (2:0), cal_done (3), cal_fail (4), cal_timeout (5), acq_timeout (6), locked_once (7)
     - R
     - 0
   * - 0x11
     - calibration fail mask (7:0)
     - R
     - 0
   * - 0x12
     - offset estimate (preset, signed)
     - R
     - 0
   * - 0x13
     - integral word (signed)
     - R
     - 0
   * - 0x14
     - phase accumulator, with the PI code in 14:8
     - R
     - 0
   * - 0x15
     - gains in use, K1 (2:0) and K2 (6:4)
     - R
     - 2, 1
   * - 0x16
     - PRBS errors, saturating
     - R
     - 0
   * - 0x18 to 0x1b
     - calibration codes, packed as at 0x08
     - R
     - 64, 64

Operation
---------

After reset the logic calibrates the eight samplers on the idle line (offset_cal, a search of each trim DAC with
0 V at the inputs) and waits in IDLE. On wake it acquires. The PIs are held while freq_estimator watches the voted
edge position for two slips in the same direction, and the bit selector recovers data meanwhile. The slip count
sets the preset of the integral word and the loop gains, and the loop then tracks at up to four codes a word. With
no slip for 24 words (register 0x06) the offset counts as small and is left to the integral path. When wake falls
the loop coasts at its integral word, and the next burst tracks from its first word.

Results
-------

Every figure in the tables below comes from one CI run, named in the generated file's first line. Transistor
figures are from the schematic netlists with estimated wire loads, the lane's over 127 compared bits of PRBS7 at
each corner. Model figures are from the link model on block runs of the same corner, with 0.018 UI rms random jitter
and the measured sampler noise. An error rate from the model is an estimate. A figure in parentheses was printed
at a corner where its row is not judged. The Bits column counts the bits simulated behind the figure at each
judged corner.

.. include:: datasheet_results.rst

The figures of the next two paragraphs come from the same CI run. The goal on receiver energy counts the slice on
transistors and the routed logic at tt: 0.1453 pJ/bit from the lane and 0.1599 pJ/bit from the flow's power
report, 0.305 pJ/bit in all against 1.0 pJ/bit. Most of the slice's power is in the interpolators. The logic's
activity is a dump of 256 tracking words of the reset test on the synthesised netlist, with 92.4% of the routed
pins annotated, and its power takes the parasitics extracted from the routed wires. Yosys gates the clocks of flop
groups that share an enable, and 0.37 of the logic's 1.28 mW is in the clock tree and gates.

The routed logic has 5,499 placed instances. Timed on the parasitics extracted from its routed wires with a 5%
derate, it has 0.015 ns of setup slack and 0.034 ns of hold slack at the slow Liberty, and 0.094 ns and 0.019 ns
at the fast Liberty, with no routing violation. The code to the interpolators reaches its pins 123 ps (fast) to
270 ps (slow) after the clk_word fall, inside the low half of clk_word in which the SDC holds it (doc/flow.rst).

Closed-loop lane
----------------

The lane_loop bench runs rx_logic in the transistor lane's ngspice deck through d_cosim, so the PI code that the
samplers see is the one the logic launches from the slice's own samples (doc/lane_loop.rst). After reset the bench
writes the trims and CONTROL through the register port and raises wake, and the far end starts PRBS7 at -5,000 ppm
with the neighbours switching. The code reaches the PIs the routed logic's late launch delay after the clk_word
fall. In the CI run of eea9421 at tt, the first good word came 4 UI after wake (the model twin of the same case: 4
UI), and the 350 bits after it held no error by the bit compare or by the logic's own PRBS checker. Every PI
crossed a quadrant boundary while tracking, and no d16 sample flipped. The integral word stood at -5,630 ppm
after 27 tracking words (twin: -5,295 ppm), and the slice took 0.147 pJ/bit over the tracking words.

`make lane-loop` runs both offsets at the three corners. Its run on commit f6d46f2, the PI before its duty
trim, gave the figures below; it has not been run on the present PI:

.. list-table::
   :header-rows: 1

   * - Offset
     - First good word, tt / ss / ff (UI)
     - Errors after it
     - Fewest quadrant crossings
     - Integral word, tt / ss / ff (ppm)
   * - -5,000 ppm
     - 2 / 3 / 1
     - 0
     - 1 / 2 / 2
     - -5,920 / -5,203 / -4,990
   * - +5,000 ppm
     - 2 / 4 / 1
     - 0
     - 2 / 3 / 1
     - +5,447 / +4,807 / +5,569

Plots
-----

.. figure:: plots/channel.png

   Channel loss and pulse response.

.. figure:: plots/eye_tt.png

   Eye at the sampler inputs, tt 0.70 V 25 C.

.. figure:: plots/eye_ss.png

   Eye at the sampler inputs, ss 0.665 V 100 C.

.. figure:: plots/eye_ff.png

   Eye at the sampler inputs, ff 0.735 V 0 C.

.. figure:: plots/margin_tt.png

   Timing margin scan from the link model at typical.

.. figure:: plots/training_lane_loop.png

   Training from wake at -5,000 ppm on transistors with rx_logic in the loop (lane_loop), over the link model's
   twin of the same case, at typical.

.. figure:: plots/training_tt.png

   Training from wake at +5,000 ppm on the link model at typical.

.. figure:: plots/routed_logic.png

   The routed logic.

IBIS and AMI models
-------------------

ibis/prelock_rx.ibs is the receiver model for board and package teams. It is generated by `make ibis` from
transistor DC and AC runs of rx_frontend with its eight sampler loads at the three corners, with typ, min and max
taken as tt, ss and ff. The pins padp and padn form a [Diff Pin] pair on the input model rx_input, which holds
C_comp and the clamp tables of one pin. The 100 ohm termination is carried as the series model rx_termination
between the two pins ([Series Pin Mapping]), because its centre tap has no DC path and a sweep of one pad against
the rails would see only the clamps. A simulator that ignores series models shows an open end.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ (tt)
     - min (ss)
     - max (ff)
   * - [R Series]
     - 100.0 ohm
     - 120.0 ohm
     - 80.0 ohm
   * - C_comp
     - 149.3 fF
     - 178.5 fF
     - 120.1 fF
   * - Differential input impedance at 4 GHz, model and transistors
     - 98.29 ohm at -10.63 deg
     - 115.88 ohm at -15.07 deg
     - 79.42 ohm at -6.88 deg

The figures are from `make ibis` in the CI runs of 655ac8f, a4941f7, 54c2fd9, ea3ad31, f4664f4 and eea9421, which gave the same file. The unit tests
read the file back with pyibis-ami's parser and hold the model's impedance at 4 GHz to the
transistor front end's within 10% at each corner. The two agree within 0.004%. The package section is zero,
because the pads are the die's own and the package trace belongs to the channel. The common mode must come from
the transmitter. The details are in doc/ibis.rst.

rx_input also carries the AMI model in an [Algorithmic Model] block (Linux, gcc, 64 bits), so the .ibs file,
build/ami/prelock_rx.so and ami/prelock_rx.ami go to a board team together and are placed in one folder. The AMI
model is a GetWave receiver in C++. It samples the waveform four times a bit from a local clock whose offset is the
parameter ppm, and runs the logic's edge detector, estimator, loop and bit selector word by word. It returns the
waveform unchanged, because the slice has no equaliser after its front end, and one clock time for every bit that
the selector gives. A unit test holds its estimator and selector to the RTL word by word on shared stimuli at 0,
-1,000 and +5,000 ppm. The simulator should give a sample interval of at most a quarter of the bit time and ignore
the first 4,608 bits. The model has ideal PI steps and ideal slicers, and it leaves out pi_encoder and the sampler
calibration (doc/ami.rst).

The lane at typical runs the AMI model on that corner's pulse responses of channel, pads and front end and
compares its eye width with the transistor lane's (row ami_agreement, 1.522% in the CI run of eea9421, 1.501% in those of ea3ad31 and f4664f4).

Pending
-------

The rows and parts below are not met. Each stands in signoff/pending with its analysis, and the attempts on each
row are recorded in doc/design_failures.rst and doc/pi_linearity.rst.

- pi_mismatch_spacing, 0.066 UI on the worst of eight chips drawn with the specified mismatch at ss against the
  0.05 UI of the timing budget. The complement errors are within 0.038 UI since each PI trims its duty, and the
  link model makes no error on any chip. What is left is the delay spread of the PI's sharpener stages, and larger
  sharpeners put the ff spacing over 0.05 UI (doc/design_failures.rst, Phases far apart under mismatch).
- pi_step_pulse and pi_step_misplaced, 100.2 ps and 30 misplaced edges at ss after steps across the quadrant
  crossings at 0 and 96 (design review, R21). A split of the crossing step in the logic, cells that load a crossing
  in two windows or in one window a period, and a cell that parks every mixing cell before its mux moves were
  tried and not taken. The last met every step row on the PI before its duty trim, but moved burst_placement at
  tt below zero. The duty trim reads the crossing glitch as a duty error and carries it into the next edges.
- pi_turns. The code stepping of `make pi-turns` at 1 to 4 codes a word passes six of eight runs at ff. At ss the
  downward runs at 2 to 4 codes a word misplace edges and every run leaves edges off their code.
- crossed_burst_placement. At ff, 0.735 V, 0 C with passives at 1.2, a corner outside the locked ones, the
  model's burst placement misses by 0.039 UI in one burst case.
- crossed_pi_latch. At ss, 0.665 V, 0 C, a corner outside the locked ones, the code-latch bench misplaces one edge
  after a load at a window opening (design review, R19).
- flow_cost. The flow took 959 CPU s in the CI run of eea9421 against the 600 aimed, most of it in detailed
  routing.
- ci_cost. `.ci/run` took 373 CPU minutes on a clean clone of 3f0c215 on a machine about half as fast as that of
  the CI run of eea9421 (173 CPU minutes), against the 200 allowed.

Every row of the specification's locked limits is met.
