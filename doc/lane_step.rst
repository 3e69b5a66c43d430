Lane time step
==============

The lane bench simulates 22 ns (176 UI) of the whole transistor slice behind the channel. At a 1 ps maximum step
with ngspice's default SPARSE solver a run took 1,338 CPU seconds at tt, 7.6 CPU seconds a simulated bit, and CI
runs six lanes side by side. The bench now solves with KLU at a 3 ps maximum step and writes its stimulus as
behavioural sources, which brings a run at tt to about 3.0 CPU seconds a bit with up to four lane runs on the
machine and 3.5 with eight. The circuit, the stimulus waveforms and the 127 compared PRBS7 bits are unchanged. We
chose the step and the sources against a 1 ps run of the same deck, and `make lane-step` repeats that comparison.

Sources
-------

The stimulus is the three transmitters (two PWL legs each, behind 50 ohm and the 150 fF pads) and the four
quadrature clocks (behind 100 ohm). It can be written in two forms with the same corners:

- pwl: PWL legs and PULSE clocks. ngspice sets a time breakpoint at every corner and restarts at a tenth of the
  step after it. With about 1,250 corners in 22 ns, a 4 ps run takes 9,149 time points where a plain 4 ps step
  would take 5,500.
- behavioural: every leg and clock is a B source on `pwl(time, ...)`, which sets no breakpoints, so the step runs
  over the corners. The clock corners are taken from the PULSE timing as it is written (to 6 digits).

`pwl()` in a B source extrapolates its first and last segments, where a PWL source holds its end levels. ck90 and
ck270 begin with a ramp at 62.5 ps and would sit 1.3 V off before it, so each B source gets a flat 1 ns segment
at any end that is not already flat.

The bench takes the form as `-sources pwl|behavioural` (behavioural by default). With B sources it first writes
both forms and runs them alone in ngspice at the lane's step, and fails unless they share every corner (2,508
over the 10 source nodes) and every source node follows its corners to within 1 uV at every time point. The
lane's log prints the result of this check. Run alone over 22 ns at 4 ps, the B sources take 5,511 time points
and the PWL form 9,081.

Comparison
----------

Every candidate is the deck of the last `make lane` with only the solver, the step and the sources changed
(`tran Xp 22n 0 Xp uic`, and `.options klu` for KLU). The bench takes them as `-solver`, `-step` and `-sources`,
so each run goes through the whole bench (sources, deck, RTL replay and figures) in its own folder, as one
ngspice job with num_threads=1. Four run at a time. Against the 1 ps SPARSE run with PWL sources the comparison
takes:

- the worst shift of the 50% crossings of ph0 to ph7 and clk_word, and separately of d16_0 to d16_15, with each
  reference edge matched to the nearest edge of the run (a missing, extra or reversed edge, or one more than 25 ps
  away, fails the comparison);
- the largest difference of vin (inp - inn) on the union of both time grids;
- the PRBS errors, eye, energy and demux latency that each run prints;
- the time points and Newton iterations from the ngspice log, which do not move with the load on the machine as
  the CPU seconds do.

Edges and vin are compared over the span of the reference's eye window and energy window (3.70 to 20.75 ns).

A step stands while its clock and d16 edges stay within 1.5 ps and its eye height within 2 mV of the 1 ps run,
with the same PRBS errors. We take the cheapest setting that meets this, and a change to the slice or the
sources should be checked again with `make lane-step`.

Results
-------

The runs were made on 2026-12-21 at tt_0v70_25c from the working tree based on commit 0123cf6, with
`python3 -m measure.lane_step` and the runs of `make lane-step` plus `--reuse-reference`, three at a time next to
other jobs (load average 2.0 before, 4.1 after). The 1 ps SPARSE run is the one of the earlier comparison (same
day, working tree based on commit f9494e5). It was kept because its header, cells and .spiceinit are those of the
new runs byte for byte, and its deck and sources equal those of klu_4ps apart from the solver and step lines.
Shifts and differences are the run less the 1 ps SPARSE run.

===================  =====  =========  ================  ==============  ========  ===========  ==============  ===============  ===============  ============
Run                  CPU s  CPU s/bit  Clock edge (ps)   d16 edge (ps)   vin (mV)  PRBS errors  Eye width (UI)  Eye height (mV)  Energy (pJ/bit)  Latency (ps)
===================  =====  =========  ================  ==============  ========  ===========  ==============  ===============  ===============  ============
sparse_1ps           1477   8.39       +0.00 (ph0)       +0.00 (d16_0)   +0.00     0 of 127     0.9665          309.12           0.1709           954.1
klu_4ps              629    3.57       +1.03 (ph5)       +0.92 (d16_12)  -4.21     0 of 127     0.9660          307.68           0.1711           954.1
klu_3ps_behavioural  532    3.02       +0.92 (clk_word)  +0.95 (d16_0)   -3.50     0 of 127     0.9661          307.65           0.1710           953.9
klu_4ps_behavioural  436    2.48       +1.54 (ph4)       +1.55 (d16_13)  -5.78     0 of 127     0.9669          307.30           0.1711           954.0
===================  =====  =========  ================  ==============  ========  ===========  ==============  ===============  ===============  ============

===================  ===========  ==========
Run                  Time points  Iterations
===================  ===========  ==========
sparse_1ps           25,670       84,381
klu_4ps              9,149        36,075
klu_3ps_behavioural  7,384        30,867
klu_4ps_behavioural  5,589        24,935
===================  ===========  ==========

klu_4ps is the previous setting (PWL sources, KLU, 4 ps). Its shifts, figures and counts are those of the
earlier comparison to the last digit, and only its CPU time differs (557 s there).

Choice
------

We chose KLU at 3 ps with behavioural sources.

- At 4 ps the behavioural sources move a clock edge by 1.54 ps (ph4) and a d16 edge by 1.55 ps, just outside the
  1.5 ps rule, although they save another 19% of the iterations.
- At 3 ps every clock edge moves by at most 0.92 ps and every d16 edge by 0.95 ps, about as much as with PWL
  sources at 4 ps. vin differs by up to 3.5 mV, the eye height drops by 1.5 mV (0.5%) and the width by 0.0004
  UI, and the PRBS errors, the energy (within 0.1%) and the demux latency (within 0.2 ps) are unchanged.
- Against the previous setting it takes 14% fewer iterations (30,867 against 36,075) and 15% less CPU time in
  the same batch.

Earlier comparison with PWL sources
-----------------------------------

The previous choice (KLU at 4 ps, PWL sources) came from a comparison made on 2026-12-21 from the working tree
based on commit f9494e5, by `make lane-step` as it then was, at load average 5 to 6.5:

==========  =====  =========  ===============  ==============  ========  ===============  ===========  ==========
Run         CPU s  CPU s/bit  Clock edge (ps)  d16 edge (ps)   vin (mV)  Eye height (mV)  Time points  Iterations
==========  =====  =========  ===============  ==============  ========  ===============  ===========  ==========
sparse_1ps  1477   8.39       +0.00 (ph0)      +0.00 (d16_0)   +0.00     309.12           25,670       84,381
klu_1ps     1374   7.81       -0.00 (ph1)      +0.00 (d16_6)   -0.00     309.12           25,670       84,375
klu_2ps     887    5.04       +0.25 (ph5)      +0.24 (d16_0)   +1.15     308.55           14,716       54,554
klu_3ps     736    4.18       +0.56 (ph5)      +0.59 (d16_0)   -2.52     308.00           11,313       42,680
klu_4ps     557    3.16       +1.03 (ph5)      +0.92 (d16_12)  -4.21     307.68           9,149        36,075
klu_5ps     539    3.06       +1.45 (ph6)      +1.30 (d16_11)  +5.91     307.51           8,412        33,558
==========  =====  =========  ===============  ==============  ========  ===============  ===========  ==========

Every run had 0 of 127 PRBS errors. KLU gives the same waveforms as SPARSE and saves 7% of the CPU time. With
PWL sources, 5 ps saved only 7% of the iterations against 4 ps while its edge and vin errors grew by 40%, because
the source corners cut the step. Over 6 ns of the same deck at KLU and 3 ps (runs outside sign-off on 2026-12-20),
reltol=2e-3 saved 2% of the iterations, trtol=10 under 1%, and method=gear added 1%. None of them is used. The
bench already saves only the vectors it writes.

CPU time and load
-----------------

With PWL sources at 4 ps, `signoff sim signoff/rx.toml lane` at three corners with `-j 4` printed 3.8 to 4.8 CPU
seconds a bit next to other jobs (4.55 at tt), against 3.2 to 3.5 in other runs of the same deck. The chosen
setting was run at tt with 1, 4 and 8 copies at once on the 8 cores, by
`python3 -m measure.lane_step --reference klu:3:behavioural --runs klu:3:behavioural --copies N --jobs N` with
the other options of `make lane-step`, on 2026-12-21 from the working tree based on commit ae0df58. Other jobs
shared the machine, so the table gives the 1-minute load average before each batch, the highest during it
(sampled every 30 s) and at its end:

=================  ============  =====================  ====================  ================
Lane runs at once  CPU s/bit     Load average before    Highest during        At the end
=================  ============  =====================  ====================  ================
1                  3.04          2.28                   4.10                  2.14
4                  2.94 to 2.99  0.86                   7.42                  6.21
8                  3.40 to 3.52  0.64                   9.78                  7.82
=================  ============  =====================  ====================  ================

Every copy took the same 7,384 time points and 30,867 iterations and gave the same waveforms and figures. Up to
four lane runs cost nothing measurable beyond the spread of about 3% that other jobs cause. With eight lane runs
and other jobs on the 8 cores (load 8 to 10) a run costs 15% more. `make lane` at the chosen setting, with its two
tt runs (wire_scale 1 and 2) side by side at a load average of 2.5 to 6.8, printed 3.06 and 3.03.
