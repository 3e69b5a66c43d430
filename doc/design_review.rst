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
     - The model bench's jitter tolerance and lock dither, and a logic-bench case on latency. Both come with the
       loop and the model, and are pending.
   * - R2
     - A PI that takes new weights on its own output edge changes them while the lagging input is still moving. The
       runt on ph[0] toggles the divider twice, and two bits are lost or repeated with no flag.
     - high
     - Each PI loads its code through a latch that is open only while clk_word is high and both selected inputs are
       at the same level. The quadrant changes only where the leaving input has no weight.
     - The pi cell has the latch now. The code-stepping run of the pi bench (no pulse under 110 ps, one clk_word
       edge for four ph[0] cycles) comes with the pi bench and is pending. The lane loads a fixed code through the
       latch at start-up.
   * - R3
     - The code bus is an untimed crossing into the PIs, and a quadrant bit taken with old weights moves a phase by
       0.5 UI.
     - medium
     - The logic launches sel and wt on the falling edge of clk_word, and the PI latches are open only in its high
       half. The SDC holds the launch inside the low half.
     - The code-stepping run with the launch moved by 20 ps each way, and the flow's timing of those outputs. Both
       are pending.
   * - R4
     - Dither and jitter flip the voted edge position, and each flip counted as a slip reads as thousands of ppm.
     - medium
     - A slip is a move one step the same way as the last, held for two words. The offset is taken over two slips,
       and the estimator is frozen once the loop tracks.
     - Logic-bench and model cases at 0 to 5,000 ppm with jitter. The estimator is not built yet and is pending.
   * - R5
     - PI INL makes the spacing of adjacent phases uneven by up to twice the INL, which biases a one-slip estimate
       and the sample placement.
     - medium
     - The two-slip estimate, a spacing budget of 0.25 UI +- 2 x INL, and PIs designed for 0.05 UI of INL at every
       corner.
     - The pi bench's spacing error and the model's lock sweep with measured and made-up tables. Pending.
   * - R6
     - A divider reset shared with the logic stops clk_word, so the logic never leaves reset or starts with its
       trims anywhere.
     - medium
     - clk_div has no reset and no illegal state. The logic reset is released through a synchroniser on clk_word.
     - The lane starts the divider from the DC operating point with no reset and no initial condition. The Icarus
       start-up case comes with the logic bench and is pending.
   * - R7
     - A StrongARM has no useful DC operating point, so .noise on the whole sampler means nothing.
     - medium
     - Noise from .noise on the integration phase alone, referred over the integration window and called an
       estimate. The budget carries 2.5 mV rms.
     - The sampler bench's noise figure and a unit test of the conversion. Pending.
   * - R8
     - CI runs 35 to 52 minutes against 30 aimed, because benches redo their block runs and the slice is larger
       than planned.
     - medium
     - Benches print their FinFET count and CPU time, faults aim at short rows, and the lane measures CPU seconds
       per simulated bit.
     - The lane prints finfets, simulated_ui and cpu_s_per_bit. The README records CI's wall time.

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
       single-code stepping run comes with the pi bench and is pending.
   * - C2
     - The OSPD tells only which quarter-UI interval holds the edge. When the loop puts edges on a sample, the
       choice between the two samples near the centre flips, and the chosen one sits 0.25 UI off centre. The jitter
       tolerance budget then needs 0.47 UI of a 0.45 UI half-eye.
     - high
     - The bit selector keeps its sample while the edges fall in either interval next to the sample 0.5 UI before
       it, and moves one step only beyond them. With edges centred on a sample the chosen sample is centred, and
       sinusoidal jitter under 0.25 UI of excursion does not move it. During acquisition the sample can still be
       a full interval off, so that row is rebudgeted below.
     - tb/tb_bit_selector.sv (edges held on a sample boundary, and drifts of 5,000 ppm both ways). The budget is
       confirmed by the model's lock and tolerance runs, which are pending.
   * - C3
     - Nothing tells the receiver that a burst has ended or begun. At electrical idle the samplers resolve offset,
       the bang-bang votes all take one sign, and the integral word runs to the clamp before the next burst.
     - high
     - A wake input from the link layer. While it is low, wake_seq holds the loop filter and the PI code. On each
       rising edge it restarts the estimator and the acquisition time-out.
     - The rule is part of the wake_seq, freq_estimator and loop_filter descriptions. A second burst after a long
       idle is a case of the model and logic benches. All three modules are pending.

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
