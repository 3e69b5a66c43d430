PI code stepping over two turns
===============================

Each PI loads its code through a latch that is open only while clk_word is high and both selected inputs sit at
the same level, and the logic launches the code bus on the falling edge of clk_word. A step of up to four codes a
word should therefore move the phase outputs from the old code's position to the new one without a runt, so that
the divider on ph0 keeps exactly one clk_word cycle per four ph0 cycles. The pi bench checks this in CI with
four-code steps across the three quadrant crossings and the wrap. `make pi-turns` runs the longer case of the
design review (R2): the phase turned one and four codes a word through two full turns each way, across 127 to 0
twice, at the slow and fast corners.

Runs
----

Every run is the step deck of the pi bench (benches/pi_step.sp) at the corner's header and cells:

- the four clk_rx receivers, each loaded by the muxes of the three other PIs (one inverter with their fins);
- one PI with its two phase buffers, ph0 into a sampler clock pin and the divider, ph4 into a sampler clock pin,
  both samplers with static inputs;
- clk_word from that divider into the PI's latch enable, three other PIs' latch inverters and 3 fF of logic;
- the code bus from a stand-in of the logic, state machines that launch each word's code on the clk_word fall
  (50 ps from the fall to the bus crossing vdd/2 at the PI pins) through 1 kohm, with 20 ps 20-80% edges.

Each run holds code 0 for 3 ns after power-up and then steps the code on every clk_word fall: 64 words at four
codes a word or 256 words at one code a word, up or down. KLU at a 3 ps maximum step, one thread a run, three runs
at a time. The hold covers the settling of the PI's output stage bias from power-up, which at ss takes about
2.5 ns. An edge 1.2 ns after power-up sat 11 ps early there, and every edge from 2.5 ns on lay within 1.1 ps of
the table.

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

The runs below were made on the PI as it was before its mixing cells were made resistor-coupled and before its
guard latch was changed (doc/pi_linearity.rst, finding P1 of the design review). A run of the target on the present
cell was started on 2026-12-21 and stopped before it finished, so that CI had the machine. The two-turn results of
the present cell are still to be made. Its four-code steps across each crossing are run in CI by the pi bench.

Two turns are 64 steps at four codes a word and 256 at one code a word. Misplaced edges are given for ph0 and ph4,
and the worst edge is the largest distance of any edge from the nearer of its two static phases.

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

Each run simulated 67.2 ns (four codes a word) or 259.2 ns (one code a word) with 264 FinFETs. The eight runs took
5,568 CPU seconds, 0.014 to 0.020 CPU seconds per FinFET-nanosecond with other jobs on the machine. The launch
measured 51.2 to 54.2 ps after the clk_word fall in every run. clk_word never had a pulse under 484 ps.

Findings
--------

- The divider never slipped. Every clk_word cycle spanned exactly four ph0 cycles at both corners, in both
  directions and at both rates, across the wrap from 127 to 0 four times a run at four codes a word.
- At ff every run passes, with the narrowest pulse at 112.4 ps and every edge within 3.84 ps of its old or new
  code.
- At ss only one code a word upward passes. The narrowest pulse is 102.7 ps (ph4, four codes a word down), and
  the misplaced edges come at the first edges of codes 0, 32, 64 and 96 going up and throughout the turn going
  down. At one code a word down, the four misplaced edges are the first two ph4 edges after each of the two steps
  from 0 to 127, 4.0 to 4.7 ps early of code 127.
- The cause is the PI's output stage, not the code crossing. The AC-coupled, self-biased sharpener answers a
  phase step with a transient. At ss the first edge after a four-code step lands within about 2.7 ps of the new
  code, and the next edges fall back 5 to 10 ps toward the old code before they recover over about 1 ns (a time
  constant near 400 ps), and the short pulses are the cycles that take the step and a fall-back together. At ff the
  same transient stays under 2 ps. The launch moved 20 ps either way changes the first edges by under 1 ps.
- When the code moves every word the output never settles, so the loop's phase steps at up to 4 codes a word
  carry this transient into the sampling phases. The pi bench shows the same at ss with steps across each
  crossing (101.1 ps and 59 misplaced edges), and its rows pi_step_pulse and pi_step_misplaced fail there.

Command
-------

The runs were made on 2026-12-21 with::

    make pi-turns PI_TURNS_BENCH=build/signoff/rx.sim.pi PI_TURNS_CORNERS=ff_0v735_0c PI_TURNS_JOBS=1
    make pi-turns PI_TURNS_BENCH=build/signoff/rx.sim.pi PI_TURNS_CORNERS=ss_0v665_100c PI_TURNS_JOBS=2

against the bench runs of `signoff sim signoff/rx.toml pi -j 1 --corner ss_0v665_100c,ff_0v735_0c,tt_0v70_25c`,
from the working tree based on commit 3e8dbde, with the earlier PI. `make pi-turns` alone runs the bench at both
corners first and then all eight runs, three at a time.
