Design review
=============

The plan was reviewed twice by reading alone, against the specification and its locked limits, before the first
lane was built. The first review gave findings R1 to R8, which changed the plan before any circuit was drawn. The
second gave cases C1 to C3 against the plan as then written. We keep each finding here with the case that fails,
its severity, what was done about it, and the test or run that covers it. Where that test comes with a later part of
the project, the row says so, and signoff/pending lists the part.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With four words of latency and a proportional step for every edge vote, PRBS7 makes the loop dither by about
       18 codes (0.28 UI), and at 5,000 ppm with 0.3 UIpp at 100 MHz its lag adds about 0.25 UI of error.
     - high
     - One majority vote a word, a proportional gain in eighths of a code and at most 0.5 code a word while
       tracking, at most 3 words from sample to phase. The bit selector takes fast jitter.
     - Rows jtol and lock_dither of the model bench at every corner, and the logic bench's latency case (3 words
       from a word's samples to the first samples taken at the code they caused). lock_dither is met at every
       corner (CI run of eea9421).
   * - R2
     - A PI that takes new weights on its own output edge changes them while the lagging input is still moving. The
       runt on ph[0] toggles the divider twice, and two bits are lost or repeated with no flag.
     - high
     - Each PI loads its code through a latch that is open only while clk_word is high and both selected inputs are
       at the same level. The quadrant changes only where the leaving input has no weight.
     - The pi bench's step runs at every corner in CI: four-code steps across each quadrant crossing and the wrap
       with clk_word from the divider, rows pi_step_pulse, pi_step_misplaced and pi_step_slips. `make pi-turns`
       runs two turns each way at one and four codes a word at ss and ff (doc/pi_turns.rst). No run slipped the
       divider. At ss the downward crossing steps still make a 100 ps pulse and misplaced edges (P2 below,
       pending).
   * - R3
     - The code bus is an untimed crossing into the PIs, and a quadrant bit taken with old weights moves a phase by
       0.5 UI.
     - medium
     - The logic launches sel and wt on the falling edge of clk_word, and the PI latches are open only in its high
       half. The SDC holds the launch inside the low half.
     - The pi bench's step runs with the launch at about 32, 52 and 72 ps after the clk_word fall at every corner,
       which move the first edges by under 1 ps. The flow bench times pi_sel_wt against both ends of the low half
       with a 5% derate (doc/flow.rst). In the routed logic the code reaches the port 81 ps (ff, early) to 137 ps
       (ss, late) after the fall, later than the bench's latest launch but 360 ps or more before the latches open.
       The load enable now closes 27 ps after the fall at ss (P3).
   * - R4
     - Dither and jitter flip the voted edge position, and each flip counted as a slip reads as thousands of ppm.
     - medium
     - A slip is a move one step the same way as the last, held for two words. The offset is taken over two slips,
       and the estimator is frozen once the loop tracks.
     - Rows estimate_error and integral_error of the model bench, and the logic bench's lock cases. integral_error
       misses at ss and is pending.
   * - R5
     - PI INL makes the spacing of adjacent phases uneven by up to twice the INL, which biases a one-slip estimate
       and the sample placement.
     - medium
     - The two-slip estimate, a spacing budget of 0.25 UI +- 2 x INL, and PIs designed for 0.05 UI of INL at every
       corner.
     - Rows lock_time_uneven and estimate_error_uneven of the model bench (made-up table of 0.17 and 0.33 UI
       spacings) and its lock sweep on the measured quadrant table. The pi bench prints spacing_error_ui at every
       corner (row pi_spacing, 0.05 UI); ff misses by about 0.012 UI and is pending.
   * - R6
     - A divider reset shared with the logic stops clk_word, so the logic never leaves reset or starts with its
       trims anywhere.
     - medium
     - clk_div has no reset and no illegal state. The logic reset is released through a synchroniser on clk_word.
     - tb/tb_reset.sv, run by the logic bench (row logic_reset), whose clk_word comes from a divider model that
       runs through reset.
   * - R7
     - A StrongARM has no useful DC operating point, so .noise on the whole sampler means nothing.
     - medium
     - Noise from .noise on the integration phase alone, referred over the integration window and called an
       estimate. The budget carries 2.5 mV rms.
     - The model bench's noise estimate at every corner (1.26, 1.57 and 1.12 mV at tt, ss and ff, within 1.1 of
       the closed form) and tests/test_noise.py on an RC fixture with a known kT/C. The sampler bench prints its
       estimate against the closed form at every corner, held by row sampler_noise (0.5 to 2).
   * - R8
     - CI runs 35 to 52 minutes against 30 aimed, because benches redo their block runs and the slice is larger
       than planned.
     - medium
     - Benches print their FinFET count and CPU time, faults aim at short rows, and the lane measures CPU seconds
       per simulated bit.
     - Every bench prints its FinFET count and CPU seconds, and `.ci/run` prints its CPU minutes (R10).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The PI latch enable, clk_word AND window, lasts a few ps when clk_word rises just as a window shuts. Only some
       bits of a code such as 01111 to 10000 load, and the next edge is blended up to 16 codes off.
     - high
     - clk_word reaches the enable through a latch that is closed while a window is open, so the enable is a whole
       window or nothing.
     - benches/pi_latch.sp, rows pi_latch_misplaced and pi_latch_pulse of signoff/rx.toml, at every corner. The
       fault tests/faults/pi_enable_unguarded.patch puts the unguarded enable back and must fail the first row. The
       pi bench's table run loads every code of a turn through the guard and checks the latched code behind each
       edge.
   * - C2
     - The OSPD tells only which quarter-UI interval holds the edge. When the loop puts edges on a sample, the
       choice between the two samples near the centre flips, and the chosen one sits 0.25 UI off centre. The jitter
       tolerance budget then needs 0.47 UI of a 0.45 UI half-eye.
     - high
     - The bit selector keeps its sample while the edges fall in either interval next to the sample 0.5 UI before
       it, and moves one step only beyond them. With edges centred on a sample the chosen sample is centred, and
       sinusoidal jitter under 0.25 UI of excursion does not move it. During acquisition the sample can still be
       a full interval off, so that row is rebudgeted below.
     - tb/tb_bit_selector.sv (edges held on a sample boundary, and drifts of 5,000 ppm both ways), and the model
       bench's lock_time and jtol rows at every corner.
   * - C3
     - Nothing tells the receiver that a burst has ended or begun. At electrical idle the samplers resolve offset,
       the bang-bang votes all take one sign, and the integral word runs to the clamp before the next burst.
     - high
     - A wake input from the link layer. While it is low, wake_seq holds the loop filter and the PI code. On each
       rising edge it restarts the estimator and the acquisition time-out.
     - The logic bench's second burst after 5,000 UI of idle at the opposite offset, and its burst cases. The rule
       was changed by R9, and again by M1 below.

Timing budget after C2
----------------------

The acquisition row of the plan carried 0.125 UI of sample placement. With the selector's hold zone the sample can
sit anywhere within one interval of the centre until the loop has centred it, so that row now carries 0.25 UI.
Under sinusoidal jitter the selector holds the centred sample while the edges stay inside the zone, so the
placement error is the jitter's own excursion. In UI, against the plan's half-eye of 0.45 UI:

.. list-table::
   :header-rows: 1

   * - Case
     - Placement
     - Dither
     - Spacing or INL
     - Skew
     - Random jitter
     - Left
   * - Tracking, 1e-12
     - 0
     - 0.03
     - 0.10
     - 0.03
     - 0.13
     - 0.16
   * - Jitter tolerance, 1e-6, 0.3 UIpp at 100 MHz
     - 0.15
     - 0
     - 0.05
     - 0.03
     - 0.09
     - 0.13
   * - Acquisition, 1e-6
     - 0.25
     - 0
     - 0.05
     - 0.03
     - 0.09
     - 0.03

The acquisition row is thin, so the PI spacing error must stay at 0.05 UI or less at every corner. The pi bench
will hold that figure when it comes. These budgets are arithmetic on the plan's figures, and the model's lock and
tolerance runs are what will confirm them.

Findings after the first lane
-----------------------------

The first lane was read again, with its netlists, benches and waveforms, and the parts of the plan not yet
built were read by a reviewer who had no part in them. R9 to R16 continue the numbering above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R9
     - A 600-UI burst with every wake restarting the estimator never leaves acquisition below about 1,000 ppm,
       so the PIs never move in a burst and the hold zone can keep the sample 0.25 UI off centre.
     - high
     - The estimator runs on the first wake after reset only. Later wakes track from the first word with the
       integral word kept, and while wake is low the PIs turn at the integral rate with the votes frozen. The
       model showed that this was not enough, and the logic was changed again (M1 to M3 below).
     - Row burst_placement of the model bench at every corner, and the burst cases of the logic bench.
   * - R10
     - CI cannot finish on a two-core machine: the six lane runs alone took 161 CPU minutes.
     - high
     - The lane solves with KLU at a 3 ps maximum step, with behavioural sources that set no breakpoints, chosen
       against a 1 ps run (doc/lane_step.rst). Each bench is costed before it is built, and `.ci/run` prints its
       CPU minutes.
     - The lane's cpu_s_per_bit, `.ci/run`'s CPU line, and `make lane-step`.
   * - R11
     - A bounded calibration search always ends, so a sampler beyond the trim range or a line carrying data
       still reports done.
     - medium
     - offset_cal judges its result: a code at 0 or 127, or a count of ones that does not cross half by more
       than twice the counting noise within 3 codes of the result, is a fail. The fail is a status bit and
       keeps wake_seq out of TRACK.
     - tb/tb_logic.sv, and the logic bench's cases with a sampler beyond the trim range and with PRBS on the
       line during calibration.
   * - R12
     - A DC sweep of one pad shows only the clamps, so an IBIS model loses the 100 ohm termination.
     - medium
     - The IBIS model carries the termination as a series element between the pins.
     - The IBIS part, pending (ibis in signoff/pending).
   * - R13
     - Mid-quadrant PI codes sit up to 0.074 UI off at the corners.
     - medium
     - The PI was linearised: resistor-coupled mixing cells into 140 fF, stronger line drivers, a two-stage
       sharpener with a replica bias and a weak duty feedback (doc/pi_linearity.rst).
     - The pi bench at every corner (rows pi_inl, pi_monotonic, pi_codes, pi_inl_all and pi_spacing), and the
       lane's printout of the eight phase positions.
   * - R14
     - The front-end supply, which carries only leakage and displacement current, averaged -0.16 nW and
       stopped the lane.
     - medium
     - A supply may absorb up to 1e-4 of the delivered total, and its figure is printed.
     - tests/test_energy.py, with a capacitive supply whose window ends at another voltage, and one just over
       the floor that must fail.
   * - R15
     - The eye window used the typical demux latency at every corner.
     - low
     - The lane measures the latency in each run from sampler 4's decisions and the d16_0 captures.
     - The lane prints demux_latency_ps. tests/test_lane_post.py has known answers for it.
   * - R16
     - The measurement code and the link model shared model/.
     - low
     - The measurement code moved to measure/, and model/ holds the link model alone.
     - The repository layout.

Findings from the model
-----------------------

The link model, run on the block runs of each corner, showed faults of the loop as first built. Each was traced
word by word in the model and then changed in the RTL and the model's twin of it alike. The attempts and their
figures are in doc/design_failures.rst (Loop logic on the model).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - A 600-UI first burst below about 1,250 ppm ends before the 1,024-UI quiet window does, wake low returns to
       IDLE, and every later burst acquires again with the PIs held. Later bursts sit 0.26 to 0.30 UI off centre.
     - high
     - The quiet window is a register, 24 words at reset, and wake low in acquisition coasts with I = 0, so every
       later wake tracks.
     - Row burst_placement and the logic bench's burst cases.
   * - M2
     - The centring rule acts from the first tracking word, before the loop has centred sample 0, and moves a good
       phase 0.23 to 0.30 UI off for 150 to 250 UI.
     - medium
     - A centred flag, set by a vote reversal in a word whose edges sit around sample 2, gates the rule. Before it
       the proportional gain is 2 codes a word and the integral holds. The rule never acts on a word with no edge.
     - tb/tb_logic.sv and the logic bench's burst cases.
   * - M3
     - With K2 at one unit a vote the integral needs about 90 votes to correct a 13.5% estimate, and hundreds of
       words where the estimate is absent, so 200-UI gaps drift later bursts by up to 0.2 UI.
     - medium
     - K2 is 4 for 32 words after the loop centres.
     - Row burst_placement.
   * - M4
     - With 0.3 UIpp at 100 MHz from wake at +5,000 ppm the estimator reads the offset as small, the proportional
       path cannot follow, the loop cycle-slips with I near -110 units against -655, and a bit slips after about
       10^4 words (0.25 UIpp at ss).
     - high
     - In tracking a separate move detector counts slips of the edge position, and each slip moves I by 16 units
       its way.
     - Row jtol at every corner, and the logic bench's jitter cases at 0 and +5,000 ppm.
   * - M5
     - The last pull-in move and the idle line seen in the two tracked words after a burst read as slips.
     - medium
     - The direction is forgotten when the loop centres, and a slip's correction waits two words and is dropped if
       tracking ends first.
     - tb/tb_logic.sv and the logic bench's burst cases.

Findings on the corners
-----------------------

The interpolator and sampler benches, the lane on the logic's codes and the crossed corners showed the faults
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - With every wire load doubled at tt, the load enable of PIs 2 and 3 never opened after power-up (PI 0 at
       code 28 or 31), and PI 2 kept a code 7 codes off, 0.1 UI late. The guard latch took clk_word into its pass
       gate against a static keeper, so each stuck PI drew current from clk_word during every window, and
       clk_word sagged to 0.42 to 0.44 V in design runs.
     - high
     - The guard stores clk_word inverted from a local inverter, so clk_word drives gates alone, and its keeper is
       clocked off while the pass gate is on.
     - The lane with wire loads doubled at every corner, and the pi bench's table run, whose latch nodes are read
       behind every edge. A load check of four PIs stepping 4 codes a word at five corners with wire loads of 1
       and 2 (784 loads, none missed) was made in design runs and is not kept as a bench.
   * - P2
     - A downward four-code step across a quadrant crossing (32 to 28, 64 to 60, 96 to 92, 0 to 124) moves a mux
       select while it puts 4 units of weight on that mux's line. The old and new clocks are complementary, so the
       line makes an extra transition, one edge lands 4 to 11 ps late and the next pulse is about 101 ps at ss.
     - medium
     - None in the design. A split of the crossing step in pi_encoder, so that the select moves with no binary
       weight on its line, cured the crossing at every corner, but its lag of the bus made burst_placement fail at
       tt, and it was not taken (doc/pi_linearity.rst, Crossing split in the logic). The cure left is in the cell.
     - Rows pi_step_pulse and pi_step_misplaced, pending at ss.
   * - P3
     - The load enable stayed open about 38 ps after the clk_word fall at ss, against a code launched on that
       fall with an unknown clock-to-output delay.
     - medium
     - The guard change closes it 27 ps after the fall at ss (31 ps with wire loads doubled). The launch must
       stay at least about 45 ps after the fall, which the SDC of the flow must hold as a minimum output delay.
     - The pi bench's early launch (about 32 ps), and the flow bench, whose SDC asks that pi_sel_wt move no earlier
       than 45 ps after the fall and meets it with hold slack at ss and ff (doc/flow.rst).
   * - P4
     - The code-latch bench found its DC operating point at the locked corners but not at ss, 0.665 V and 0 C.
     - low
     - The bench powers up from zero with uic, as the other benches do.
     - benches/pi_latch.sp at the crossed corners (doc/crossed_corners.rst).
   * - P5
     - The pi bench's 4 GHz word clock rose in the middle of the gap between windows. With the new guard, which
       passes clk_word through one more inverter, no code loaded at ss.
     - low
     - The table's word clock rises 30 ps earlier and stays high for 170 ps, so the guard has settled inputs
       through a whole shut interval. The slice's 1 GHz word clock is high for 500 ps and is not affected.
     - The pi bench's table run, which fails when the latched codes do not follow the commanded ones.

Findings after the specification was built
------------------------------------------

With every locked row met, the design was read again by a reviewer who had no part in it, with a clean-clone CI
run, the lane's waveforms at ss and runs on cases that the project had not used. R17 to R29 continue the numbering
above. The rows below that name no run are taken up by later parts of the project and are still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R17
     - Each d16 bit is a TSPC output that floats through the low half of clk_2g, when the logic takes it. At ss
       held highs reach 0.679 V and dip to 0.46 V mid-word with 0.5 fF on them.
     - medium
     - Every d16 output is held static through the low half of clk_2g: a 1-fin inverter senses d16 and a clocked
       pull-up and pull-down beside the TSPC stage restore it, and neither path conducts while clk_2g is high, so
       nothing fights the stage (cells/tspc_demux.sp, 80 FinFETs). The lane and lane_loop now load each d16 with
       the logic's BUFx2 pin (0.566 fF), its routed wire from the SPEF of the CI run of 90e1cc3 (0.188 to 1.324 fF)
       and 0.5 fF to clk_word and to each neighbour, and clk_word with 7.39 fF (benches/logic_loads.sp). That load
       and coupling lifted clk_word to 0.52 V at ss with doubled wires, so the divider drives the logic's clk_word
       through a three-stage driver of its own and the PIs' clk_word carries the PIs alone (cells/clk_div.sp). In
       design runs on commit 2c5cd60 at tt, ss and ff with wire scales 1 and 2, no d16 sample flipped, the worst
       held margin was 229.5 mV (ss, doubled wires) against the 100 mV (30% of vdd/2 at ss) that the check asks,
       and the logic's clk_word stayed below 0.055 V in its low half. The d16 input delay of the flow is retaken
       from those runs, 205 to 260 ps (doc/flow.rst), and the flow meets timing on it (doc/design_failures.rst,
       Divider and demultiplexer).
     - Row d16_flips of the lane at every corner, and loop_d16_flips of lane_loop at tt: every d16 bit at
       both clk_word edges against the level its stage drove last.
   * - R18
     - The retime flops put 24 clock fins on ph3 and ph7 beside the sampler's 30, so at ss ph3 sat 3.3 ps late and
       ph4 2.2 ps early, a 0.044 UI spacing error in the lane.
     - medium
     - The retime flops and the divider take their clocks from phase buffers of their own, and the five other PI
       outputs drive dummy buffers, so every phase drives one sampler clock pin and every PI output two buffer
       inputs (cells/rx_slice.sp). Dummy fins would have cost less energy but slowed each phase buffer by 7.6 ps
       against the sampler and model benches. With the loads equal the lane's spacing error at ss fell to 0.012
       UI, and with the 8-fin line drivers below it is 0.029 UI. The PI's line drivers went from 13 to 8 fins,
       which cuts the fast corner's S in the quadrant table and meets pi_spacing at every corner
       (doc/pi_linearity.rst, Spacing at the fast corner).
     - The lane prints the eight phase positions at every corner, and the pi bench loads PI 0 as the slice does
       (a sampler clock pin on each phase, the divider behind its own buffer, a dummy buffer). Row pi_spacing is
       met at every corner. lock_dither is met at every corner (CI run of eea9421).
   * - R19
     - The clk_word guard passes clk_word only while the window is shut, and the code-latch bench probed only the
       closing edge. A clk_word rise just before a window opens catches the guard mid-swing.
     - high
     - The guard's node is now resolved by a 2-fin latch that is clocked on only while the window is open, and the
       enable is a NOR of holdn and winn with 6-fin PMOS, where holdn is a NAND of the resolved guard and
       clk_word, so the enable never sees the guard's node mid-swing and reaches the rail in every window at ss
       (doc/pi_latch.rst, Faster enable on both windows). In the CI run of ea3ad31 the bench finds no misplaced
       edge at tt, ss or ff, with shortest pulses of 119.5, 111.7 and 121.6 ps, and the fault, rewritten for the
       new stack, misplaces edges at tt and ss. The crossed corners were rerun on it (doc/crossed_corners.rst).
       Before that change, the code-latch bench was extended: it sweeps the clk_word rise across the opening and closing edges of the windows of
       four PIs at codes c + 16k, at every corner (doc/pi_latch.rst). A design sweep at tt in 1 ps steps found a
       partial enable about 1 ps wide, 28 to 31 ps ahead of an opening, and the bench misplaced 2 edges at ss on
       the PI with 13-fin line drivers. On the present PI it finds none at the locked corners and 1 at the crossed corner ss, 0.665 V, 0 C (crossed_pi_latch, pending). A master-slave guard passed
       the bench at every corner but delays a load by a window, so the pi and model benches' short word clocks
       loaded nothing, and a faster single latch left 3 edges at ss. Neither was taken, and the guard is that of
       P1 until the change above.
     - Rows pi_latch_misplaced and pi_latch_pulse at every corner, and the fault pi_enable_unguarded, which the
       new bench catches.
   * - R20
     - At -1,700, +1,700 and +2,500 ppm the estimator often sees no slip in its quiet window and later bursts sit
       0.25 to 0.30 UI from the eye centre.
     - high
     - Open. It comes with the model on the slice's own measurements.
     - Not yet covered.
   * - R21
     - At -5,000 ppm the loop steps 2 or 3 codes down every word in tracking, so every PI crosses a quadrant
       downward about every 12 words. A downward crossing step moves a mux while it puts weight on its line, and at
       ss the next pulse is 101 to 116 ps with edges up to 0.11 UI late.
     - high
     - Not mended in the design. Three changes were taken. The faster enable and resolved guard of R19 let the
       latches of 16 and 8 units finish inside their window at ss, which cleared the crossings at 32 and 64 there
       and the misplaced edge at ff. The phase buffer's driver and the outb inverter take slvt pull-downs, which
       bring the halves of every PI output and phase to within 1.4 ps of 125 ps at every corner (ph4's low half
       at ss was 117.8 ps). The pi bench in the CI run of ea3ad31 gives 114.6, 101.8 and 114.2 ps and 0, 20 and
       0 misplaced edges at tt, ss and ff, the ss misses all after steps across 0 and 96.
       A cell that parks every mixing cell on the line that stays before its mux moves, and loads the code in a
       later window of the new pair, removes the crossing glitch. With the even halves it met pi_step_pulse and
       pi_step_misplaced at every corner (110.9 ps and 0 edges at ss, design runs on commit 70ba1ff of branch
       parkduty), but it moved burst_placement at tt from +0.007 to -0.027 UI, a row that follows the loop's
       path through the +1,000 ppm bursts (R20), the code-latch bench cannot calibrate on its one load window a
       period, and it has 268 FinFETs against 151. It was not taken (doc/pi_linearity.rst, Park, move, load), and
       is the cure to take once R20 has mended the burst path. Loading in one window a period, two windows with
       the old enable (doc/pi_linearity.rst, Crossing in two windows) and the crossing split in pi_encoder were
       tried before.
     - The pi bench steps 1, 2, 3 and 4 codes both ways across every crossing and the wrap, and 4 codes inside the
       quadrants, launched 45, 110 and 430 ps after the clk_word fall, and prints off_code_edges beside the
       misplaced edges. Rows pi_step_pulse and pi_step_misplaced are pending, and so is `make pi-turns`.
   * - R22
     - The burst figure and the logic bench's error window leave out the word in which a burst ends.
     - medium
     - Open. It comes with the bursts at every offset.
     - Not yet covered.
   * - R23
     - The model copies one PI quadrant to every PI, applies each code at once and has no sampler offset or skew
       and no receive-clock jitter.
     - medium
     - Open. It comes with the model on the slice's own measurements.
     - Not yet covered.
   * - R24
     - Stock IBIS readers skip [Diff Pin], [Series Pin Mapping] and [R Series] and see no termination.
     - high
     - Open. It comes with the board models for stock tools.
     - Not yet covered.
   * - R25
     - The AMI model fails quietly on bad input, and on a 12 dB channel the loop jumps by 0.25 UI.
     - medium
     - Open. It comes with the board models for stock tools.
     - Not yet covered.
   * - R26
     - CI took 182 to 214 CPU minutes on 8 cores and 90.5 of the 120 minutes on two, and the flow bench kept its
       routed layout between runs, which is a cache.
     - high
     - The flow bench routes afresh on every run, and so does the fault's copy. Clock gating in synthesis, area
       mapping, a padded placement, a power grid without M2 rails and detailed routing on global routing's pin
       access took the bench from about 2,900 CPU s to 1,305 in the CI run of 54c2fd9, and global routing that
       leaves 70% of M2 free took it to 1,039 in the CI run of ea3ad31 (894 in a design run, doc/flow.rst).
       Detailed routing is still 813 s of it, over the 600 s aimed for the whole bench. That CI run took 115 CPU
       minutes with the flow and its fault each routed afresh, within the 150 aimed. The bench's timing and power
       had left out the routed wires, because the extracted parasitics never reached the timer. They are now read
       back as SPEF, the bench stops on a driver without them, and the repair takes 50 ps of setup margin, so
       the slow corner's setup slack is 0.015 ns where 0.050 ns had been printed (doc/flow.rst, Failures met).
     - The flow bench prints its CPU seconds and `.ci/run` its CPU minutes. Row flow_cost is pending.
   * - R27
     - No transistor run moves the PI code.
     - high
     - The lane_loop bench runs rx_logic in the transistor lane's ngspice deck through d_cosim (Verilator):
       reset, the trims through the register port, then wake with the far end at -5,000 ppm, and the logic's
       own sequencer, estimator, loop and selector from there (doc/lane_loop.rst). Every PI crosses a quadrant
       boundary while it tracks, and the logic's PRBS checker counts the errors. In the CI run of eea9421 at tt
       the first good word came 4 UI after wake and no error followed in 350 bits. `make lane-loop` on commit
       f6d46f2, before the PI's duty correction, met the same bars at -5,000 and +5,000 ppm at the three
       corners, with first good words of 1 to 4 UI (doc/lane_loop.rst, Results). A Python twin of the link model runs the same case and agrees on the
       first good word within 1 UI in every run, and the two are drawn together in
       doc/plots/training_lane_loop.png. The logic resets its code to 0, so the bench cannot start it a few
       codes from a crossing; at -5,000 ppm PI 1 and 3 start 16 codes below one and cross 4 to 15 words into
       tracking, and at +5,000 ppm PI 0 and 2 cross on the first tracking step.
     - Rows loop_lock, loop_errors, loop_bit_errors, loop_bits, loop_crossings and loop_d16_flips at tt in CI,
       and `make lane-loop` at both offsets and every corner.
   * - R28
     - The routed logic took 0.275 pJ/bit at tt, twice the whole transistor slice.
     - medium
     - Yosys gates the clocks of every group of four or more flops that share an enable (21 gates over 312 of
       505 flops), and the clock tree is built of BUFx4 to BUFx8 with no dummy loads. The logic took 1.279 mW,
       0.160 pJ/bit, in the CI run of ea3ad31 with its routed wires (doc/flow.rst), against the aim of half of
       0.275. Without the wires, as every earlier figure was taken, it took 1.168 mW. The cells stay SLVT for the
       one-word loop path, and there is no idle mode yet.
     - Figure logic_energy of the flow bench. An idle-power row is not built.
   * - R29
     - The lane's cpu_s_per_bit divides ngspice's analysis time, which is wall time.
     - low
     - Every CPU figure a bench prints is now user and system time. The lane, lane_loop and the block runs
       count the change in the bench's children_cpu across each ngspice run, the pi bench across the close that
       reaps each run, and the sampler's Python runs take it from os.wait4. The code-latch deck reads its own
       clock ticks from /proc, because this ngspice's rusage reports wall time under the name of CPU time. The
       analysis time is printed only as ngspice_wall_seconds.
     - Figures cpu_s_per_bit and ngspice_cpu_seconds of lane and lane_loop, cpu_seconds of every bench, and the
       CPU minutes that .ci/run prints.
   * - R30
     - Threshold mismatch on the clock path put ph4 to ph7 up to 0.24 UI off their complements at ss.
     - high
     - Duty correction of out against outb in each PI.
     - Rows of the pi_mismatch bench at ss; spacing pending.
   * - R31
     - At ss with every wire load doubled the PIs' clk_word is 43.6 ps ahead of the logic's, over the code bus's
       30 ps allowance.
     - low
     - None. The SDC and flow note cover estimated wire loads only.
     - Lane design runs (doc/flow.rst).
