Design failures
===============

Each note gives what failed while the first lane was built, the cause, and the fix now in the design.

Slice and lane bench
--------------------

- **No DC operating point for the whole slice.** ngspice's operating point failed with gmin and source stepping,
  and then with the transient operating point, and reported a singular matrix at the trim varactors' internal
  drain nodes. Alone, the sampler and the PI found an operating point, but with their latches balanced at mid-rail
  (outp and outn both at 0.38 V, out and outb both at 0.36 V), and the demultiplexer found none. The cause is
  dynamic TSPC nodes with no DC path and cross-coupled latches with no preferred state. Fix: the lane powers the
  slice up from zero in 100 ps and starts the transient with uic, as silicon starts. No node is forced.
- **Too few bits for a full PRBS7 period.** With 3 ns of settling, 22 ns gave 16 compared words, 128 bits against
  the 134 that seeding and one full period need. The clock path runs from about 0.7 ns, so settling was cut to
  1.5 ns, which leaves 17 words and one more for the energy window.

Sampler
-------

- **Trim capacitors behind switches were not monotonic.** A one-step capacitor is tens of aF, well under the
  0.15 fF wire load of its own switch node, and a fixed half-scale capacitor on the other node limited the positive
  range to 70 to 90 mV. Fix: NMOS varactors with the gate on the integrating node and the channel on the trim line.
  The six low bits load xn, and trim6 loads a 64-fin varactor on xp through an inverter.
- **Hysteresis of 6 mV each way.** The latch nodes drove the top NMOS of each SR NAND, so their load depended on
  the held state. Fix: they drive the bottom NMOS.
- **Decisions alternated over a band of about 2.5 mV.** One-fin precharge devices on the integrating nodes did not
  fully restore the varactor load, so the sampler remembered its last decision. Fix: two fins.
- **Code 64 off by 15 to 35 mV.** The varactor charge moved the output of a small trim6 inverter. Fix: a 32-fin
  inverter.
- **Slow falling output** (82 ps at typical, 109 ps at the slow corner) with a one-fin NAND stack. Fix: a four-fin
  stack with a three-fin input PMOS.

Divider and demultiplexer
-------------------------

- **Bogus operating points with rvt devices.** A node held only by rvt off-leakage went to -3529 V or NaN. Fix:
  every device in both cells is lvt.
- **Charge sharing on a held 1.** A nine-transistor TSPC output dipped to 0.33 V while its stack node shared charge.
  Fix: three-fin evaluate and foot devices, which keep the dip near 0.5 V.
- **clk_2gb 27 ps ahead of clk_2g.** That left 28 ps of setup for samplers 0 to 3. Fix: three driver stages on
  clk_2gb against two on clk_2g.
- **ph3 and ph7 late under the retime flops (R18).** The eight retime flops clock from ph3 and ph7, which put
  24 clock fins on each beside the sampler's 30, behind the same phase buffer as the other phases. The divider
  put 6 more on ph0. In the lane at ss (CI run of 655ac8f) ph3 sat 3.3 ps and ph7 2.2 ps late while ph4 sat
  2.2 ps early, so ph3 to ph4 was 0.206 UI, a spacing error of 0.044 UI. The pi bench and the model bench load
  every phase alike and could not see it. Fix: the retime flops and the divider take their clocks from phase
  buffers of their own, and the other five interpolator outputs drive dummy buffers. Every phase now carries
  one sampler clock pin and every interpolator output two buffer inputs, and the pi bench loads PI 0 the same
  way. The lane on 69813f4 gives a spacing error of 0.012 UI at ss and 0.004 UI at ff, where ph3 and ph7 sit
  within 0.5 ps of their places. The buffers cost about 2.5 fJ/bit in the lane at ss. We weighed 24 dummy fins
  on each other phase instead in a design deck at ss (not kept). They would have cost about 1.6 fJ/bit, but a
  phase buffer into a sampler and 24 such fins was 7.6 ps slower than into the sampler alone, and every sampler
  clock would then have differed from the one that the sampler and model benches simulate.
- **d16 floating while the logic takes it (R17).** Each d16 bit came from a TSPC stage that drives only while
  clk_2g is high, and the logic takes d16 on both clk_word edges, which fall in the low half of clk_2g. With
  0.5 fF on each bit and nothing coupled to it, held highs stood at 0.679 to 0.682 V at the capture edges at
  ss, above the 0.665 V supply (CI run of 90e1cc3). The lane now loads d16 and clk_word as the routed logic
  does (benches/logic_loads.sp: the buffer pin and extracted wire of each bit, 0.5 fF from each bit to clk_word
  and to its neighbours, 7.4 fF on clk_word). On the old stage with these loads (lane on 94de713, and its deck
  with the codes of the 6d3fc74 runs at tt and ff) d16 swung from -0.21 to 0.94 V, and at the capture edges
  held highs fell to 0.564 V at ss, 0.606 V at tt and 0.650 V at ff, and held lows rose to 0.098, 0.091 and
  0.082 V. No sample flipped, but only 232 mV of the 333 mV stayed at ss. Fix: every output is held through
  the low half by a clocked pull-up and by a pull-down beside the clocked device, both driven by a sensing
  inverter. That adds 5 FinFETs a bit, 80 in all, so the slice has 1,338. On 6d3fc74 held highs stay above
  0.619 V at ss, 0.658 V at tt and 0.696 V at ff, and held lows below 0.024, 0.026 and 0.028 V, leaving
  287, 308 and 328 mV. The lane prints the flipped samples, the samples checked and the worst margin, and
  row d16_flips fails on a single flip. The lane runs are ``signoff sim signoff/rx.toml lane --corner C -j 1``,
  and 57abfe9 gave the same figures as 6d3fc74 at all three corners.
- **d16 timing and clk_word under the routed logic's load.** The divider drove clk_word through 3 fins
  sized for 3 fF. The routed logic puts 7.4 fF on it, and the coupling of the sixteen d16 bits adds 8 fF, which
  becomes load once the outputs are static. Against the CI run of 90e1cc3, the clk_word edges sat 56 ps
  (falling) and 73 ps (rising) later behind ph0 at ss, 34 to 40 ps later at tt and 20 to 23 ps later at ff.
  The d16 changes therefore came earlier after the clk_word edges than the flow's d16 input delay of 220 to
  250 ps assumed (Flow of the logic, Constraints). The static stage itself adds 2 to 5 ps from clk_2g to d16
  and makes clk_word up to 10 ps later. Figures from flow/d16_timing.py on the lane raw files, at wire_scale 1:

  .. list-table::
     :header-rows: 1

     * - Corner
       - CI run of 90e1cc3, old loads
       - Old stage, routed loads
       - 6d3fc74, routed loads
     * - tt_0v70_25c
       - 230.7 to 241.7 ps
       - 198.7 to 224.7 ps
       - 204.4 to 217.3 ps
     * - ss_0v665_100c
       - 221.6 to 239.4 ps
       - 167.5 to 205.5 ps
       - 173.0 to 197.5 ps
     * - ff_0v735_0c
       - 235.1 to 242.9 ps
       - 216.8 to 234.5 ps
       - 222.4 to 230.1 ps

  With wire loads doubled at ss, d16 bits switching together lift clk_word past vdd/2 in its low half (to
  0.52 V), and the lane stops on uneven clk_word edges, on the old stage and on the new one. At tt and ff
  with doubled loads the lane runs and clk_word stays below 0.16 V in its low half. The ss deck with doubled
  loads ran clean without the d16-to-clk_word couplers. With the clk_word inverter of the divider at 8 fins
  (a design deck, not kept) it also ran clean with them, clk_word stayed below 0.08 V in its low half, and
  d16 changed 200.1 to 242.0 ps after the clk_word edges.

  Fix: the divider drives the logic's clk_word through a driver of its own, three inverters of 2, 6 and 16
  fins from word_qb, and the 3-fin inverter now drives the four PIs' code latches alone. The first stage adds
  4 fins to word_qb where a single 8-fin inverter would have added 16. In a design deck at ss (the divider
  alone, the PIs as 32 gate fins, the logic's load with all sixteen couplers driven as one, not kept) the PIs'
  clk_word came 2 to 4 ps later than with no logic driver at all, against 8 to 12 ps for a single 8-fin
  inverter. The slice has 1,344 FinFETs. The lane runs are ``signoff sim signoff/rx.toml lane --corner C
  --at wire_scale=1,2 -j 2`` at commit 2c5cd60, and every lane row and d16_flips pass at all six. The logic's
  clk_word, read from the lane raw files more than 60 ps away from its edges:

  .. list-table::
     :header-rows: 1

     * - Corner
       - wire_scale
       - Highest level in the low half
       - Lowest level in the high half
       - Edges after the ph0 rise
     * - tt_0v70_25c
       - 1
       - 0.029 V
       - 0.644 V
       - 74.4 to 81.1 ps
     * - tt_0v70_25c
       - 2
       - 0.053 V
       - 0.649 V
       - 93.2 to 101.4 ps
     * - ss_0v665_100c
       - 1
       - 0.025 V
       - 0.634 V
       - 104.6 to 114.1 ps
     * - ss_0v665_100c
       - 2
       - 0.048 V
       - 0.579 V
       - 136.6 to 148.5 ps
     * - ff_0v735_0c
       - 1
       - 0.041 V
       - 0.703 V
       - 56.9 to 61.6 ps
     * - ff_0v735_0c
       - 2
       - 0.055 V
       - 0.690 V
       - 67.8 to 73.5 ps

  d16 now changes 221.5 to 246.5 ps after the clk_word edges at wire_scale 1 over the three corners, and 210.1
  to 256.7 ps with doubled wires, and the flow's d16 input delay is 205 to 260 ps (Flow of the logic,
  Constraints). With it the flow bench at commit d728062 (``signoff sim signoff/rx.toml flow -j 2``) gives a
  d16 hold slack of 0.045 ns at ss and 0.105 ns at ff and a d16 setup slack of 0.305 and 0.277 ns. The worst
  slacks of the logic lie on other paths and stay as they were.

Clock path
----------

- **Mixing node with a DC-coupled sharpener.** Phase spacing was off by up to 20 ps, and at the slow corner the
  output stopped, because the mixing node's DC level drifts with the P/N balance of the cells and its swing fell to
  0.07 to 0.5 V. Fix: an AC-coupled, self-biased sharpener after the mixing node.
- **Tri-state mixing cells.** Their floating stack nodes dumped charge when a cell changed side, and the select
  devices next to the mixing node made the step from code 31 to 32 zero or negative at the fast corner. Fix: each
  cell picks its line through a pass-gate pair and drives the mixing node with a plain inverter.
- **Code-dependent duty of 5 ps on the lines.** The window gate loaded the even and odd lines unevenly. Fix: a
  gate-input AOI window and balanced device types on both lines.
- **Enable after the window at the slow corner.** New weights arrived about 100 ps after the window opened, longer
  than the 62 ps window, and a one-fin guard pass gate was too weak. Fix: window taps ahead of a two-stage line
  driver, a NOR3 enable and a two-fin guard.
- **Code-rate modulation of 1.7 ps on outb.** Weight selects held only by the weak latch node moved with the
  latch's own switching. Fix: buffered selects, which leave 0.1 ps.
- **Mid-quadrant codes up to 9 ps off (R13).** Line delay grew with the weight each line carried, the directly
  driven mixing node settled toward its contention level at ff and stayed near a sine at ss, and the one-fin
  sharpener filtered the crossing. Fix: resistor-coupled mixing cells into 140 fF, 13-fin line drivers, a
  two-stage sharpener with a replica bias and a weak duty feedback. The attempts are in doc/pi_linearity.rst.
- **Code latches that never loaded with wire loads doubled.** The guard latch took clk_word into its pass gate
  against a static keeper, so every PI whose guard held a 0 drew current from clk_word during each window. clk_word
  sagged to 0.42 to 0.44 V at tt and PIs 2 and 3 kept their power-up codes. Fix: the guard takes clk_word inverted from a
  local inverter, so clk_word drives gates alone, and its keeper is clocked off while the pass gate is on.
- **No code loaded in the pi bench's table at ss after that fix.** The 4 GHz bench word clock rose where a window
  shut and left the guard, now one inverter slower, too little of the shut interval. Fix: the table's word clock
  rises 30 ps earlier and stays high for 170 ps. The slice's word clock is high for 500 ps.
- **The code-latch bench found no operating point at ss, 0.665 V and 0 C.** Fix: it powers up from zero with uic.
- **Runt enable (second review, C1).** With the enable made of clk_word and the window alone
  (tests/faults/pi_enable_unguarded.patch), `signoff sim signoff/rx.toml pi_latch` finds 13, 23 and 6 misplaced
  edges at tt, ss and ff, with pulses down to 75 ps and a swallowed edge at ss. With clk_word passed through a latch
  that is closed during a window, it finds none, and the shortest pulse is 121 ps.
- **The latch bench aborted on a swallowed edge.** Under that fault at ss, the output lost a whole pulse, the five
  checked cycles ran past the end of the run and a measure failed, so the bench gave no figure instead of a fail.
  Fix: a cycle longer than a period counts as misplaced, and the run goes on to 3600 ps.
- **Partial enable at the window opening (R19), open.** A clk_word rise about 30 ps ahead of a window opening
  catches the guard node mid-swing as the guard closes, and its one-fin rvt keeper leaves the enable partly open
  (up to 0.48 V for the whole window) over a band of about 1 ps of rise times at tt. The latch bench probed only a
  load inside an open window. It now sweeps the rise ahead of both edges of every PI's windows and finds two
  misplaced edges at ss. A faster single latch still left three at ss. A master-slave guard passed all three
  corners but loads only the second window after a rise in a shut interval, past the short word clocks of the pi
  and model benches. The fix is that guard with longer word clocks in those benches. Runs are in the note "PI
  code latch and word clock guard".
- **Phases far apart under mismatch.** With a threshold offset drawn on every FinFET of the clock receivers,
  PIs and phase buffers (20 mV over the root of the fin count), the clock path at ss put ph4 to ph7 up to 0.24 UI
  from 1 UI after ph0 to ph3 and adjacent phases up to 0.17 UI from 0.25 UI apart (pi_mismatch bench on the
  design before the fix). Cause: the sharpener slices the slow sin waveform (about 1 ps a mV at ss) at the trip
  point of a separate replica, so their offset moves the two crossings apart, a duty error of out against outb,
  and ph0 to ph3 come from out and ph4 to ph7 from outb. Fix: a duty correction that compares the means of out and
  outb through 200 kohm and a floating 50 fF and pulls the replica node until they match, with a symmetric
  amplifier of 128-fin inputs and stacked mirrors, a 1-fin replica as its load, 11 kohm and 10 fF on the bias
  path. Attempts, each on the clock-path deck at ss with eight draws (design runs, not kept):

  - a five-transistor amplifier into the 3-fin replica: a loop gain near 1 and a 10 mV offset from the mirror's
    unequal drain voltages left complement errors of 0.08 to 0.15 UI;
  - the symmetric amplifier with single-device mirrors: 5 to 8 mV of systematic offset, ringing after
    power-up with a 20 fF filter capacitor;
  - a 6-fin sharpener, to cut the delay that its mismatch moves: the ff spacing went to 0.053 UI, the shortest
    step pulse at tt to 109.8 ps and burst_placement at ss to -0.029 UI; 3 and 4 fins still gave 0.053 UI at ff,
    so the 2-fin sharpener stays;
  - 4 to 8 kohm into the 1-fin replica, to stop a code-load kick at ss (one misplaced edge in the code-latch
    bench, 4.0 ps against the 3.9 ps allowed, where the old stage gave 3.8 ps): the ff spacing went to 0.058 to
    0.068 UI. 10 fF on vm with 11 kohm holds both.

  The pi_mismatch bench at ss, on the nominal chip and eight draws, before the fix (design run on the PI of
  7a8592e, 2 ps step, 6 ns of run-in, 4 ns windows) and after it (CI run of eea9421):

  .. list-table::
     :header-rows: 1

     * - Chip
       - Spacing error, before (UI)
       - Complement error, before (UI)
       - Spacing error (UI)
       - Complement error (UI)
     * - nominal
       - 0.015
       - 0.009
       - 0.020
       - 0.015
     * - draw 1
       - 0.152
       - 0.238
       - 0.036
       - 0.027
     * - draw 2
       - 0.158
       - 0.151
       - 0.051
       - 0.038
     * - draw 3
       - 0.172
       - 0.185
       - 0.066
       - 0.019
     * - draw 4
       - 0.106
       - 0.094
       - 0.050
       - 0.026
     * - draw 5
       - 0.115
       - 0.086
       - 0.044
       - 0.032
     * - draw 6
       - 0.062
       - 0.088
       - 0.043
       - 0.019
     * - draw 7
       - 0.148
       - 0.112
       - 0.039
       - 0.029
     * - draw 8
       - 0.155
       - 0.168
       - 0.029
       - 0.026

  On both designs the link model on each chip's phases locks within 7 UI and makes no error in 1e6 bits in any
  case. The complement errors are now inside the 0.05 UI of the timing budget's acquisition row, and five of the
  eight chips meet it on spacing. What is left is the delay of the sharpener and the second stage, whose gain at
  their trip point moves with their threshold, about 0.5 to 0.9 ps for 10 mV on one 2-fin device, and which the
  correction cannot see because it is the same on both edges. Row pi_mismatch_spacing stays pending at 0.066 UI.

  The correction settles within about 6 ns of power-up at ss, 4 ns at tt and 2 ns at ff (design runs of the
  clock path), so the pi bench holds code 0 for 6 ns, the model bench's PI run loads its first code at 6 ns and
  the code-latch bench starts its word trains 3 ns later. It also reads a large code step as a short duty error:
  after a 32-code step the outputs drift back by up to 9 ps over about 3 ns at ss, and after the downward
  crossing steps of the pi bench the next edges sit up to 5 ps from the new code, which is why pi_step_pulse and
  pi_step_misplaced at ss stand at 100.2 ps and 30 edges (CI run of eea9421). It costs 0.15 mW at tt over the
  four PIs and about 5,600 fins in devices that carry DC alone (CI runs of f4664f4 and eea9421).

  `make pi-mismatch` (32 draws, 4 ns code windows as in CI) on eea9421 failed: on draw 9 a phase moved 2.14 ps
  over the last nanosecond of a window after a 32-code step, above the 2 ps that the bench allows, so that run
  gives no figure for the 32 draws. No 32-draw run has passed.

Channel
-------

- **Implausible first cross-section.** A 5 um strip with its current on one face had so much internal inductance
  that the pair was 110 ohm at 4 GHz, and a 2.7 um gap would have been needed. Fix: 8 um copper, with height,
  neighbour pitch, mutual permittivity and length solved together for the four targets.
- **Skin fit off by 21% at 0.3 GHz** after the thickness change. Fix: the branch corners moved to 0.4, 2.5, 12 and
  70 GHz, which fit within 3% from 50 MHz to 20 GHz.

Lane bench, later runs
----------------------

- **The lane stopped on a legitimate run (R14).** With another victim pattern, phase and PI code, the front-end
  supply averaged -0.16 nW over the energy window and the bench exited, because the energy code took any negative
  mean as a current of the wrong sign. That supply carries only leakage and displacement current, so its mean over a
  window that ends at another charge than it starts can have either sign. Fix: a supply may absorb up to 1e-4 of
  the delivered total, and its figure is printed like any other. Only a larger negative mean fails.
- **The eye window used the typical demux latency at every corner (R15).** It was placed with a fixed 946 ps.
  Fix: each run saves sampler 4's output and ph4, finds the shift in 4 GHz cycles that makes d16_0 at the clk_word
  edges equal sampler 4's decisions, and prints the latency it uses (demux_latency_ps). The bench fails if no
  shift matches at least 97% of the captures. The runs give 954 ps at tt, 982 ps at ss and 934 ps at ff.
- **Captures on both sides of a ph4 edge.** At ss with doubled wire loads the rising and falling clk_word edges
  fall 11 ps after and 13 ps before a ph4 edge, so counting back from the last ph4 edge before each capture mixed
  two shifts and matched only 88% of the captures. Fix: every capture counts back from the ph4 edge nearest to it
  less the mean offset. That run gives 999 ps, 981 to 1,013 ps between the two edges.
- **The lane cost 7.6 CPU seconds a simulated bit (R10).** Six lane runs alone took 161 CPU minutes in CI. Fix: KLU
  and a 4 ps maximum step, checked against a 1 ps run (Lane time step).
- **Still 4.1 to 4.8 CPU seconds a bit with six lanes at once.** The 1,250 corners of the PWL and PULSE sources cut
  the step after each one. Fix: the same waveforms as behavioural sources, which set no breakpoints, at 3 ps.
- **Behavioural sources ran off before their first corner.** A B source on pwl(time, ...) extrapolates past its
  end points, where a PWL source holds its level, so ck90 and ck270 sat 1.31 V off before their first ramp. Fix:
  each such source ends in a flat 1 ns segment, and the bench checks every source node against its PWL form
  before the lane runs.

Loop logic on the model
-----------------------

The loop was written first as planned and then changed four times on what the link model showed. The model ran
on the block runs of the model bench at each corner, and every closed-loop case of the logic bench compared the RTL
with the model's twin of it word by word. Figures below are from `python3 -m model.run` on those parameter files,
run on 2026-12-21 from working trees based on commits ae0df58 and 0194c24.

- **Later bursts never left acquisition (R9 again).** With the planned 1,024-UI quiet window a 600-UI first
  burst at 0 to about 1,250 ppm ended while the estimator still waited, wake low sent the logic back to IDLE, and
  every later burst acquired again with the PIs held. The selected sample sat 0.26 to 0.30 UI off centre in later
  bursts (burst_placement_margin_ui -0.134 at tt). Fix: the quiet window became a register (reset 24 words, 192
  UI), and wake low in acquisition coasts with I = 0 as after a small estimate, so every later wake tracks.
- **Centring before the loop was centred.** The rule that brings the selector to sample 0 acted from the first
  tracking word and moved a good phase 0.23 to 0.30 UI off for 150 to 250 UI. Fix: a centred flag, set by a vote
  reversal in a word whose edges sit around sample 2, gates the rule. Until it is set the proportional gain is 2
  codes a word (pull-in) and the integral does not move. A word with no edge never moves the selector, because a
  3 to 0 step there would drop a bit.
- **The integral learned too slowly in a short first burst.** With K2 = 1 the integral took about 90 votes to
  correct a 13.5% estimate error at +5,000 ppm and hundreds of words where the estimate was absent, and each
  200-UI gap then drifted the phase by up to 0.2 UI. Fix: 32 words of K2 = 4 after the loop centres.
- **Frequency lost under jitter from wake.** With 0.3 UIpp at 100 MHz from wake at +5,000 ppm the jitter's slope
  (0.094 UI a word) exceeds the drift (0.04 UI a word), so the estimator never saw two slips without a reversal
  and read the offset as small. The proportional path (1,465 ppm) could not follow, the loop cycle-slipped, the
  votes averaged out and I sat near -110 units against -655. The selector carried the data, but a bit slipped
  after about 10^4 words (jtol_100mhz_uipp 0.25 at ss, 0.30 at tt). Fix: in tracking a separate move detector
  counts slips of the edge position (two held moves the same way), and each slip adds 16 units to I in the
  slip's direction.
- **False slips.** The last pull-in move kept its direction past the centring, and the two tracked words after a
  burst's end carry idle line, so both could read as slips. Fix: the direction is forgotten when the loop centres,
  and a slip's correction waits two words and is dropped if tracking ends meanwhile.

Attempts, with jtol (UIpp), lock dither (UI), burst placement margin (UI) and the logic bench's failures, at tt
unless three corners (tt / ss / ff) are given. K2 is 1 outside the fast words in every row, and the first good
word is 7 UI in every row:

.. list-table::
   :header-rows: 1
   :widths: 24 30 12 12 14 8

   * - Logic
     - Constants
     - jtol
     - Dither
     - Burst margin
     - Bench
   * - As planned
     - quiet 128 words, K1 2/3/4 eighths, K2 1/2/2
     - 0.45
     - 0.076
     - -0.134
     - not built
   * - Coast after a short first burst, centred flag, pull-in
     - quiet 32, K1 2/2/3, pull-in 16
     - 0.35
     - 0.067
     - -0.153
     - 3
   * - Same
     - top-row K1 2
     - 0.35
     - 0.060
     - -0.153
     - not run
   * - Same
     - top-row K1 2, quiet 64
     - 0.35
     - 0.060
     - -0.104
     - not run
   * - Tighter centring, integral gear
     - K1 2/2/3, pull-in 16, fast K2 8 for 32 words, quiet 32
     - 0.40
     - 0.071
     - -0.138
     - 1
   * - Same
     - K1 4/3/2, pull-in 12, fast K2 4 for 64, quiet 32
     - 0.40
     - 0.066
     - -0.034
     - 0
   * - Same
     - K1 3/3/2, pull-in 16, fast K2 5 for 64, quiet 32
     - 0.35
     - 0.060
     - -0.141
     - 0
   * - Same
     - K1 3/3/2, pull-in 16, fast K2 6 for 48, quiet 24
     - 0.30 / 0.25 / 0.35
     - 0.060 / 0.089 / 0.072
     - -0.001 / -0.017 / +0.072
     - 0
   * - Slip correction (K1 3/3/2, fast K2 6 for 48, quiet 24 below)
     - pull-in 32, slip up to 512 units (4096 over the gap)
     - 0.35 / 0.30 / 0.35
     - 0.060 / 0.089 / 0.072
     - -0.146 / -0.158 / -0.145
     - 6
   * - Same
     - pull-in 32, slip 32
     - 0.45 / 0.45 / 0.40
     - same
     - -0.162 / -0.138 / -0.081
     - 3
   * - Same
     - pull-in 16, slip 32
     - 0.45 / 0.40 / 0.40
     - same
     - -0.039 / -0.017 / +0.031
     - 1
   * - Same
     - pull-in 16, slip 16
     - 0.45 / 0.45 / 0.40
     - same
     - +0.011 / -0.017 / +0.051
     - 1
   * - Direction forgotten at centring, slips delayed two words
     - pull-in 16, slip 16, fast K2 6 for 48
     - 0.45 / 0.45 / 0.40
     - same
     - -0.001 / -0.017 / +0.072
     - 0
   * - Same
     - fast K2 4 for 96
     - 0.45 / 0.40 / 0.40
     - same
     - +0.006 / -0.005 / +0.049
     - 0
   * - Same (built)
     - fast K2 4 for 32
     - 0.40 / 0.40 / 0.45
     - 0.060 / 0.089 / 0.072
     - +0.006 / +0.021 / +0.040
     - 0
   * - Same
     - slip 64, fast K2 4 for 32
     - 0.40 / 0.35 / 0.40
     - same
     - -0.019 / +0.021 / +0.040
     - 0

The lock dither stays over its 0.06 UI budget in every attempt. Much of it at +-5,000 ppm is the measured PI
table's INL, which the code sweeps through while tracking (see the model bench's lock_dither_ideal_pi_ui). The
integral error at ss stays at 68 ppm in every attempt. Both rows are listed in signoff/pending.

PI code crossings
-----------------

- **Short pulse after a downward crossing step.** A downward four-code step across a quadrant boundary moves a
  mux select in the same load that puts 4 units of weight on that mux's line. The line flips under those cells,
  and at ss the next ph0 pulse is 100.9 ps with 15 misplaced edges (design review, P2). A split of the crossing
  step in pi_encoder cured it (115.8 ps and no misplaced edge at ss in the pi bench) but was not taken, because the
  lag of the bus after each crossing made burst_placement fail at tt (-0.017 UI against +0.006). The attempts are
  in doc/pi_linearity.rst (Crossing split in the logic). The cure left is in the cell.
- **Short ph4 pulse after a four-code downward step at ss.** A four-code downward step in the middle of a quadrant
  (47 to 43) gave a 107.7 ps ph4 pulse at ss in a trial of the pi bench's step deck, where ph4 pulses are 115 to
  116 ps under one-code steps. This is the output stage's duty at ss with a 7.8 ps step taken from one half-cycle.
  The bench's own steps are all at the crossings, so its rows do not show it. No fix is in the design yet.

Pulse run of the block runs
---------------------------

- **The pulse run stopped at ff with passives at 1.2.** At the crossed corner ff_0v735_0c_rc12 (ff, 0.735 V, 0 C,
  res_scale and cap_scale 1.2), ngspice stopped the pulse deck of the block runs on a time step too small 189 ps
  into the run, with trouble at node far_bp. No source moves before 233 ps. ngspice names the first node that fails
  its Newton convergence test, and far_bp comes second in this deck's matrix, after the node of the source that
  drives it. The name therefore says only that the whole solution jumped. The model bench and the lane at the
  estimated wire load both start with this run, and neither gave a figure at that corner.
- **Cause.** The stop followed the linear solver and not the circuit or the integration. With SPARSE it moved or
  vanished with changes that leave the circuit alone, as the table below shows. Without the eight held samplers the
  deck ran through its first 1.5 ns. With KLU it finished at every setting we tried. The stop at 100 ps at ff with
  wire loads doubled, the reason the deck took Gear over the trapezoidal rule, was the same fault. The trapezoidal
  rule with SPARSE still stops there at 100.2 ps, and with KLU it finishes.
- **Fix.** The pulse deck solves with KLU, as the lane does. Gear, trtol=0.1, the 10 ps maximum step and rshunt are
  unchanged. With KLU the pulse run at tt takes 9,393 Newton iterations over 2,612 time points against 5,677 over
  2,574, and 1.7 to 1.9 times the CPU seconds of SPARSE (39.5 and 45.0 s against 22.2 and 24.0 s in alternate runs
  beside other jobs).

Runs of the pulse deck alone at ff_0v735_0c_rc12, one ngspice thread each, over the deck's 9.77 ns or, where the
table says so, over its first 1.5 ns:

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
   * - SPARSE, Gear, trtol=0.1, 10 ps (the deck before the fix)
     - stopped at 188.7 ps
   * - SPARSE, trapezoidal rule (1.5 ns)
     - stopped at 110.2 ps
   * - SPARSE, Gear, trtol=7 (1.5 ns)
     - stopped at 220 ps
   * - SPARSE, rshunt at 1e9 or 1e15 ohm (1.5 ns)
     - stopped at 197.5 ps and 198.1 ps
   * - SPARSE, no rshunt (1.5 ns)
     - finished
   * - SPARSE, Gear, 1 ps maximum step (1.5 ns)
     - finished
   * - SPARSE, pivrel=0.1
     - finished, but stopped at 180 ps at ff with wire loads doubled
   * - KLU, Gear, trtol=0.1, 10 ps (the deck now)
     - finished
   * - KLU, trapezoidal rule
     - finished

With KLU the deck also finished at the three locked corners, at ff with wire loads doubled, at the other three
crossed corners and at ff_0v735_0c_rc12 with wire loads doubled. Against SPARSE, the victim, far-end and near-end
responses moved by at most 0.04 mV at those corners (0.02% of the victim's main cursor). At ff_0v735_0c_rc12 the
responses lie within 0.06 mV of a KLU run at a 1 ps maximum step.

At tt the model bench (`signoff sim signoff/rx.toml model --corner tt_0v70_25c -j 1`) printed every figure as it
did with SPARSE, apart from its CPU seconds. At ss and ff we ran the bench with KLU and then `python3 -m model.run`
on the same params.json with the responses of the SPARSE deck in their place. With SPARSE responses the ff figures
are those of the CI run of 9ed4cdc. The figures of rows that moved, with the dither on an ideal PI table:

.. list-table::
   :header-rows: 1

   * - Corner and figure
     - SPARSE
     - KLU
   * - ss: crosstalk_mv
     - 21.03 mV
     - 21.02 mV
   * - ff: lock_dither_ui
     - 0.06408 UI
     - 0.06420 UI
   * - ff: lock_dither_ideal_pi_ui
     - 0.03578 UI
     - 0.03480 UI
   * - ff: burst_placement_margin_ui
     - 0.04228 UI
     - 0.04227 UI
   * - ff: voltage_margin_mv
     - 98.90 mV
     - 98.91 mV

Other figures at ff moved in their last digit (isi_mv from 16.08 to 16.07 mV, pda_eye_height_mv from 245.5 to
245.6 mV), and the peak-to-peak dither on an ideal PI table from 0.0677 to 0.0658 UI. The dither figures are peaks
over a fixed-seed run, and the largest move is 0.001 UI, under a tenth of a PI code. No row changes its verdict.

The lane at ff with KLU (`signoff sim signoff/rx.toml lane --corner ff_0v735_0c -j 1`) took the logic's PI codes
123 and 117 at wire loads 1 and 2 as in the CI run of 9ed4cdc, was error-free, and gave eyes of 0.9659 UI by
272.2 mV and 0.9663 UI by 272.4 mV. Its model eye error was 0.173% and 0.135% against 0.171% and 0.133% in that
run.

The model bench and both lanes then ran at ff_0v735_0c_rc12. The lanes were error-free, and the model bench met
every row but burst_placement, as Crossed corners records.

Code-latch figures missing from the results table
-------------------------------------------------

The results table and the crossed-corner summary showed no pi_latch figures from the CI run of 54c2fd9, and the
summary called the code-latch runs failed, while sign-off had judged both rows met. The code-latch bench became a
deck with a post script, measure/pi_latch.py, which prints its figures into post.log, and measure/rows.py looked
only in command.log and run.log. It now reads post.log first for a deck, and tests/test_results_table.py has a
deck whose post script and run log disagree. The crossed-corner summary of the pi_latch runs was read again with
the mended reader (doc/crossed_corners.rst).
