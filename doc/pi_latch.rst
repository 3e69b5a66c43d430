PI code latch and word clock guard
==================================

Each interpolator holds its code in seven latches (sel1, sel0 and the five weight bits). They load only while
clk_word is high and the blend window is open, that is while both selected clocks sit at the same level, so a
weight cell that changes side adds no charge to the mixing node. The enable is a NOR of holdn and winn. The
guard is a latch that takes clk_word while the window is shut and holds it while the window is open, so a
clk_word rise inside a window waits for the next one and the enable is a whole window or nothing. holdn is a NAND
of the guard's output and clk_word, so the clk_word fall cuts the enable through one gate, and wordn pulls the
enable down beside it. The slice's clk_word is high for 500 ps, which spans four windows of every PI.

The four PIs share one clk_word and sit 16 codes (31.25 ps) apart. As the code moves through a quadrant the
clk_word rise passes every edge of every PI's windows, so the guard must hold at both edges.

The code-latch bench
--------------------

benches/pi_latch.sp runs the four PIs on codes 16 + 16k and 15 + 16k, k = 0..3, as in the slice. 16/15 and
48/47 flip every weight bit, 32/31 flips sel0 and 64/63 sel1. Each PI has its own clk_word, and each word
loads the other code. A short calibration run first times the targeted window edges at the corner, and the sweep
run then places each clk_word rise some time ahead of one of them:

.. list-table::
   :header-rows: 1

   * - PI
     - Even words (to 15 + 16k)
     - Odd words (to 16 + 16k)
   * - 0
     - quadrant 0 closing
     - quadrant 0 opening
   * - 1
     - quadrant 1 closing
     - quadrant 0 opening
   * - 2
     - quadrant 1 opening
     - quadrant 1 closing
   * - 3
     - quadrant 2 opening
     - quadrant 1 closing

Across PIs 0 and 2 the weight bits load at both edges in both directions, and across PIs 1 and 3 the selects
do. A word is 625 ps, high for 350 ps, so the odd words meet the other window of each quadrant. Both ranges of advance
scale with the window's own delay (the ck0 source rise to the quadrant 1 opening, 55 ps at tt, 69 ps at ss and
46 ps at ff), because the guard and the latches slow down with it. Ahead of an opening edge the advance runs from
0.7 to 0.48 times that delay, across the point where the guard closes on a rising clk_word. Ahead of a closing
edge it runs from 1.0 to 0.16 times the delay, where an enable made of clk_word and the window alone is a runt.
Each PI gets nine even and eight odd words, and the sweep starts at 2.8 ns, once the output stage's bias has
settled.

measure/pi_latch.py reads the outputs after their phase buffers. An edge is misplaced if it lies more than two
codes from both the code before its word (the last edge ahead of the rise) and the code after it (the last edge
ahead of the next rise). A gap of more than one and a half periods is a swallowed edge, and a word after which
the latches do not hold the loaded code at the rails counts too. Local references keep the output stage's own
settling after a step, which the pi bench measures, out of this count.

The bench costs 250 to 300 CPU s a corner, against 90 s for the one it replaced, which loaded one code step with
clk_word rising inside an open window.

Partial enable at the window opening
------------------------------------

A clk_word rise about 30 ps ahead of a window opening reaches the guard as it closes. The guard's node is then
caught mid-swing, and with its one-fin rvt keeper and the node itself on the enable, the enable stands partly
open. An exploratory sweep at tt in 1 ps steps (four PIs on one clk_word, design of 45e6edd, deck not kept) found
the enable of the PI at 47/48 at 0.48 V and 0.33 V for the whole window with the rise 31 ps ahead of the opening
and a runt of 0.08 V at 30 ps, and the load to 48 misplaced two edges. A single-PI deck in 0.25 ps steps put the
band of partial enables between 27.5 and 28.6 ps ahead of the opening, with peaks of 0.08 to 0.24 V. At ss the
code-latch bench finds two misplaced edges after loads at an opening edge (PI 0 loading 16 and PI 2 loading 47),
and at tt its grid meets the band only as a 0.14 V runt that flips nothing. The guard is still the one of 45e6edd,
and the finding stays open.

Two mends were tried.

- Master-slave guard (b67d09b): the master is open in the window and the slave in the shut interval, so the
  master has the whole shut interval to settle before the enable uses it. It passed the code-latch bench at tt, ss
  and ff. It passes a rise in a shut interval only to the second window after it, though, and the pi bench's table
  run, whose 4 GHz word clock is high for 170 ps, then loaded no code at all (`signoff sim signoff/rx.toml pi
  --corner ss_0v665_100c`). The model bench's word clock is high for only 140 ps. The slice's 500 ps would serve.
- Faster single latch (487510e): a two-fin lvt inverter and keeper on the guard node and holdn buffered from it
  by a further two-fin inverter, ten fins more a PI and nothing on clk_word. In the single-PI deck at tt the guard
  then either skipped the window or started the enable late (25 ps into the window at 30.9 ps, shut at 30.89 ps),
  a band below 10 fs against 1.1 ps. The code-latch bench at ss still found three misplaced edges after loads at
  an opening edge, whose enables started a few ps late and peaked at 0.57 to 0.60 V against 0.64 V. It was not
  kept. Through the pi bench at ss its table and step figures came within one edge and 0.2 ps of the CI run of
  655ac8f.

The master-slave guard is the fix to take, together with a word clock in the pi and model benches that is high
for at least 300 ps and low for at least 200 ps, so that every rise reaches a load and the guard sees clk_word low
through a whole window before the next rise.

Results
-------

Every run is `signoff sim signoff/rx.toml pi_latch --corner CORNER -j 1` with the bench of 9e671e7 unless
marked, on 2026-12-21. Figures are misplaced edges (with the word trains that made them) and the shortest pulse.
CPU is user and system time of the whole run.

.. list-table::
   :header-rows: 1

   * - Design
     - tt_0v70_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Guard of 45e6edd (the design)
     - 0, 119.74 ps (one enable of 0.14 V for 27 ps), 253 CPU s
     - 2 (PI 0 odd: 1, PI 2 even: 1), 114.34 ps, 263 CPU s
     - 0, 121.65 ps, 273 CPU s
   * - Unguarded enable (the fault)
     - 2 (PI 2 odd), 98.83 ps, 299 CPU s
     - 2 (PI 2 odd), 65.74 ps, 258 CPU s (on the guard of 487510e)
     - not run
   * - Faster single latch of 487510e
     - 0, 119.67 ps, 298 CPU s
     - 3 (PI 0 odd: 2, PI 2 even: 1), 115.28 ps, 296 CPU s
     - 0, 121.65 ps, 276 CPU s
   * - Master-slave guard of b67d09b, bench of 82297c9 (opening advances 36.5 to 24.5 ps, closing 38 to 10 ps)
     - 0, 119.73 ps, 314 CPU s
     - 0, 115.32 ps, 308 CPU s
     - 0, 121.65 ps, 289 CPU s

Every misplaced edge of either single latch at ss follows a load at an opening edge. The unguarded enable
misplaces edges after loads at a closing edge, and its shortest pulse gives it away at every corner where it was
run. The run on the fault with the guard of 487510e differs from the design only in gate load on win and winn, since
the fault takes the guard off the enable.

The pi bench at ss with the guard of 487510e (`signoff sim signoff/rx.toml pi --corner ss_0v665_100c`, 254 CPU s)
gave INL 0.0138 UI, smallest step 0.37 LSB, 128 codes, spacing error 0.0382 UI, and through the crossing steps a
shortest pulse of 100.73 ps with 16 misplaced edges and no divider slip, against 0.0138, 0.372, 128, 0.0385,
100.9, 15 and 0 in the CI run of 655ac8f.

One window a period
-------------------

A cell that loads only while both selected clocks are low was built and not taken (doc/pi_linearity.rst, Loading
in one window a period). Its enable is a NOR of holdn and winn with 6-fin PMOS. The guard node is resolved by a
2-fin inverter and a 2-fin keeper that is clocked on only while the window is open, and holdn is a NAND of the
guard's output and clk_word. The enable therefore sees the resolved guard, never its node, and the clk_word fall
reaches it through one gate.

For that cell the bench kept its trains and its ranges of advance, and targeted the new windows' edges: the q0
opening at the ck90 fall, the q1 closing at the ck90 rise and the q2 opening at the ck90 rise. The window's own
delay (ck0 source rise to the q1 opening) was 48.5 ps at tt, 65.9 ps at ss and 38.6 ps at ff.

Each run is `signoff sim signoff/rx.toml pi_latch --corner CORNER -j 1`, with user and system CPU time:

.. list-table::
   :header-rows: 1

   * - Design
     - tt_0v70_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Two-high enable, set device on the guard node (1263a1a)
     - 1 (PI 0 odd), 80.56 ps, 138 CPU s
     - 1 (PI 3 odd), 116.40 ps, 143 CPU s
     - not run
   * - Guard of this section (4909e25)
     - 0, 120.97 ps, 141 CPU s
     - 2 (PI 3 odd), 116.16 ps, 138 CPU s
     - 0, 122.41 ps, 161 CPU s
   * - Unguarded enable (the fault) on 4909e25
     - 1 (PI 2 odd), 119.26 ps, 163 CPU s
     - not run
     - not run

On 1263a1a a clk_word rise about 25 ps ahead of PI 0's q0 opening at tt caught the guard node, which held the
enable at 0.41 V for 50 ps. The 16-unit latch flipped and the 8- to 1-unit latches swung to 0.41 V and fell
back, so the PI held code 31 for a period on its way from 15 to 16. With the guard of this section no enable
in the sweep at tt peaks between 0.05 and 0.6 V after power-up. The misplaced edges of PI 3 at ss come from the
crossing 64 to 63, in which the unit cell rides the moved odd line (doc/pi_linearity.rst, What the single window
leaves). Its first edge lies 5.9 ps late of code 63, and the edges of the next word, which loads 64, are judged
against it. The fault, rewritten for that cell's stack, misplaced an edge at tt after a load at PI 2's q1
closing.

Faster enable on both windows
-----------------------------

The design now takes that enable and guard with both windows of 8eedfb7 (commit cbf4dbb, doc/pi_linearity.rst,
Two windows with the faster enable), and the bench is the one of 9e671e7 again. The fault is rewritten for the
new stack: Nld_pb and Nld_nb take wordn in place of holdn, so the enable is clk_word and the window alone.

.. list-table::
   :header-rows: 1

   * - Design
     - tt_0v70_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Faster enable on both windows (cbf4dbb)
     - 0, 120.16 ps, 158 CPU s
     - 0, 114.54 ps, 150 CPU s
     - 0, 121.68 ps, 159 CPU s
   * - Unguarded enable (the fault) on cbf4dbb
     - 1 (PI 2 odd), 117.93 ps, 151 CPU s
     - 3 (PI 0 even: 1, PI 2 odd: 2), 110.92 ps, 146 CPU s
     - 0, 121.68 ps, 157 CPU s

At ss the enable reaches 0.68 V in every full window, and the latches of 16 and 8 units cross mid-rail 11 to 19
ps after its rise. Among the first ten loads of each PI at ss there are also enables of 0.10 to 0.42 V lasting 3
to 23 ps, on PI 1 where the select move shuts its own window and on PIs 0 and 2 after rises near a window edge.
None of them flips a latch, and the bench finds no misplaced edge or wrong load. The fault misplaces edges at tt
and ss and none at ff, and the row is judged at all three corners, so the fault still fails it.

