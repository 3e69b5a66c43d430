PI code stepping over two turns
===============================

Each PI loads its code through a latch that is open only while clk_word is high and both selected inputs sit at
the same level, and the logic launches the code bus on the falling edge of clk_word. A step of up to four codes a
word should therefore move the phase outputs from the old code's position to the new one without a runt, so that
the divider on ph0 keeps exactly one clk_word cycle per four ph0 cycles. `make pi-turns` runs the longer case of
the design review (R2): the phase turned 1, 2, 3 and 4 codes a word through two full turns each way, across 127
to 0 at least twice, at the slow and fast corners.

The pi bench
------------

The pi bench checks the steps in CI in two step runs after its table. cross_32_64 starts on code 32 and
cross_0_96 on code 0. Each takes steps of 1, 2 and 3 codes down from the quadrant's first code and back up, then
4 codes down and back at each launch, walks four codes a word to the next crossing (34, 38, ... 62, 66, 64 going
up, 126, 122, ... 98, 94, 96 going down) and repeats the steps at 64 or 96. That is 34 words and 68 steps a run,
every crossing stepped 1 to 4 codes both ways, and four-code steps inside the quadrants both ways.

The code is launched 45, 110 and 430 ps after the clk_word fall, measured where the bus crosses vdd/2 at the PI
pins. The logic's constraints hold the code bus between 45 ps after the fall and 50 ps before the next rise, so
the early and late launches sit at the two ends of that window, and the routed logic launches 123 ps (ff, early
path) to 270 ps (ss, late path) after the fall (doc/flow.rst), between the nominal and the late launch. The steps of 1 to 3 codes take one
launch each, turned from crossing to crossing so that every size meets every launch.

The bench prints the shortest pulse, the misplaced edges, the divider slips and off_code_edges: rising edges of
ph0 and ph4 more than one code (1.95 ps) from the static phase of the code latched behind them. The static phase
already holds that code's error in the table, so this asks that a step lands every edge on the table within one
code. The latched code is read from the sel latches, the weight latches and the unit cell's side.

The whole pi bench, probe, table and both step runs with two ngspice runs at a time, took 322.8, 309.1 and 303.1
CPU seconds of user and system time at tt, ss and ff as it printed them in the CI run of 54c2fd9. The table run
is about half of it and each step run about a quarter. On the two-window cell that was tried the same bench took
461 to 505 CPU seconds a corner in design runs.

Runs
----

Every run is the step deck of the pi bench (benches/pi_step.sp) at the corner's header and cells:

- the four clk_rx receivers, each loaded by the muxes of the three other PIs (one inverter with their fins);
- one PI with its two phase buffers, ph0 into a sampler clock pin and the divider, ph4 into a sampler clock pin,
  both samplers with static inputs;
- clk_word from that divider into the PI's latch enable, three other PIs' latch inverters and 3 fF of logic;
- the code bus from a stand-in of the logic, state machines that launch each word's code on the clk_word fall
  (50 ps from the fall to the bus crossing vdd/2 at the PI pins) through 1 kohm, with 20 ps 20-80% edges.

Each run holds code 0 for 6 ns after power-up and then moves the code on every clk_word fall: 256, 128, 86 or
64 words at 1, 2, 3 or 4 codes a word, up or down. KLU at a 3 ps maximum step, one thread a run, three runs
at a time. The hold covers the settling of the PI's duty correction from power-up, about 6 ns at ss
(doc/design_failures.rst, Phases far apart under mismatch). The runs below were made on the PI before that
correction with a 3 ns hold, which covered the settling of its output stage bias, about 2.5 ns at ss: an edge
1.2 ns after power-up sat 11 ps early there, and every edge from 2.5 ns on lay within 1.1 ps of the table.

Every rising edge of ph0 and ph4 after the hold is compared with the static phase of the code latched behind it
and of the code that code replaced, both from the bench's table at the same corner. An edge more than two codes
(3.9 ps) from both, or a gap of more than 1.5 periods between two edges, is a misplaced edge. Pulse widths are
taken between 50% crossings of the PI outputs, the phase buffer outputs and clk_word, and a divider slip is a
clk_word cycle that does not span exactly four ph0 cycles. A run passes with no pulse under 110 ps, no misplaced
edge and no slip.

Static table
------------

The table runs one turn of codes with clk_word from a 4 GHz bench source, so that every ph0 cycle can load a code.
Each code is held for two words (500 ps) and the first code of a quadrant for four, after 3 ns of code 0. We
checked this hold at ss against a 3 ns hold (6 ns for the first code of a quadrant) of 16 codes: 10, 50, 80 and
110, and 31 to 33, 63 to 65, 95 to 97 and 127 to 1 next to the crossings. Both outputs lay within 0.66 ps of the
long hold at two words, 1.58 ps at one word and 0.45 ps at three, with the worst codes next to the wrap. One word a
code would leave 1.6 ps of the output stage's transient in a table that judges edges to 3.9 ps, and three words
would add about 130 CPU seconds to a bench run that took 428 to 528 CPU seconds a corner at two words.

The slice loads its code at 1 GHz. Codes 92 and 124 held for 6 ns under clk_word from the divider lay within
1.23 ps (ph0) and 0.67 ps (ph4) of the table, and the four ph0 cycles of a word differed by up to 1.2 ps, so the
4 GHz table stands in for the slice's word clock to within about half an LSB.

Results
-------

The present PI, with 8-fin line drivers and the phases loaded as in the slice, ran all sixteen turns:
`make pi-turns PI_TURNS_BENCH=... PI_TURNS_JOBS=5` on commit 54c2fd9, against the static tables of the pi bench
runs of the CI run of that commit at ss and ff. The launch lay 111 to 114 ps after the clk_word fall.

======  ============  =========  =====  ================  ==============  =================  =====  ======
Corner  Codes a word  Direction  Steps  Shortest pulse    Misplaced       Off their code     Slips  Result
                                        (ps)              edges           (edges, worst ps)
======  ============  =========  =====  ================  ==============  =================  =====  ======
ss      1             up         256    116.43            0               1, 1.95            0      fail
ss      1             down       256    115.06            0               8, 3.96            0      fail
ss      2             up         128    115.93            0               4, 2.31            0      fail
ss      2             down       128    112.70            2               21, 8.68           0      fail
ss      3             up         86     115.51            0               23, 3.79           0      fail
ss      3             down       86     108.98            1               33, 12.85          0      fail
ss      4             up         64     114.91            0               46, 3.15           0      fail
ss      4             down       64     102.38            10              83, 18.17          0      fail
ff      1             up         256    121.12            0               0, 0.80            0      pass
ff      1             down       256    119.85            0               0, 1.08            0      pass
ff      2             up         128    120.70            0               0, 1.04            0      pass
ff      2             down       128    118.21            0               0, 1.84            0      pass
ff      3             up         86     120.15            0               0, 1.47            0      pass
ff      3             down       86     115.40            0               6, 3.31            0      fail
ff      4             up         64     119.71            0               0, 1.73            0      pass
ff      4             down       64     113.11            0               6, 3.10            0      fail
======  ============  =========  =====  ================  ==============  =================  =====  ======

The two corners took 1,637 and 1,811 CPU s of user and system time. No run slipped the divider. At ff every
pulse is over 110 ps and no edge is misplaced, but the downward runs at 3 and 4 codes a word put 6 edges more than
one code off their code. At ss the downward runs at 2, 3 and 4 codes a word misplace edges and shorten the pulse to
102.4 ps at 4 codes a word, which is the crossing glitch of the design review (R21) in the tracking case, and every
run at ss leaves edges off their code. The target stays pending.

The two-window cell of doc/pi_linearity.rst (Crossing in two windows), which was tried and not taken, ran at ss only, at 2 and 3 codes a word both ways, the steps of the tracking case of the design
review (R21), with the same command line as `make pi-turns` but with `-turn-steps "2 3"` against the bench run of
the pi bench's figures at ss. Time did not allow the runs at 1 and 4 codes a word or at ff, and `make pi-turns` was not run on the present
cell, so the target stays pending.

======  ============  =========  =====  ================  ==============  =================  =====  ======
Corner  Codes a word  Direction  Steps  Shortest pulse    Misplaced       Off their code     Slips  Result
                                        (ps)              edges           (edges, worst ps)
======  ============  =========  =====  ================  ==============  =================  =====  ======
ss      2             up         128    112.79            14              63, 11.78          0      fail
ss      2             down       128    110.98            0               42, 5.05           0      fail
ss      3             up         86     not read                                                  fail
ss      3             down       86     108.42            0               26, 6.76           0      fail
======  ============  =========  =====  ================  ==============  =================  =====  ======

The four runs took 1,379 s of user and system time on 3 cores (analysis 425, 438, 343 and 282 s), 0.0097 CPU s per
FinFET-nanosecond. The launch lay 112 to 116 ps after the clk_word fall.

- No run slipped the divider, and the downward runs, the tracking case of the review, made no misplaced edge.
  Their edges still lie up to 5.1 ps (2 codes) and 6.8 ps (3 codes) off their code, and 3 codes a word down gives
  108.4 ps, which is the short ph4 half at ss less the 5.9 ps of the step.
- Two codes a word up misplaced 14 edges, up to 11.8 ps off their code. The worst are ph4 edges after the steps
  into codes 48, 112 and 16 (11.8, 7.8 and 6.0 ps) and 40 and 120 (4.6 and 4.5 ps), inside quadrants, where bit 4
  or bit 3 of the weight moves. No crossing step is among them. The weight latches of 16 and 8 units finish after
  their window at ss, as in the second attempt of doc/pi_linearity.rst, Crossing in two windows.
- The run at 3 codes a word up simulated to the end, but its last step (127 to 2, across the wrap) loaded in the
  last window of the run and made no edge before the stop time, so the measurement stopped. The step runs now hold
  one more word after the last step; this run was not repeated.

The design with the faster enable on both windows (doc/pi_linearity.rst, Two windows with the faster enable) ran
the same four turns at ss: `tclsh benches/pi.tcl -mode turns -jobs 2 -turn-steps "2 3"` against the bench run of
commit cbf4dbb at ss. The runs at 1 and 4 codes a word and at ff were not made, so the target stays pending.

======  ============  =========  =====  ================  ==============  =================  =====  ======
Corner  Codes a word  Direction  Steps  Shortest pulse    Misplaced       Off their code     Slips  Result
                                        (ps)              edges           (edges, worst ps)
======  ============  =========  =====  ================  ==============  =================  =====  ======
ss      2             up         128    115.87            0               4, 2.61            0      fail
ss      2             down       128    112.82            0               21, 8.53           0      fail
ss      3             up         86     114.54            1               29, 7.01           0      fail
ss      3             down       86     109.69            1               35, 12.24          0      fail
======  ============  =========  =====  ================  ==============  =================  =====  ======

The four runs took 660 CPU s of user and system time. Against the cell of 54c2fd9 the run at 2 codes a word down
no longer misplaces an edge (2 before) and 3 codes a word down gains 0.7 ps of pulse, while 3 codes a word up now
misplaces an edge and leaves 29 edges off their code against 23, the worst 7.0 ps against 3.8 ps.

The design of commit 1c68fc2, with the faster enable and the even output halves (doc/pi_linearity.rst, Even
halves at the outputs), ran every turn at both corners: `make pi-turns PI_TURNS_JOBS=6`, on its own bench runs at
ss and ff. The make target exits with an error, because runs fail. The CPU column is ngspice's analysis time as
the bench prints it (design review, R29).

======  ============  =========  =====  ================  ==============  =================  =====  ======  =====
Corner  Codes a word  Direction  Steps  Shortest pulse    Misplaced       Off their code     Slips  Result  CPU s
                                        (ps)              edges           (edges, worst ps)
======  ============  =========  =====  ================  ==============  =================  =====  ======  =====
ss      1             up         256    120.68            0               2, 2.03            0      fail    518
ss      1             down       256    119.03            0               11, 3.83           0      fail    512
ss      2             up         128    120.26            0               7, 3.48            0      fail    265
ss      2             down       128    114.63            0               23, 8.48           0      fail    255
ss      3             up         86     119.78            1               26, 4.22           0      fail    190
ss      3             down       86     110.09            1               44, 12.38          0      fail    202
ss      4             up         64     119.30            0               50, 2.86           0      fail    141
ss      4             down       64     102.87            10              75, 17.91          0      fail    143
ff      1             up         256    123.56            0               0, 0.98            0      pass    542
ff      1             down       256    121.42            0               0, 0.94            0      pass    550
ff      2             up         128    123.06            0               0, 1.08            0      pass    294
ff      2             down       128    119.17            0               0, 1.66            0      pass    278
ff      3             up         86     122.56            0               0, 1.35            0      pass    188
ff      3             down       86     116.34            0               6, 3.46            0      fail    191
ff      4             up         64     121.99            0               0, 1.70            0      pass    119
ff      4             down       64     113.98            0               7, 3.26            0      fail    117
======  ============  =========  =====  ================  ==============  =================  =====  ======  =====

No run slipped the divider. Every upward run at ss now keeps its pulses above 119 ps, 4.3 to 4.4 ps longer than
on 54c2fd9, and two codes a word down no longer misplaces an edge (2 before). At ff six of eight runs pass, as on
54c2fd9, with every shortest pulse 0.9 to 2.4 ps longer. The downward runs at ss still lose their pulse and misplace edges at
the crossings at 0 and 96: four codes a word down gives 102.87 ps with 10 misplaced edges, as on 54c2fd9 (102.4 ps,
10 edges). Their cure is the one of pi_step_pulse (doc/pi_linearity.rst, Park, move, load), so the target stays
pending.

The cell that loads in one window a period (doc/pi_linearity.rst, Loading in one window a period), which was
tried and not taken, ran at ss at 2 and 3 codes a word both ways: `tclsh benches/pi.tcl -mode turns -jobs 3
-turn-steps "2 3"` against the bench run of that cell at ss, on commit 4909e25.

======  ============  =========  =====  ================  ==============  =================  =====  ======
Corner  Codes a word  Direction  Steps  Shortest pulse    Misplaced       Off their code     Slips  Result
                                        (ps)              edges           (edges, worst ps)
======  ============  =========  =====  ================  ==============  =================  =====  ======
ss      2             up         128    116.78            0               1, 2.00            0      fail
ss      2             down       128    109.01            0               11, 8.54           0      fail
ss      3             up         86     116.12            0               8, 2.32            0      fail
ss      3             down       86     103.24            1               34, 13.53          0      fail
======  ============  =========  =====  ================  ==============  =================  =====  ======

The four runs took 699 CPU s of user and system time on 3 cores. Against the present cell the upward runs leave
far fewer edges off their code (1 and 8 against 4 and 23), because the latches of 16 and 8 units now finish inside
their window, and the downward runs, the tracking case of the review, lose 3.7 and 5.7 ps of pulse to the
crossing glitch, which the single window puts on ph0's rising edge.

Cell before the 8-fin line drivers
----------------------------------

The runs below are of the PI before its line drivers went to 8 fins. They were made while a crossing split in pi_encoder was tried
(doc/pi_linearity.rst, Crossing split in the logic (attempt)), and the bus carried the words of that encoder. The
split changes only the run at four codes a word downward. There a step that would carry past a quadrant boundary
stopped at the first code beyond it, so the bus went from 0 to 127 and then ran 3 codes behind the loop's code
(127, 123, 119 and so on), and every later crossing landed on the code below a boundary. The other three runs
carry the loop's codes unchanged, as the encoder in the design does, so they stand for the design. The design's own
downward four-code crossings are those of the pi bench, which fail at ss (finding P2). Two turns are 64 steps at four codes a word and 256 at one code a word. Misplaced edges are
given for ph0 and ph4, and the worst edge is the largest distance of any edge from the nearer of its two static
phases. The shortest pulse names its output where it is under 110 ps or where it decides the run.

======  ============  =========  =====  ================  ==============  ===============  =====  ======  =====
Corner  Codes a word  Direction  Steps  Shortest pulse    Misplaced       Worst edge (ps)  Slips  Result  CPU s
                                        (ps)              (ph0 / ph4)
======  ============  =========  =====  ================  ==============  ===============  =====  ======  =====
ss      4             up         64     114.84            0 / 0           3.00             0      pass    245
ss      4             down       64     106.80 (ph4)      0 / 4           4.93             0      fail    248
ss      1             up         256    116.36            0 / 0           2.34             0      pass    1004
ss      1             down       256    115.26            0 / 0           2.43             0      pass    969
ff      4             up         64     119.90            0 / 0           1.79             0      pass    278
ff      4             down       64     111.79 (ph0)      5 / 0           4.75             0      fail    264
ff      1             up         256    121.17            0 / 0           1.14             0      pass    1108
ff      1             down       256    119.77            0 / 0           1.36             0      pass    1116
======  ============  =========  =====  ================  ==============  ===============  =====  ======  =====

Each run simulated 68.2 ns (four codes a word) or 260.2 ns (one code a word) with 271 FinFETs. The eight runs took
5,233 CPU seconds, 0.014 to 0.016 CPU seconds per FinFET-nanosecond. The launch measured 51.2 to 54.3 ps after the
clk_word fall in every run.

Findings
--------

- The divider never slipped, at either corner, in either direction or at either rate.
- One code a word passes both ways at both corners, with every edge within 2.43 ps of its old or new code. Four
  codes a word upward passes at both corners.
- Four codes a word downward, with the split's words, fails at both corners. The runs step inside each quadrant by
  four codes every word, and the bus goes across each boundary in a word that takes the last binary units off the
  moved line, moves the select and puts the unit cell on (35 to 31, for example).
- At ss the short pulses are on ph4, 106.8 to 107.2 ps about 0.6 ns after the steps 79 to 75, 15 to 11 and 47 to
  43, in the middle of a quadrant. ph4 pulses are 115 to 116 ps at ss even at one code a word, and a four-code
  downward step moves the edges 7.8 ps early. A single four-code step from 47 to 43 and back in the pi bench's step
  deck gave 107.7 ps at ss (111.1 at tt and 113.1 at ff).
- The misplaced edges come in the high half of clk_word in which a crossing word loads. At ss they are ph4 edges of
  codes 35 and 67 on both turns, 4.05 to 4.93 ps early of their code. At ff they are ph0 edges of codes 99 and 35
  on both turns and of code 3 on one, 4.46 to 4.75 ps early, and the edges of code 67 land 3.8 ps early, just
  inside the tolerance.

The design review (R2) asks that steps of up to four codes a word move the outputs without a runt. That cell
passed three of the four runs at each corner. The fourth, four codes a word downward, was run only with the split's
words. Its mid-quadrant pulse at ss would come without the split too, and the design's own crossings fail at ss in
the pi bench, so the target stays pending.

Earlier cell
------------

The runs below were made on the PI as it was before its mixing cells were made resistor-coupled and before its
guard latch was changed (doc/pi_linearity.rst, finding P1 of the design review), with the loop's codes on the bus
unchanged. They were made on 2026-12-21 with
`make pi-turns PI_TURNS_BENCH=build/signoff/rx.sim.pi PI_TURNS_CORNERS=ff_0v735_0c PI_TURNS_JOBS=1` and the same
for ss with two jobs, from the working tree based on commit 3e8dbde.

======  ============  =========  =====  ================  ==============  ===============  =====  ======  =====
Corner  Codes a word  Direction  Steps  Shortest pulse    Misplaced       Worst edge (ps)  Slips  Result  CPU s
                                        (ps)              (ph0 / ph4)
======  ============  =========  =====  ================  ==============  ===============  =====  ======  =====
ss      4             up         64     111.3 (ph0)       7 / 18          5.36             0      fail    256
ss      4             down       64     102.7 (ph4)       23 / 16         7.62             0      fail    245
ss      1             up         256    115.9             0 / 0           3.03             0      pass    991
ss      1             down       256    112.4 (ph4)       0 / 4           4.66             0      fail    992
ff      4             up         64     119.3             0 / 0           1.32             0      pass    279
ff      4             down       64     112.4             0 / 0           3.84             0      pass    296
ff      1             up         256    119.2             0 / 0           0.65             0      pass    1393
ff      1             down       256    118.3             0 / 0           0.94             0      pass    1115
======  ============  =========  =====  ================  ==============  ===============  =====  ======  =====

That cell's AC-coupled, self-biased sharpener answered a phase step with a transient of 5 to 10 ps at ss that
decayed with a time constant near 400 ps, and its short pulses were the cycles that took a step and the fall-back
together.

Command
-------

The runs of the present PI were made with::

    make pi-turns PI_TURNS_BENCH=build/runs/pi

against the bench runs of `signoff sim signoff/rx.toml pi -j 1 --corner ss_0v665_100c,tt_0v70_25c,ff_0v735_0c
--out build/runs/pi`, on the working tree of commit 02c71d3 with the crossing split as uncommitted changes to
pi_encoder and to the sequence generator of measure/pi_bench.py. In the project, `make pi-turns` carries the loop's
codes unchanged in all four runs. It runs the bench at both corners first and then all eight runs, three at a time.
The runs are taken in order, so a short run that ends early waits for the long one before it, and the two corners
took about 23 minutes each on 3 cores.
