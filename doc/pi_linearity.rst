Phase interpolator linearity
============================

The interpolator mixes two quadrature clocks 62.5 ps apart into one node and cuts that node
with a sharpener. With 100 fF on the mixing node and inverter cells driving it directly, the
phase bowed differently at each corner, and mid-quadrant codes sat up to 9 ps off in the lane
(0.074 UI of adjacent-phase spacing error at ss). This note records why it bowed, what was tried
and what fixed it.

How it was measured
-------------------

The attempts below come from design runs on 2026-12-21 of a characterisation deck that is not kept in
the project. It had four interpolators at codes c, c + 16, c + 32 and c + 48
on the four clock receivers, as in the slice, each output and complement through phase_buf into
a sampler clock pin. The codes step once a word (500 ps) through the latches, after a 2.5 ns run-in
at code 0, by one code in the final runs and by two while iterating. The phase of each code is read at the 50% rising crossing of out and outb on
the last blend that started after the load and before the next clk_word rise, against the 50%
point of the ck0 source. Out of PI k gives code c + 16k and outb gives code c + 16k + 64, so
stepping c over 0..16 covers the whole turn on both edges. Every latch node is checked against
the code at the start of the measured blend.

The figures below are:

- INL: measured phase less c/64 UI, mean removed, worst over all 128 codes, out and outb
  together.
- Spacing: worst |phase(c + 16) - phase(c) - 0.25 UI| over c, between PIs k and k + 1.
- Complement: worst |phase(c + 64) - phase(c) - 1 UI|.

While iterating we also used a one-interpolator version of the deck with a 3.5 ns run-in,
which costs a third as much and shows the shape of one quadrant on both edges.

Why it bowed
------------

Four effects were found, each with its own signature.

Line loading. Each mixing cell takes its input from the even or the odd line through a pass
gate, so the load on a line follows the weight. The 6-fin line driver was about 10 ps slower
fully loaded than unloaded at ss. The early line is loaded at code 0 and the late line at
code 32, so both end codes are late and mid codes early, a U of depth about half the delay
change (5 ps at ss).

Node regime. With the cells driving the node directly the node current depends on the node
voltage. At ff the 100 fF node swung rail to rail and settled toward the contention level within
the 62.5 ps gap, so mid codes waited for the late edge (late U, S-shaped near the ends). At ss the
node never reached the rails and was close to sinusoidal, which gives the early-then-late S of two
added sinusoids. The ratio of cell current to node capacitance moves by a factor of about 3.4
between ss and ff (transistor current 2.3, capacitor spread 1.5), so no single Cmix suits both.
Larger Cmix fixed ff (INL 0.015 UI at 400 fF) and made ss worse.

Sharpener bandwidth. With a clean node waveform the crossing of the node at its mean was linear
to 0.5 ps at ss, yet the output still carried a +-3 ps S. The first sharpener stage (one fin) had
a gain of about 2 at 4 GHz, so it acted as a low-pass filter that rounded the corners of the node
waveform into the crossing region.

Sharpener bias. The self-biased stage holds its input at the mean of its own output, not at its
trip point. At ss the rising and falling delays of that stage differed by 12 ps, which put out and
outb 12 ps apart from their ideal 1 UI spacing once the stage had more gain.

Two further findings:

- The mean of the old mixing node moved with the code (0.316 V at code 0 to 0.275 V at code 16
  at ss). Through the AC coupling that makes a transient threshold error after every code step,
  which is the likely cause of the first edge after a four-code step landing about 3.7 ps late
  at ss.
- The load enable stays open about 38 ps after clk_word falls at ss, while the bench moves the
  bus 20 ps after that edge. One trial with stronger line drivers latched a wrong bit at ss.
  Speeding up that close cut the enable pulses of the interpolator whose window overlaps the
  clk_word fall to 35 ps, which then failed to flip odd_sel at ss, so the latch was left as it was.

Attempts
--------

Figures are INL / spacing in UI from the four-interpolator deck unless marked (1), which is the
one-interpolator deck.

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - ss
     - ff
   * - As found (6-fin lines, 100 fF, direct cells)
     - 0.034 / 0.044
     - 0.064 / 0.086
     - 0.039 / 0.064
   * - 16-fin lines, 400 fF
     - 0.018 / 0.030
     - 0.043 / 0.062
     - 0.015 / 0.024
   * - 16-fin lines, 200 fF
     - 0.014 / 0.018
     - 0.031 / 0.054
     - 0.028 / 0.047
   * - 16-fin lines, lvt PMOS cells, 150 fF
     - 0.018 / 0.029
     - 0.030 / 0.045
     - 0.051 / 0.090
   * - Resistor cells, 40 kohm unit, 120 fF, old sharpener (1)
     -
     - 0.037 / 0.050
     -
   * - Two-stage sharpener, self-biased (1)
     - 0.053 / 0.030
     - 0.066 / 0.019
     - 0.063 / 0.064
   * - Replica bias, 10 kohm, 20 fF coupling (1)
     - 0.021 / 0.031
     - 0.024 / 0.029
     - 0.031 / 0.048
   * - As above, 13-fin lines, 140 fF, 2-fin second stage (1)
     - 0.009 / 0.017
     - 0.019 / 0.038
     - 0.017 / 0.033
   * - Same, four interpolators, 2.5 ns run-in
     - 0.009 / 0.014
     - 0.044 / 0.068
     - 0.019 / 0.032

The last row showed that the bias of the sharpener input still settled too slowly at ss: the
first codes after the run-in were 5 ps off their settled phase. That row also carried the
faster load close, which missed odd_sel at ss.

A stiffer replica (3 fins) and 6 kohm bias settled ss (0.015 / 0.024) but widened the high-pass
corner, which bowed ff to 0.031 / 0.055. At 10 kohm the two corners met at 0.025 / 0.037 (ss) and
0.023 / 0.040 (ff).

That design then failed the code-latch bench at ss (25 misplaced edges, shortest pulse 101 ps),
while it passed at tt and ff. The bench reads the old phase 1.55 ns after the supply starts. At
that time the mixing node mean is still rising (0.324 V at 1.5 ns, 0.336 V at 3 ns at ss) and the
sharpener input sat 15 mV off its bias, so the phase drifted by more than two codes during the
bench and the duty was skewed. Lowering the bias resistor to 4 kohm alone still left 10 misplaced
edges.

What fixed it
-------------

The design that went in has five changes.

- Resistor cells. Each mixing inverter drives the node through its own resistor, 40 kohm for one
  unit and scaled by the weight, with 140 fF on the node. The node is then a linear RC network
  with a time constant of about 230 ps at tt, so its crossing is the weighted sum of the two
  inputs, and its mean sits at the divider level for every code. The crossing of the node itself
  is linear to about 1 ps at ss. The cell current no longer flows as contention, so the interpolator
  draws less power.
- Line drivers of 13 fins with slvt PMOS (4-fin first stage). The remaining load-dependent line
  delay bows mid codes early, which offsets part of the late bow of the node at ff. The slvt PMOS
  makes the rising line as fast as the falling one, which had given outb its own bow at ss. The
  last stage has since been cut to 8 fins (Spacing at the fast corner, below).
- A two-stage sharpener (2-fin first stage and a 2-fin second stage). Every code now drives the
  second stage into limiting before its crossing. The lag inverter is 3 fins and the pass gate
  1 fin, which sets out against outb. Because the second stage inverts, out now comes from the
  two-inverter path and outb from the pass gate.
- Replica bias. The sharpener input is AC coupled (20 fF) and held through a resistor at the trip
  point of a replica of the first stage, so the threshold is the mean of the node. Under mismatch
  the replica and the sharpener trip apart, so the bias is now trimmed by a duty correction that
  compares the means of out and outb (doc/design_failures.rst, Phases far apart under mismatch).
  The replica is 1 fin, 11 kohm feeds the sharpener input and 10 fF holds vm, which keeps the
  high-pass of the coupling near that of the 10 kohm into a 3-fin replica that this section was
  tuned on.
- A weak duty feedback (80 kohm from lagn to the sharpener input). With the replica alone the bias
  settled too slowly after power-up for the code-latch bench at ss. The feedback closes a duty
  loop with gain, which settles the bias by about 1.5 ns, ahead of the slower duty correction.
  Stronger feedback (40 kohm) offsets the threshold at ff and bowed ff to 0.081 UI of spacing error,
  and weaker feedback (120 kohm) left 5 misplaced edges at ss.

The code latch is unchanged.

Results
-------

Full turn (all 128 codes on out and outb), four interpolators with sampler loads, one code a
word, 2.5 ns run-in, in the characterisation deck. The pi bench's own figures, from the CI run, are in
the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - INL (UI)
     - 0.017
     - 0.020
     - 0.036
   * - Adjacent spacing error (UI)
     - 0.026
     - 0.036
     - 0.055
   * - Complement error (UI)
     - 0.013
     - 0.023
     - 0.012
   * - Smallest step (LSB)
     - 0.46
     - 0.25
     - 0.42
   * - Output duty
     - 0.492 to 0.512
     - 0.484 to 0.521
     - 0.493 to 0.507
   * - Power of one interpolator (uW)
     - 174
     - 138
     - 228

As found, the same deck (every second code) gave INL 0.034, 0.064 and 0.039 UI and spacing
errors of 0.044, 0.086 and 0.064 UI at tt, ss and ff, and 272 uW an interpolator at tt. The four
interpolators now draw about 0.70 mW at tt against 1.09 mW.

Code-latch bench: no misplaced edges at any corner, shortest pulse 121.5 ps (tt), 120.7 ps (ss)
and 122.6 ps (ff).

With every wire load doubled, ff gave INL 0.031 UI and a spacing error of 0.048 UI, and one
interpolator stepped through a quadrant at ss gave INL 0.024 UI and 0.033 UI. The four-interpolator
run at ss with doubled wires latched wrong bits, see below.

After a four-code step at ss the first edge landed at most 1.2 ps from the settled phase of its
code (0.6 ps or less below code 28), where the design as found gave up to 3.0 ps in the same
deck. The node mean no longer moves with the code, which removes the transient threshold error.

Crossing split in the logic (attempt)
-------------------------------------

Each mux of the interpolator switches its line between two complementary clocks at a quadrant
boundary (ck0 and ck180 on the even line, ck90 and ck270 on the odd line). The code loads inside a
window in which both selected inputs sit at the same level, but the clock that a moving select
brings in is at the opposite level, so the line flips during the load. A cell that joins the line in
that load follows the flip. A downward four-code step across a boundary (32 to 28, 64 to 60, 96 to
92, 0 to 124) moves the select and puts 4 units on the line in one load, which gives the 100.9 ps
pulse and the 15 misplaced edges of the pi bench at ss (finding P2 of the design review).

We tried the cure in pi_encoder. The encoder kept the code on the bus in its own register and moved it
toward the loop's code by at most four codes a word. A step that would carry past a boundary stopped
at the first code beyond it (32 going up, 31 going down), where the moved line holds no binary
weight, and went on in the next word. The phase accumulator was not touched, so the bus lagged it by
up to 3 codes for a word or two after each crossing. The pi bench's step sequence was made of the
encoder's words (for example 28, 32, 31, 28), with a four-code downward step inside a quadrant (47
to 43 and back) added, because no downward crossing was a four-code step any more. The runs were
`signoff sim signoff/rx.toml pi -j 1 --corner ss_0v665_100c,tt_0v70_25c,ff_0v735_0c` and the same
for the model bench, on commit 02c71d3 with the split as uncommitted changes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Shortest pulse, crossing steps (ps), 9ed4cdc without the split
     - 113.4
     - 100.9
     - 116.6
   * - Shortest pulse, crossing steps (ps), with the split
     - 114.0
     - 115.8
     - 117.5
   * - Shortest pulse, 47 to 43 and back (ps), with the split
     - 111.1
     - 107.7
     - 113.1
   * - Misplaced edges, without and with the split
     - 0, 0
     - 15, 0
     - 0, 0
   * - lock_dither (UI), without and with the split
     - 0.042, 0.055
     - 0.054, 0.057
     - 0.064, 0.071
   * - burst_placement margin (UI), without and with the split
     - +0.006, -0.017
     - 0.022, 0.022
     - 0.042, 0.042

The split cured the crossing, but it was not taken into the design, for two reasons.

- The lag of the bus after each crossing changed the loop's path through the +5,000 ppm bursts, and
  burst_placement, a row that was met, failed at tt. The dither grew at +-5,000 ppm, where the code
  crosses a boundary every six words or so. Over 96 burst runs at tt (seeds 1000 to 1023 at +-1,000
  and +-5,000 ppm) the worst sample exceeded the allowance in 6 runs without the split and in 10
  with it.
- The four-code downward step inside a quadrant gave 107.7 ps on ph4 at ss. ph4 pulses are 115 to
  116 ps at ss even under one-code steps, and a four-code step takes 7.8 ps from one half-cycle. That
  part of the miss has nothing to do with the crossing and calls for more duty margin in the output
  stage at ss.

Variants of the rule, run on the model bench's block runs of the same tree (design runs, not kept):

- A downward catch-up of eight codes a word kept the burst margin at +0.006 UI, but the bus then
  steps up to seven codes a word, and a 7-code step in the pi bench's step deck gave 106.0 ps at tt.
- A catch-up of five or six codes both ways left the burst margin at -0.017 UI.
- A strict split, which moves a select only by a one-code step between the two codes beside the
  boundary, gave a burst margin of -0.082 UI and a lock dither of 0.072, 0.080 and 0.153 UI.

With the split, `make pi-turns` also showed that a crossing word that takes the last binary units
off the moved line in the load that moves its select (35 to 31, for example) puts the edges of that
half-cycle 4.05 to 4.93 ps early (doc/pi_turns.rst). The attempts on pi_step_pulse and
pi_step_misplaced are therefore the split with the bus held to four codes a word, the split with a
faster downward catch-up, and the strict split. What was left was a cell change, which follows.

Crossing in two windows
-----------------------

A cell was built that loads a code that moves a sel bit in two windows of one clk_word high phase, so
that no mux moves a line that carries weight, with the encoder and the bus unchanged. It was not taken, for the
reasons at the end of this section, and the PI keeps the single-window load of commit 45e6edd.

- The sel latches are master and slave. The masters load in the window as before. The slaves drive
  the muxes and open only between windows, once loadn has risen, so a mux moves while every enable is
  shut.
- A sel bit is pending while the bus differs from its slave. The bus settles in the low half of
  clk_word, so the pending bits are ready before the first window opens.
- While sel0 is pending, the bus side of every weight input is shut and a set device pulls each weight
  latch and the unit cell's side to the odd line in every window. While sel1 alone is pending, a clear
  device pulls them to the even line. The first window therefore holds the boundary code (32, 64, 96
  or 0) on the old pair of clocks.
- The slave then moves its mux between that window and the next, with no weight on the moved line. The
  pending bit clears, and a later window of the same high phase, which opens on the new pair, loads the
  code itself.
- The unit cell's side is latched with the weights, instead of following sel1 ^ sel0, so that it moves
  only in a window.

Going down from 32 to 28, for example, the latches hold code 32 with the even mux at ck180, then code 32
with it at ck0, then code 28. The cell grew from 151 to 229 FinFET instances.

The pi bench was extended with the cell, and keeps the extension. It now steps 1, 2, 3 and 4 codes down from each quadrant's first code and back, with the four-code
steps at every launch, and walks four codes a word through the quadrants between two crossings
(doc/pi_turns.rst). It also counts the edges more than one code from the static phase of the code latched
behind them (figure off_code_edges, printed and not yet a row).

.. list-table:: pi bench at ss_0v665_100c, the cell of commit 45e6edd against the two-window cell
   :header-rows: 1

   * - Figure
     - 45e6edd cell
     - Two-window cell
   * - Shortest pulse (ps)
     - 101.1
     - 105.4
   * - Misplaced edges
     - 20
     - 4
   * - Edges more than one code off their code
     - 124
     - 44
   * - Worst edge off its code (ps)
     - 19.1
     - 10.6
   * - INL (UI), smallest step (LSB), spacing error (UI)
     - 0.0138, 0.372, 0.0385
     - 0.0222, 0.110, 0.0458

Both columns are `signoff sim signoff/rx.toml pi --corner ss_0v665_100c -j 1` with the bench of this note,
the first on the cell of commit 45e6edd and the second on the cell of commit 05b7d0a.

At tt and ff the same bench on the same cell gives a shortest pulse of 110.3 and 112.9 ps, no misplaced edge, no
slip, and 0 and 1 edges off their code (a ph4 edge 1.96 ps off at ff, after 38 to 42). The table gives an INL of
0.0146 and 0.0341 UI, a smallest step of 0.51 and 0.47 LSB and a spacing error of 0.031 and 0.061 UI. The model
bench on this cell gives lock dither 0.044, 0.058 and 0.064 UI, burst placement margins of +0.006, +0.030 and
+0.043 UI and jtol 0.45, 0.45 and 0.40 UIpp at tt, ss and ff (`signoff sim signoff/rx.toml model --corner NAME
-j 1`), against 0.042, 0.054 and 0.064 UI, +0.006, +0.022 and +0.042 UI and 0.45, 0.40 and 0.40 UIpp for the
old cell in the CI run of commit 655ac8f.

Attempts, each a design run at ss on the pi bench or the code-latch deck of the pi_latch bench:

- Pending bits taken from the masters, and the set devices gated by the enable. At ss the enable rose
  to about 0.5 V over 50 ps, a master finished flipping only after its window had shut, and the slave
  moved the even mux with the unit cell still on it. The unit cell's latch, fed from the pass-gate XOR
  through two 2-fin pass gates, never flipped.
- Pending bits from the bus, set devices gated by the window, and the weight enable passed through a
  pass gate that the pending bits shut. The 16-unit latch then finished after its window: the table
  gave an INL of 0.034 UI and a smallest step of -0.52 LSB, with codes 16, 48 and 112 off by 3.6 to
  4.2 ps, and the steps 101.6 ps, 9 misplaced edges and 56 edges off their code.
- The enable straight from load, with pass gates on the bus side of the weight inputs and the set
  devices on the latch nodes. The table came back (0.022 UI, 0.11 LSB, 0.046 UI) and the steps gave
  105.4 ps, 4 misplaced edges and 44 off their code, the worst a ph4 edge 10.6 ps late after 46 to 50,
  a four-code step across bit 4 inside a quadrant.
- The boundary pulled onto the weight inputs instead of the latch nodes, so that the window's own load
  writes it, with the latches exactly as before. The table matched the old cell (0.0175 UI, 0.378 LSB,
  0.039 UI) but the steps fell back to 98.8 ps, 10 misplaced edges and 61 off their code. The slave
  could not finish in the 20 ps gap after the first window and moved inside the next one.

The third of these was the best of the four. It removes the extra line transition at the
crossings: the first ph0 edges after a crossing step lie within 2.6 ps of the new code going down and
4.2 ps going up, and the shortest pulses, 105.4 to 106.4 ps on ph4 after the four-code steps down from 0
and 64, are within 2.3 ps of the same step inside a quadrant on the old cell (107.7 ps). The worst edge
off its code, 10.6 ps on ph4, follows 46 to 50, a step inside a quadrant. It does not meet pi_step_pulse or pi_step_misplaced at ss, and leaves edges off their code, for the
reasons below, and it costs the table some linearity at ss (smallest step 0.11 LSB against 0.37).

What the two-window cell left
-----------------------------

- ph4's low half is 118.8 ps at ss in steady state and ph0's high half 126 ps, so a four-code step
  down, which moves an edge 7.8 ps earlier, leaves about 111 ps in the half it lands in before any
  transient. Loading the weights only in the windows where both clocks are low would put every step
  into the blend that ends ph0's low half and ph4's high half, the long ones at ss (124 and 131 ps).
  That halves the windows, and was not tried.
- The first edge after a four-code step carries 2 to 4 ps of the old code at ss, because the mixing
  node's time constant (about 230 ps) holds part of the previous blend. This alone exceeds the one-code
  rule of off_code_edges on many steps, crossing or not.
- Steps inside a quadrant that move bit 4 or bit 3 of the weight put ph4 edges up to 11.8 ps off their code at
  ss (doc/pi_turns.rst, two codes a word up), because the latches of 16 and 8 units finish after their window
  while the enable rises to about 0.5 V at ss. A stronger enable needs the load enable's own stack, whose lines the
  code-latch fault patches, or a buffer after it, which closes later than the 45 ps launch allows.
- The earlier code-latch bench (pi_latch) found 5 misplaced edges at ss on it, where the old cell had none. Its first
  edges after 1.8 ns lie 4.4 ps from the old code and 3.9 ps from the new one, against 3.6 ps for the old cell,
  because the output stage is still settling from power-up when the bench reads the old phase at 1.55 ns and the
  new cell settles about 0.4 ps differently. tt and ff give 0 misplaced edges.
- The slave must flip in the gap between two windows, 20 to 60 ps at ss. Where it spills into the next
  window the mux moves in a window of the old pair and the window does not shut, and the load that
  follows at once is where the remaining short pulses come from.

Why it was not taken
--------------------

The cell was built beside the 8-fin line drivers of the next section, which meet pi_spacing at every corner, and
the two were run together only once they were both done. On that netlist, the third attempt above with the 8-fin
drivers and the phases loaded as in the slice, the pi bench at ss_0v665_100c gave an INL of 0.031 UI but a
smallest step of -0.025 LSB, so the table was no longer monotonic at the slow corner, where the specification's
binding row asks for it. The step runs gave 96.8 ps, 14 misplaced edges and 78 edges off their code, worse than
either change alone, and the code-latch bench at ss misplaced 18 edges. The model bench's quadrant table at ss had
a smallest step of -0.36 LSB and its lock dither rose to 0.070 UI (`signoff sim signoff/rx.toml pi --corner
ss_0v665_100c -j 1`, and likewise pi_latch and model, on the merge of both changes). The cell also made every PI half
as large again, which costs the lane about a quarter more CPU time. The 8-fin drivers and the single-window load
were kept, and the steps stay pending at ss (signoff/pending) with these four attempts and the crossing split
before them on record. What is left to try in the cell is a load of the weights only in the windows where both
clocks are low, and a latch for the 16- and 8-unit weights that finishes inside its window at ss.

Spacing at the fast corner
--------------------------

With the phases equally loaded (the retime flops and the divider on buffers of their own), the pi
bench at ff gave an INL of 0.034 UI and a spacing error of 0.057 UI (0.062 UI before, with the
divider on out), and at ss 0.014 and 0.030 UI. The ff spacing error is not the late bow alone.
Each quadrant at ff is an S: codes 4 to 8 sit 2.4 to 3.6 ps early and codes 16 to 20 about 3 ps
late. The four PIs sit 16 codes apart, so two neighbouring phases can land on the two extremes (code
35, ph2 to ph3).

We read the S as follows. For a code with little weight on the later line, the node crosses its mean
before the later line's edge has reached it, so the later input moves the crossing only once it
arrives. Everything that brings the crossing forward against the input edges widens that band of
codes: a short node time constant, the phase advance of the sharpener coupling's high-pass (20 fF
into 10 kohm) and the ripple of the duty feedback, which helps each transition of the sharpener. All
three are passive time constants, and ff has its passives at 0.8, so ff is hit hardest. A weaker
line driver works the other way, because the lightly loaded later line then arrives earlier at
exactly those codes.

The attempts were design runs of benches/pi.tcl on netlists that differed from ca33d32 in the PI
only, with the lane's corner headers: a full table turn at ff (``-mode table``, no steps) and the
whole bench at ss (``-mode bench``, table and step runs). The lock dither comes from
benches/model.tcl on the same netlists. Figures are INL / spacing error in UI.

.. list-table::
   :header-rows: 1

   * - PI variant
     - ff
     - ss
     - ss steps: shortest pulse, misplaced edges
     - lock_dither ff / ss (UI)
   * - ca33d32: 13-fin lines, 20 fF coupling, 80 kohm feedback
     - 0.034 / 0.057
     - 0.014 / 0.030
     - 101.1 ps, 19
     - 0.064 / 0.054 (CI run of 655ac8f)
   * - Feedback through a low-pass (2 x 40 kohm, 10 fF)
     - 0.032 / 0.052
     - 0.016 / 0.038
     - 96.2 ps, 33
     -
   * - 30 fF coupling
     - 0.027 / 0.043
     - 0.016 / 0.035
     - 96.3 ps, 32
     -
   * - 30 fF coupling and the low-pass feedback
     - 0.025 / 0.040
     -
     -
     - 0.057 / -
   * - 24 fF coupling and the low-pass feedback
     - 0.029 / 0.045
     - 0.017 / 0.040
     - 94.1 ps, 41
     -
   * - 10-fin line drivers
     - 0.033 / 0.052
     - 0.019 / 0.036
     - 101.2 ps, 17
     - 0.061 / -
   * - 9-fin line drivers
     - 0.032 / 0.050
     -
     -
     - 0.062 / 0.059
   * - 8-fin line drivers (taken)
     - 0.031 / 0.048
     - 0.024 / 0.046
     - 101.2 ps, 16
     - 0.058 / 0.066

A longer high-pass and a filtered feedback both cut the S at ff, as the reading above expects, but
both slow the duty loop, and the downward crossing steps at ss then leave more misplaced edges and
a shorter pulse. They were not taken. The 8-fin line drivers bring the ff spacing under 0.05 UI
and leave the ss steps as they were, so they went in. They deepen the ss bow (ends late, middle
early), which moves the quadrant table's INL at ss from 0.008 to 0.015 UI and the lock dither at ss
from 0.054 to 0.066 UI, while at ff the table's INL falls from 0.034 to 0.029 UI and the dither
from 0.064 to 0.058 UI. The lock dither row therefore stays open, now at ss. No line driver size
meets the dither at both corners: 9 fins gives 0.062 UI at ff and 0.059 UI at ss, and puts the ff
spacing error on its limit (0.04998 UI).

The pi bench on f8e7a05 (`signoff sim signoff/rx.toml pi --corner NAME -j 1`, the ss figures from the
design run of the same netlist):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - INL (UI)
     - 0.012
     - 0.024
     - 0.031
   * - Spacing error (UI)
     - 0.021
     - 0.046
     - 0.048
   * - Complement error (UI)
     - 0.009
     - 0.020
     - 0.008
   * - Smallest step (LSB)
     - 0.44
     - 0.18
     - 0.34
   * - Shortest pulse, crossing steps (ps)
     - 113.8
     - 101.2
     - 116.4
   * - Misplaced edges, divider slips
     - 0, 0
     - 16, 0
     - 0, 0

In the lane on f8e7a05, on the logic's codes, the worst spacing error is 0.029 UI at ss (code
17) and 0.025 UI at ff (code 121), against 0.012 and 0.004 UI with the 13-fin drivers (codes 17
and 123), because the four PIs now sit on the deeper ss bow and the remaining ff S.

Loading in one window a period
------------------------------

A cell was built that loads its code only in the window in which both selected clocks are low, once a
period. It was not taken, for the reasons at the end of this section and the next, and the PI keeps both
windows of commit 8eedfb7 with the enable and guard of this section (Two windows with the faster enable). The
window is a NAND of the two mux outputs, so each quadrant has its own window a quarter period from the next, and
every step lands in the rising blend, which ends ph0's low half and ph4's high half, the long halves at ss. A
step then never falls into ph4's low half (118.8 ps at ss), which a four-code step inside a quadrant had
shortened to 107.7 ps.

The load enable changed with it, because at ss the three-high PMOS stack of wordn, holdn and winn drove the 16
fins of latch gates to only about 0.5 V within a window, and the latches of 16 and 8 units finished after it.

- The enable is a NOR of holdn and winn with 6-fin PMOS, which reached the rail at ss (0.68 V, 77 to 92 ps
  a window in the code-latch bench). The 16-unit latch flipped within about 40 ps of the enable's rise there.
- holdn is a NAND of the guard's output and clk_word, so the clk_word fall cuts the enable without the guard,
  as wordn did in the stack. wordn still pulls the enable down beside it.
- The guard latch has a 2-fin inverter and a 2-fin keeper, clocked on only while the window is open. With
  the stronger enable and the old guard, a guard node caught mid-swing as a window opened gave an enable of
  0.41 V at tt, which flipped the 16-unit latch and not the others (doc/pi_latch.rst).

The cell has 150 FinFET instances and 405 fins, against 151 and 397. With it the pi bench's table run loaded
its codes with a 2 GHz word clock that was high for 350 ps, which spans a whole window of every quadrant, and
held the codes on both sides of each quadrant boundary for 1 ns. The step run's stand-in for the other PIs'
clk_word gates grew from 3 to 12 fins, and the code-latch bench targeted the edges of the new windows. The
table run also read the latch at the edge itself where the unit cell's side was still between rails at the
blend, as it is just after a select moves.

Results on the cell of this section, `signoff sim signoff/rx.toml pi --corner NAME -j 1` (and likewise
pi_latch), on commit 4909e25:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - INL (UI), smallest step (LSB)
     - 0.0103, 0.38
     - 0.0218, 0.24
     - 0.0294, 0.36
   * - Spacing error, complement error (UI)
     - 0.0206, 0.0098
     - 0.0373, 0.0094
     - 0.0496, 0.0083
   * - Shortest pulse through the steps (ps)
     - 114.07
     - 97.93
     - 113.36
   * - Misplaced edges, divider slips
     - 3, 0
     - 4, 0
     - 0, 0
   * - Edges more than one code off (worst, ps)
     - 21 (7.1)
     - 75 (18.1)
     - 30 (7.1)
   * - Code-latch bench: misplaced edges, shortest pulse (ps)
     - 0, 120.97
     - 2, 116.16
     - 0, 122.41
   * - pi bench CPU s (user and system)
     - 227
     - 228
     - 251
   * - Code-latch bench CPU s
     - 141
     - 138
     - 161

Against the CI run of 54c2fd9 (pi_step_pulse 111.8, 101.5 and 113.2 ps, misplaced 0, 22 and 1, edges off
their code 15, 137 and 12) the misplaced edges at ss fell from 22 to 4 and at ff from 1 to 0, the edges off
their code at ss from 137 to 75, and the table at ss has a smallest step of 0.24 LSB against 0.18 and a
complement error of 0.009 UI against 0.020. The pulse at ss is shorter, tt now misplaces 3 edges, the
code-latch bench misplaces 2 at ss, and the ff spacing error rose from 0.048 to 0.0496 UI, just under its
limit. The misplaced edges and the short pulses come from the downward crossings, and pi_step_pulse and
pi_step_misplaced stay unmet.

The model bench's word clock (2 GHz, high for 140 ps from 90 ps) loads its PI in the window of both clocks
high, so on this cell it loaded no code (`blocks: code 1: latch node b0 is at -0.007 V`). With that clock
moved to rise at 160 ps and stay high for 250 ps, in a copy of the tree (design runs, not kept), the model bench
gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Quadrant table INL (UI), smallest step (LSB)
     - 0.009, 0.46
     - 0.016, 0.58
     - 0.029, 0.38
   * - lock_dither (UI)
     - 0.0460
     - 0.0588
     - 0.0617
   * - burst_placement margin (UI)
     - -0.0227
     - +0.0153
     - +0.0485
   * - jtol (UIpp)
     - 0.40
     - 0.45
     - 0.40
   * - CPU s (user and system)
     - 95
     - 94
     - 98

lock_dither is met at ss, where the CI run of 54c2fd9 gave 0.066 UI, but
burst_placement, met at +0.0074 UI in that run, fails at tt, and lock_dither fails at ff (0.058 UI in that
run).

What the single window leaves
-----------------------------

A downward crossing moves a mux in the old quadrant's window, and that window is the rising blend of the new
quadrant. The clock that the mux brings in has just risen, so the units that the same load puts on its line
see their rising edge when the mux moves, 20 to 40 ps late. The first ph0 edge after the step is late by about
that share of the weight. The step runs give, as the first ph0 edge's distance from the new code's static
phase (the old code's in parentheses):

.. list-table::
   :header-rows: 1

   * - Crossing, units on the moved line
     - 1
     - 2
     - 3
     - 4
   * - ss, 32 (even mux)
     - 4.2 (2.3)
     - 6.7 (4.7)
     - 9.4 (6.3)
     - 12.3 (8.8)
   * - ss, 64 (odd mux)
     - 4.8 (3.2)
     - 8.3 (4.9)
     - 13.2 (6.7)
     - 18.1 (9.2)
   * - ss, 0 (odd mux)
     - 2.5 (2.6)
     - 4.7 (5.0)
     - 7.4 (6.7)
     - 9.8 (9.1)
   * - ss, 96 (even mux)
     - 2.0 (2.1)
     - 3.7 (4.1)
     - 5.8 (5.7)
     - 7.9 (8.2)
   * - tt, 32
     - 1.7 (2.3)
     - 3.0 (4.7)
     - 4.2 (6.4)
     - 6.1 (8.8)
   * - tt, 64
     - 1.6 (2.7)
     - 3.5 (5.2)
     - 5.4 (7.0)
     - 7.1 (9.2)
   * - tt, 0
     - 1.8 (2.5)
     - 3.1 (4.9)
     - 4.5 (6.8)
     - 5.9 (9.2)
   * - tt, 96
     - 0.9 (2.1)
     - 2.1 (4.4)
     - 2.9 (6.1)
     - 4.3 (8.5)

Each unit on the moved line costs the first edge about 1 code at tt and 1 to 2.3 codes at ss (4.5 ps a unit at
64). At 0 and 96 at ss the first edge stays on the old code, so the step takes effect one blend late, and at 32
and 64 at ss it lands up to 8.9 ps past the old code. The second and third edges lie within 2.5 ps of the new
code. The misplaced edges are these first edges: at ss the ph0 edges after 64 to 60 (three launches) and 64
to 61, at tt the ph0 edges after 96 to 92, which land 4.2 ps from the new code and 4.3 ps from the old. The
shortest pulses at ss follow 64 to 60 (ph4 low 97.9 ps, ph0 high 104.9 ps) and 32 to 28 (ph4 low 104.5 ps),
because the late ph0 edge shortens the half after it. In the code-latch bench at ss the 1-unit crossing 64 to
63 of PI 3 puts an edge 5.9 ps late of its code, and the edges of the next load are judged against it.

Inside a quadrant the steps now land where expected, apart from one: the four-code step 122 to 118 at the late
launch at ss gives a ph0 low half of 109.9 ps. ph0's low half there is 122 to 123 ps in steady state, not 124,
the step takes 7.8 ps, the first edge overshoots the new code by 1.1 ps and the falling edge before it comes
2.1 ps late, because the mixing node is still crossing for it when the window opens.

Attempts, each `signoff sim signoff/rx.toml pi --corner NAME -j 1` (pi_latch likewise) on the working tree:

- The window alone, with the enable of 45e6edd (commit 1263a1a less its enable change). At ss the enable
  reached 0.45 to 0.59 V, the table gave a smallest step of -0.29 LSB at 30 to 31 on outb, and the steps 94.2 ps,
  22 misplaced edges and 100 off their code. The downward crossings put the first ph0 edge up to 21.1 ps past the
  new code, and the code-latch bench at ss misplaced an edge after a runt enable of 0.45 V had flipped the 16-unit
  latch alone (shortest pulse 52.6 ps). The table figure was read with code 31 held for 500 ps, whose last outb
  edge the crossing load disturbs, so the table then held it for 1 ns.
- The two-high enable with a 2-fin set device on the guard node (commit 1263a1a). At ss 99.0 ps, 4 misplaced,
  74 off, INL 0.022 UI, smallest step 0.24 LSB. At tt 114.15 ps and 3 misplaced, and the code-latch bench at tt
  misplaced an edge and gave an 80.6 ps pulse: a rise about 25 ps ahead of a window opening caught the guard, and its
  node drove the enable to 0.41 V, which flipped the 16-unit latch and not the others.
- The guard of this section (commit 4909e25), which removes the runt at tt. The step figures moved by at
  most 1.1 ps and one edge off its code at tt and ss.
- The window of both clocks high on the same cell, for comparison (design run, not kept). tt gave 111.69 ps, 5
  misplaced and 23 off, ss 104.91 ps, 7 misplaced and 66 off, INL 0.024 UI and spacing error 0.045 UI at ss.
  The crossing glitch then moves the ph4 edges (every misplaced edge at both corners is on ph4), and the
  four-code steps down inside a quadrant fall into ph4's short low half again (104.9 ps at ss).

The single window cannot take the crossing glitch away: whichever level the window uses, the old quadrant's
window is a blend of the new one. The cell was not taken because it turns rows that the design meets into misses
(pi_step_misplaced at tt, pi_latch_misplaced at ss, burst_placement at tt and lock_dither at ff) while
pi_step_pulse and pi_step_misplaced stay unmet at ss, and because the model bench's word clock would have to move
with it. What is left is a load that moves no mux while weight sits on its line, in the cell or in the cell and
the encoder together. The faster enable and the guard of this section are worth keeping with such a load, since
they bring the latches of 16 and 8 units inside their window at ss.


Two windows with the faster enable
----------------------------------

The enable and the guard of the single-window cell went into the cell with both windows, which is the design
now (commit cbf4dbb). The windows, the line drivers and the mixing cells are those of 8eedfb7, and the benches
are unchanged apart from the step run's stand-in for the other PIs' clk_word gates (3 to 12 fins). The cell has
154 FinFET instances and 411 fins, against 151 and 397.

At ss the enable now reaches 0.68 V in every full window of the code-latch bench, and the latches of 16 and 8
units cross mid-rail 11 to 19 ps after the enable's rise and at least 37 ps before its fall, so they finish inside
their window. Where clk_word falls inside a window, the enable passes mid-rail 1.3 to 19.8 ps after clk_word
does at ss (1.2 to 15.3 ps at tt) in that bench, well ahead of the early launch at 45 ps. The runs are `signoff sim signoff/rx.toml BENCH --corner NAME -j 1` on commit cbf4dbb, against the
CI run of 54c2fd9 in parentheses:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - INL (UI), smallest step (LSB)
     - 0.0123 (0.0124), 0.444 (0.44)
     - 0.0241 (0.0244), 0.206 (0.18)
     - 0.0308 (0.0308), 0.342 (0.34)
   * - Spacing error, complement error (UI)
     - 0.0207 (0.021), 0.0095 (0.009)
     - 0.0444 (0.046), 0.0192 (0.020)
     - 0.0483 (0.048), 0.0078 (0.008)
   * - Shortest pulse through the steps (ps)
     - 111.70 (111.8)
     - 101.70 (101.5)
     - 113.22 (113.2)
   * - Misplaced edges, divider slips
     - 0 (0), 0
     - 18 (22), 0
     - 0 (1), 0
   * - Edges more than one code off (worst, ps)
     - 17 (15), 3.85
     - 121 (137), 18.47
     - 13 (12), 3.28
   * - Code-latch bench: misplaced edges, shortest pulse (ps)
     - 0 (0), 120.16 (119.7)
     - 0 (0), 114.54 (114.8)
     - 0 (0), 121.68 (121.7)
   * - Model bench: lock_dither (UI), burst_placement margin (UI), jtol (UIpp)
     - 0.0433 (0.043), +0.0073 (+0.0074), 0.40
     - 0.0658 (0.066), +0.0176 (+0.0176), 0.45
     - 0.0579 (0.058), +0.0430 (+0.0431), 0.40
   * - Model bench quadrant table: INL (UI), smallest step (LSB)
     - 0.0089, 0.67
     - 0.0154, 0.61
     - 0.0291, 0.47
   * - CPU s (user and system): pi, pi_latch, model
     - 239, 158, 94
     - 221, 150, 89
     - 244, 159, 95

Every row that the CI run meets is still met, the ff edge that the CI run misplaced is gone, and at ss the
misplaced edges fell from 22 to 18 and the edges off their code from 137 to 121. All 18 misplaced edges at ss
follow steps across 0 and 96, in both directions, and every pulse under 110 ps but one follows the downward
steps there. The one is a ph4 low half of 108.0 ps after the four-code step 110 to 106 in the walk down through
quadrant 3, which is ph4's short low half at ss. The steps across 32 and 64 and the walk between them no longer
misplace an edge or shorten a pulse below 110 ps at ss, and after the four-code steps up inside that quadrant
the first ph0 edge lies within 1.7 ps of the new code. After 0 to 124 and 96 to 92
at ss the first ph0 edge lands 3.3 ps early of the new code and the next two 4.1 to 4.5 ps late, and ph0's low
half falls to 101.7 to 102.5 ps. That is the crossing glitch of the design review (R21), which this route leaves
as it was. pi_step_pulse and pi_step_misplaced stay unmet at ss, and lock_dither at ss is unchanged.

Park, move, load
----------------

A crossing moves a mux between complementary clocks, so its line flips under whatever cells sit on it. A cell
was built in which no mux moves while a cell sits on its line, with the encoder and the bus unchanged. It cures
the crossing glitch but was not taken, for the reasons at the end of this section, and the PI keeps two windows a
period with the faster enable (Two windows with the faster enable).

- While a sel bit on the bus differs from its latch, the weight inputs are cut from the bus and set (sel0
  pending, every cell on the odd line) or cleared (sel1 pending alone, every cell on the even line). The next
  window loads that boundary code (32, 64, 96 or 0) on the old pair. The unit cell's side is latched with the
  weights.
- The sel latches take the bus directly. Each is open whenever every cell sits on the other line, read back
  from the weight latches, so a latch that finishes late holds the mux.
- Once parked, every window is held shut until two stages after the sel latch has flipped, so no load is open
  while a line flips. The word clock guard sees the window shut, passes clk_word, and the code loads in the
  first window of the new pair.
- Codes load in windows where both lines are low. A crossing that waits to park may use a window where both
  lines are high as well. An upward crossing that could park only in a low window would load its code a
  period after the clk_word high half at ss.

Going down from 32 to 28 the cells already sit on the odd line, so the even mux moves as soon as the bus has
moved, and 28 loads in the first low window of the high half. Going up from 62 to 66 the first window after
clk_word rises (a low one about 20 ps after the rise at ss) is refused by the guard, the next (a high one) parks the
cells on the even line, the odd mux moves in the following 40 ps and 66 loads in the low window after it. The
cell has 268 FinFET instances against 151.

The table run now uses a 2 GHz word clock, high for 350 ps, because a code loads in one window a period, and the
probe holds each code long enough to show two windows after a crossing. The latch reader gives a code where a
sel latch sits between the rails but its line carries no cell, since either value gives the same phase.

Attempts, each a design run at ss of `signoff sim signoff/rx.toml pi -j 1` and `signoff sim signoff/rx.toml
model -j 1` on working trees based on commit 8eedfb7:

.. list-table::
   :header-rows: 1

   * - Cell
     - pi bench
     - model bench
     - Why it was left
   * - Parks and loads in low windows only, window from the mux outputs, sel latch open while the line that stays
       is high
     - the table stopped: the unit cell's latch, set through two 2-fin pass gates, was still between the rails
       after its window at 31 to 32
     - lock dither 0.075 UI, burst margin -0.006 UI, quadrant INL 0.020 UI
     - the new window gate changed the load on the mux outputs and the first line stage, and the ss bow deepened
   * - The earlier window gate again, high windows counted while a crossing parks, sel latch open while the line
       that stays is high and the other one low
     - the table stopped at 63 to 64: the sel latch had 25 to 55 ps to flip at ss and was caught between the
       rails by the next window
     - lock dither 0.072 UI, burst margin -0.011 UI
     - the open time of the sel latch was a fraction of a window
   * - Low windows only, sel latch open for the whole half period where the line that stays is high
     - INL 0.026 UI, smallest step 0.11 LSB, spacing 0.050 UI; the steps stopped with no edge of 66 after 62 to
       66: the parked cells waited a whole period for the sel latch, and the low window of the new pair opened
       10 to 20 ps after clk_word fell
     - lock dither 0.068 UI, burst margin +0.021 UI
     - upward crossings with the late launch took longer than the high half
   * - As above, a waiting park asking for windows as clk_word does
     - the steps stopped at the same step: the bus moved 70 ps before clk_word rose, too late for the guard
     - the table stopped: code 31 read the park to 32, which now happened in the low half of the word before
     - a park in the low half moves the phase a word early
   * - Windows held shut while parked, sel latch open whenever parked, high windows counted while a crossing
       waits to park
     - INL 0.030 UI, smallest step 0.091 LSB, spacing 0.052 UI, shortest pulse 103.5 ps, 19 misplaced edges,
       47 off their code
     - lock dither 0.066 UI, burst margin -0.012 UI
     - the 16-unit latch finished late (complement error 0.031 UI at codes 16, 48, 80 and 112)
   * - As above, codes loaded in high windows instead, which puts a step down into the long halves at ss
     - not kept
     - the table stopped: the model bench's 140 ps word holds only a low window of quadrant 0, and code 2 never
       loaded
     - the model bench's word clock is fixed against the clocks
   * - Windows held shut while parked, load enable stack of 6 fins, 16- and 8-unit pass gates of 6 and 4 fins
     - spacing 0.048 UI, shortest pulse 104.7 ps, 17 misplaced edges, 55 off their code
     - lock dither 0.069 UI, burst margin +0.020 UI
     - odd_sel dipped to 0.5 V with 32 units on the odd line whenever sel0 moved
   * - As above, the parity XNOR fed from drivers instead of the sel latch nodes
     - shortest pulse 105.8 ps, 8 misplaced edges, worst edge 4.07 ps
     - not run
     - the window reopened while the sel latch was still flipping (28 to 32)
   * - As above, the hold released two stages after the sel latch flips, set devices of 4 fins on the small bits
     - INL 0.0285 UI, smallest step 0.103 LSB, spacing 0.0475 UI, shortest pulse 106.5 ps, 6 misplaced edges
       (each a sel latch read between the rails with no cell on its line), worst edge 3.53 ps, 37 off their code
     - not run
     - the reader now accepts such a sel latch, which left 0 misplaced edges and 31 off their code (commit
       ef92917); a high window still opened as the hold ended
   * - As above, high windows shut once the cells are parked (commit 0df38df)
     - see Results
     - see Results
     - the best of these
   * - As above, the hold released four stages after the sel latch flips
     - INL 0.029 UI, smallest step 0.071 LSB, spacing 0.047 UI; the steps stopped with no edge of 66 after 62
       to 66, whose code now loaded after clk_word fell
     - lock dither 0.068 UI, burst margin +0.020 UI
     - the hold outlasted the 30 ps between the mux's move and the new pair's low window

The dip of odd_sel came from the unit cell's parity: its pass-gate XNOR took the sel latch nodes as data, and
when sel0 moved it shared their charge. The latch's one-fin keeper then held odd_sel at 0.5 V for 100 ps with
every cell on the odd line.

Results
~~~~~~~

Every run is `signoff sim signoff/rx.toml pi --corner NAME -j 1` or the same for the model bench, on commit
0df38df, with the figures of the CI run of 54c2fd9 on the earlier cell beside them. CPU is user and system time
of the whole run, on a machine shared with other runs.


.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - INL (UI)
     - 0.0123 (0.0124)
     - 0.0285 (0.0244)
     - 0.0295 (0.0308)
   * - Smallest step (LSB)
     - 0.416 (0.444)
     - 0.101 (0.175)
     - 0.338 (0.342)
   * - Spacing error (UI)
     - 0.0215 (0.0207)
     - 0.0472 (0.0457)
     - 0.0473 (0.0483)
   * - Complement error (UI)
     - 0.0093
     - 0.0202
     - 0.0068
   * - Shortest pulse through the steps (ps)
     - 110.57 (111.8)
     - 106.5 (101.5)
     - 111.7 (113.2)
   * - Misplaced edges
     - 0 (0)
     - 0 (22)
     - 0 (1)
   * - Edges more than one code off their code
     - 0 (15)
     - 30 (137)
     - 0 (12)
   * - Worst edge from both its codes (ps)
     - 1.75
     - 3.53
     - 1.81
   * - Divider slips
     - 0
     - 0
     - 0
   * - pi bench CPU (s)
     - 374
     - 313
     - 492
   * - Lock dither (UI)
     - 0.0396 (0.0426)
     - 0.0682 (0.0661)
     - 0.0590 (0.0578)
   * - Burst placement margin (UI)
     - -0.0262 (+0.0074)
     - +0.0204 (+0.0176)
     - +0.0255 (+0.0431)
   * - jtol (UIpp)
     - 0.40 (0.40)
     - 0.45 (0.45)
     - 0.40 (0.40)
   * - model bench CPU (s)
     - 134
     - 107
     - 138

The cell cures the crossing glitch at every corner: no edge lies more than 3.53 ps from the static phase of both
its codes, and at tt and ff no edge lies more than one code off its own code (15 and 12
edges in the CI run of 54c2fd9). At ss the shortest pulse is still short, 106.5 ps on ph4, after the four-code
steps down from 32, 0 and 96. Those steps load in a low window, whose step lands in ph4's low half (118.8 ps at
ss), as the in-quadrant step from 47 to 43 did in the earlier cell (107.7 ps). Loading in high windows would put
them into the long halves, but the model bench's word clock (high for 140 ps at a fixed phase) then holds no
window of quadrant 0 at all.

The model bench moves lock dither by at most 0.003 UI (0.068 against 0.066 UI at ss, still missed there) and
keeps jtol, but the burst placement margin at tt fell from +0.007 UI (CI run of 54c2fd9) to -0.026 UI, while the
quadrant table moved by 0.4 ps at most (INL 0.0074 against 0.0089 UI in a design run of the model bench on commit
8eedfb7 at tt, which gave the same +0.007 UI). The margin at tt sits within 0.01 UI of its limit and follows the
loop's path through the +1,000 ppm bursts (design review, R20), the same burst that sets it at the crossed fast
corner.

The code-latch bench cannot calibrate on this cell: its 750 ps calibration run looks for window edges after
617 ps, and with one window a period a PI's next window may lie past the end. A copy of the bench's deck with a
1 ns calibration run (the deck signoff wrote for commit 0df38df, with the calibration's stop time changed and
run by hand) gave no misplaced edge and a shortest pulse of 119.66, 117.39 and 121.58 ps at tt, ss and ff (384,
399 and 424 CPU s). With the unguarded enable of the bench's fault applied to a copy of the cell, the same copy of
the deck misplaced 1 edge at tt (PI 2, odd words), against 2 on the earlier cell in the CI run of 54c2fd9. Its sweep scales with the delay it measures, which now includes the skipped
window (200 ps at ss against 69 ps), so its clk_word rises no longer cross the guard's decision point as set out
in the note PI code latch and word clock guard. The bench needs its calibration and its sweep set for one window
a period before it judges this cell.

With the even halves of the next section (Even halves at the outputs) on the same cell, commit 70ba1ff, the
four-code steps down no longer land in a short half. `signoff sim signoff/rx.toml pi --corner NAME -j 1` then gave
a shortest pulse of 113.63, 110.85 and 114.28 ps at tt, ss and ff, no misplaced edge and no divider slip at any
of them, 0, 29 and 0 edges more than one code off their code, an INL of 0.0120, 0.0284 and 0.0292 UI and a
smallest step of 0.421, 0.124 and 0.344 LSB. The model bench gave lock dither 0.0404, 0.0676 and 0.0591 UI,
burst placement margins of -0.0266, +0.0079 and +0.0253 UI and jtol 0.40 UIpp at every corner. So the cell
with the even halves meets every step row, and still costs burst_placement at tt.

The cell was therefore not taken. What is left:

- pi_step_pulse at ss, 106.5 ps after four-code steps down. The step lands in ph4's low half, which is 12 ps
  shorter than its high half at ss. The even halves of the next section cure it (110.85 ps above).
- burst_placement at tt, which a sub-picosecond change of the quadrant table moves by 0.03 UI.
- The code-latch bench, for one window a period.
- At ss a low window of the old pair can open for about 40 ps while the mux settles after an upward crossing's
  move. Nothing loaded in it in these runs, and a longer hold made the code of that crossing load after clk_word
  fell.

Even halves at the outputs
--------------------------

The samplers use only the rising edges of ph0 to ph7, but a code step that lands in a short half of
a phase leaves a short pulse, so the halves count toward pi_step_pulse. The duty loop holds the rising
edges of out and outb 125 ps apart. Each output's falling edge comes from the other edge of amp, through
its own path and its phase buffer, so the halves are even only if the falling delay of one path matches
the rising delay of the other, and the phase buffer's rising and falling delays match.

We measured the halves with a design probe that holds one interpolator at code 0 with the loads of the
pi bench (a sampler clock pin on each phase, the divider behind its own buffer on out, a dummy buffer on
outb) for 7 ns at a 1 ps step, and reads the first whole cycle after 6.1 ns, about 35 CPU s a run. The
probe was benches/pi_duty.tcl at commit 5145c5a. It has no tests and is not kept, and the pi bench's step
runs are what judge the pulses. At ss the duty loop
still moves the edges by about 0.4 ps a cycle at that time, so the ss halves are good to about 0.5 ps.
On 8eedfb7 the phase buffer made its high half 2.1 to 2.7 ps longer than its input's, because its
lvt pull-down is weaker than the slvt pull-up into a sampler clock pin, and outb's high half was 1.1 to
3.7 ps long, because lead rises slowly through the pass gate and the lvt pull-down of outb follows it
late. Both add at ph4, which gave its 117.8 ps low half at ss.

The changes are an slvt pull-down in the phase buffer's driver and in the outb inverter, and an slvt
PMOS in the pass gate. The outb pull-down alone moved the outb rise 0.7 ps later at ss and 0.35 ps
later at ff, and the slvt PMOS takes that back.

High and low halves in ps at code 0, before (8eedfb7) and after (working tree of 508ef61, the same
netlist as that commit):

.. list-table::
   :header-rows: 1

   * - Node
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - out
     - 124.6 / 125.7
     - 124.6 / 125.8
     - 123.7 / 126.8
     - 123.6 / 126.8
     - 125.0 / 125.3
     - 124.9 / 125.3
   * - outb
     - 126.9 / 122.5
     - 124.5 / 124.9
     - 128.7 / 120.5
     - 124.7 / 124.5
     - 126.1 / 123.5
     - 124.5 / 125.2
   * - ph0 (buffer of out)
     - 126.9 / 123.5
     - 125.2 / 125.2
     - 126.4 / 124.1
     - 123.8 / 126.6
     - 127.1 / 123.2
     - 125.7 / 124.5
   * - ph4 (buffer of outb)
     - 129.2 / 120.3
     - 125.0 / 124.5
     - 131.4 / 117.8
     - 124.7 / 124.5
     - 128.2 / 121.5
     - 125.2 / 124.5
   * - divider buffer of out
     - 125.3 / 125.2
     - 124.0 / 126.5
     - 124.3 / 125.9
     - 122.3 / 128.0
     - 125.5 / 125.0
     - 124.5 / 125.9
   * - dummy buffer of outb
     - 127.2 / 122.3
     - 123.4 / 126.0
     - 129.4 / 119.8
     - 123.3 / 125.9
     - 126.1 / 123.5
     - 123.6 / 126.1

The divider's buffer drives a lighter load than a sampler clock pin, so its slvt pull-down makes its
high half short, 122.3 ps at ss. The divider precharges while its clock is low, which is now the longer
half. out's high half at ss (123.6 ps) is set by the lag path, which also feeds the duty loop, and was
left alone.

Attempts, all with the probe at code 0 on copies of the cells of 8eedfb7 with the named devices
changed (CELL_DIR), and all with the slvt pull-down in the phase buffer's driver:

- Outb pull-down slvt and out pull-down rvt. The halves were within 1.7 ps at every corner, but the
  rvt pull-down made ph0's high half 126.7 ps at ff, and the outb rise moved 0.9 ps later at ss,
  0.55 ps at tt and 0.44 ps at ff against out.
- Pass gate PMOS slvt and out pull-down rvt, with the outb pull-down still lvt. outb's high half at
  ss went from 128.7 to 128.5 ps, so the pass gate's PMOS does not set the outb fall.
- Pass gate NMOS slvt with the slvt outb pull-down. The outb rise moved 0.4 ps earlier at ss, and
  the pi bench at ss on 98e96b1 gave a spacing error of 0.0487 UI and a complement error of
  0.0237 UI (0.0457 and 0.0203 UI before).
- The same with a 4-fin slvt driver pull-down and an slvt first-stage pull-down in the phase buffer. The
  divider's buffer still had a 122.6 ps high half at ss.
- Pass gate NMOS lvt with 2 fins and the slvt outb pull-down. The heavier load on amp put ph0's rise 2.1 ps
  later at ss and the outb rise 1.2 ps early against out.
- The slvt outb pull-down with the lvt pass gate. The pi bench on f68dadd at ss gave a spacing
  error of 0.0446 UI (complement 0.0152 UI), but at ff 0.0499 UI against 0.0483 UI before, because
  ff wants outb earlier and ss later.
- The slvt outb pull-down with the slvt pass gate PMOS, which was taken. It puts the outb rise within
  0.1 ps of its place before at every corner.

The pi bench (`signoff sim signoff/rx.toml pi --corner NAME --out DIR -j 1`), before on the cells of
8eedfb7 and after on 508ef61 (tt was not run before):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - INL (UI)
     - 0.0116
     - 0.0244
     - 0.0246
     - 0.0308
     - 0.0312
   * - Smallest step (LSB)
     - 0.449
     - 0.175
     - 0.147
     - 0.342
     - 0.346
   * - Spacing error (UI)
     - 0.0202
     - 0.0457
     - 0.0459
     - 0.0483
     - 0.0487
   * - Complement error (UI)
     - 0.0096
     - 0.0203
     - 0.0208
     - 0.0077
     - 0.0074
   * - Shortest pulse, steps (ps)
     - 114.59
     - 101.46
     - 101.63
     - 113.21
     - 114.17
   * - Misplaced edges, divider slips
     - 0, 0
     - 22, 0
     - 23, 0
     - 1, 0
     - 1, 0

The shortest pulse at ss still comes from the crossing glitch of the load (What the two-window cell
left), so pi_step_pulse stays missed there. The even halves show in the rest of the step runs. Counted
with the bench's own pulse widths on the raw files of its two step runs at ss, pulses under 116 ps at
ph4 fell from 25 to 8 (cross_32_64) and from 48 to 17 (cross_0_96), and at ph0 went from 8 to 6 and
stayed at 16.

The model bench (`signoff sim signoff/rx.toml model --corner NAME --out DIR -j 1`), before on 8eedfb7
and after on 508ef61:

.. list-table::
   :header-rows: 1

   * - Row
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - lock_dither (UI)
     - 0.0426
     - 0.0400
     - 0.0661
     - 0.0630
     - 0.0578
     - 0.0560
   * - burst_placement margin (UI)
     - 0.0074
     - 0.0068
     - 0.0176
     - 0.0044
     - 0.0431
     - 0.0427
   * - jtol (UIpp)
     - 0.40
     - 0.40
     - 0.45
     - 0.45
     - 0.40
     - 0.40

The burst placement margin at ss fell by 0.013 UI, and comes from the phase buffer. With the cells of
8eedfb7 and the new phase buffer alone the model bench at ss gave 0.0053 UI (lock dither 0.0626 UI), and
with the new PI output stage alone 0.0170 UI (0.0662 UI). The phase buffer also clocks the sampler in the
model's block runs, and the sampler's figures at ss moved with it (offset -0.875 to -0.75 mV, sampling
delay 12.7 to 13.2 ps, trim step 1.281 to 1.313 mV), as did the lock dither of the model's run with an ideal
PI (0.040 to 0.035 UI). We have not separated how much of the 0.013 UI is the
sampler's clock edge and how much is the draw of the model's runs.

The code-latch bench at ss (`signoff sim signoff/rx.toml pi_latch --corner ss_0v665_100c --out DIR -j 1`)
still places every edge, but its shortest pulse fell from 114.76 ps on 8eedfb7 to 111.94 ps on 508ef61.
outb's high half at ss is now 4 ps shorter than before, and we take that to be where the shortest pulse
falls, though the bench's waveforms were not read to confirm it. pi_latch was not run at tt or ff.

Open items
----------

- The lock dither of the link model follows the INL of the quadrant table. With 8-fin line drivers it
  is met at ff and missed at ss (Spacing at the fast corner). Meeting it at both corners needs the
  fast corner's S cut in the mixing node or the sharpener without the slow corner's duty settling
  getting worse.
- The load enable closes about 38 ps after clk_word falls at ss, while the characterisation deck moved
  the bus 20 ps after that edge. With doubled wires at ss, interpolators 2 and 3, whose windows
  straddle the clk_word fall, latched a wrong bit in 8 of their 18 loads. The design as found
  did so in 15 of 18 in the same deck. Speeding up the close shortened the
  enable pulses of those interpolators to 35 ps, too short to flip odd_sel at ss. With the faster
  enable (Two windows with the faster enable) the enable passes mid-rail 1.3 to 19.8 ps after the
  clk_word fall at ss, ahead of the earliest launch of 45 ps that the logic's constraints allow.
- The crossings at 0 and 96 still move a mux under weight, which leaves pi_step_pulse and
  pi_step_misplaced missed at ss. The park cell cures it (Park, move, load) and needs a margin on
  burst_placement at tt (design review, R20) and a code-latch bench for one load window a period
  before it can be taken.
