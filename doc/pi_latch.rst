PI code latch and word clock guard
==================================

Each interpolator holds its code in seven latches (sel1, sel0 and the five weight bits). They load only while
clk_word is high and the blend window is open, that is while both selected clocks sit at the same level, so a
weight cell that changes side adds no charge to the mixing node. The enable is a NOR of wordn, holdn and winn.
holdn comes from the guard, a latch that takes clk_word while the window is shut and holds it while the window is
open, so a clk_word rise inside a window waits for the next one and the enable is a whole window or nothing. The
slice's clk_word is high for 500 ps, which spans four windows of every PI.

The four PIs share one clk_word and sit 16 codes (31.25 ps) apart. As the code moves through a quadrant the
clk_word rise passes every edge of every PI's windows, so the guard must hold at both edges.

The code-latch bench
--------------------

benches/pi_latch.sp runs the four PIs on codes 16 + 16k and 15 + 16k, k = 0..3, as in the slice. 16/15 and
48/47 flip every weight bit, 32/31 flips sel0 and 64/63 sel1. Each PI has its own clk_word, and each word
loads the other code. A short calibration run first times the targeted window edges at the corner, and the sweep
run then places each clk_word rise a lead ahead of one of them:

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
do. A word is 625 ps, high for 350 ps, so the odd words meet the other window of each quadrant. Both lead ranges
scale with the window's own delay (the ck0 source rise to the quadrant 1 opening, 55 ps at tt, 69 ps at ss and
46 ps at ff), because the guard and the latches slow down with it. Ahead of an opening edge the lead runs from
0.7 to 0.48 times that delay, across the point where the guard closes on a rising clk_word. Ahead of a closing
edge it runs from 1.0 to 0.16 times the delay, where an enable made of clk_word and the window alone is a runt.
Each PI gets nine even and eight odd words, and the sweep starts at 2.8 ns, once the output stage's bias has
settled.

measure/pi_latch.py reads the outputs after their phase buffers. An edge is misplaced if it lies more than two
codes from both the code before its word (the last edge ahead of the rise) and the code after it (the last edge
ahead of the next rise). A gap of more than one and a half periods is a swallowed edge, and a word after which
the latches do not hold the loaded code at the rails counts too. Local references keep the output stage's own
settling after a step, which the pi bench measures, out of this count.

The bench costs about 300 CPU s a corner, against 90 s for the one it replaced, which loaded one code step with
clk_word rising inside an open window.

Partial enable at the window opening
------------------------------------

A clk_word rise about 30 ps ahead of a window opening reaches the guard as it closes. The guard's node is then
caught mid-swing. With a one-fin rvt keeper and the node itself on the enable, the enable stood partly open. An
exploratory sweep at tt in 1 ps steps (four PIs on one clk_word, design of 45e6edd, deck not kept) found the
enable of the PI at 47/48 at 0.48 V and 0.33 V for the whole window with the rise 31 ps ahead of the opening and
a runt of 0.08 V at 30 ps, and the load to 48 misplaced two edges. A single-PI deck in 0.25 ps steps put the band
of partial enables between 27.5 and 28.6 ps ahead of the opening, with peaks of 0.08 to 0.24 V.

The guard node (hlat) now has a two-fin lvt inverter and a two-fin lvt keeper, and the enable takes holdn
through a further two-fin inverter. In the same single-PI deck the guard either skips the window or starts the
enable late: at 30.9 ps the enable opened 25 ps into the window and stayed open for the rest of it (0.63 V), and
at 30.89 ps it stayed shut. The change adds ten fins a PI, one fin of gate on win and on winn, and nothing on
clk_word. From that gate load we estimate under 2 uW for the four PIs at tt, against 702 uW for the
interpolators.

The faster loop does not close the finding at ss. There the code-latch bench still finds two misplaced outb
edges of PI 0 (5 to 6 ps late) after loads whose enable started a few ps late and peaked at 0.57 to 0.60 V
against 0.64 V.

A master-slave guard was tried first, with the master open in the window and the slave in the shut interval.
Its master has the whole shut interval to settle, and it passed the code-latch bench at tt, ss and ff. It
passes a rise in a shut interval only to the second window after it, though. The pi bench's table run, whose
4 GHz word clock is high for 170 ps, then loaded no code at all, and the model bench's word clock is high for only
140 ps. It can go in once both give clk_word a high phase of at least 300 ps and a low phase of at least 200 ps.

Results
-------

RESULTS_TABLE
