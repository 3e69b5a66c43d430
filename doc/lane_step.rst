Lane time step
==============

The lane bench simulates 22 ns (176 UI) of the whole transistor slice behind the channel. At a 1 ps maximum step
with ngspice's default SPARSE solver a run took 1,338 CPU seconds at tt, 7.6 CPU seconds a simulated bit, and CI
runs six lanes side by side. The bench now solves with KLU at a 4 ps maximum step, which brings a run at tt to 3.2
to 3.5 CPU seconds a bit on a lightly loaded machine. The circuit, the sources and the 127 compared PRBS7 bits are
unchanged. We chose the step against a 1 ps run of the same deck, and `make lane-step` repeats that comparison.

Comparison
----------

Every candidate is the deck of the last `make lane` with only the solver and the step changed
(`tran Xp 22n 0 Xp uic`, and `.options klu` for KLU). The bench takes them as `-solver` and `-step`, so each run
goes through the whole bench (sources, deck, RTL replay and figures) in its own folder, as one ngspice job with
num_threads=1. Four run at a time. Against the 1 ps SPARSE run the comparison takes:

- the worst shift of the 50% crossings of ph0 to ph7 and clk_word, and separately of d16_0 to d16_15, with each
  reference edge matched to the nearest edge of the run (a missing, extra or reversed edge, or one more than 25 ps
  away, fails the comparison);
- the largest difference of vin (inp - inn) on the union of both time grids;
- the PRBS errors, eye, energy and demux latency that each run prints.

Edges and vin are compared over the span of the reference's eye window and energy window (3.70 to 20.75 ns).

Results
-------

The runs were made on 2026-12-21 at tt_0v70_25c from the working tree based on commit f9494e5, by `make lane-step`
after `make lane`. Shifts and differences are the run less the 1 ps SPARSE run.

==========  =====  =========  ===============  ==============  ========  ===========  ==============  ===============  ===============  ============
Run         CPU s  CPU s/bit  Clock edge (ps)  d16 edge (ps)   vin (mV)  PRBS errors  Eye width (UI)  Eye height (mV)  Energy (pJ/bit)  Latency (ps)
==========  =====  =========  ===============  ==============  ========  ===========  ==============  ===============  ===============  ============
sparse_1ps  1477   8.39       +0.00 (ph0)      +0.00 (d16_0)   +0.00     0 of 127     0.9665          309.12           0.1709           954.1
klu_1ps     1374   7.81       -0.00 (ph1)      +0.00 (d16_6)   -0.00     0 of 127     0.9665          309.12           0.1709           954.1
klu_2ps     887    5.04       +0.25 (ph5)      +0.24 (d16_0)   +1.15     0 of 127     0.9660          308.55           0.1709           954.1
klu_3ps     736    4.18       +0.56 (ph5)      +0.59 (d16_0)   -2.52     0 of 127     0.9660          308.00           0.1710           954.0
klu_4ps     557    3.16       +1.03 (ph5)      +0.92 (d16_12)  -4.21     0 of 127     0.9660          307.68           0.1711           954.1
klu_5ps     539    3.06       +1.45 (ph6)      +1.30 (d16_11)  +5.91     0 of 127     0.9662          307.51           0.1712           953.9
==========  =====  =========  ===============  ==============  ========  ===========  ==============  ===============  ===============  ============

The runs shared the 8 cores with other jobs (load average 5 to 6.5), and CPU seconds move by about 10% with the
load. The time points and Newton iterations that ngspice reports for the same runs do not:

==========  ===========  ==========
Run         Time points  Iterations
==========  ===========  ==========
sparse_1ps  25,670       84,381
klu_1ps     25,670       84,375
klu_2ps     14,716       54,554
klu_3ps     11,313       42,680
klu_4ps     9,149        36,075
klu_5ps     8,412        33,558
==========  ===========  ==========

Choice
------

We chose KLU at 4 ps.

- KLU alone gives the same waveforms and figures as SPARSE and saves 7% of the CPU time.
- At 4 ps every clock edge moves later, by at most 1.03 ps (0.008 UI), and the d16 edges by at most 0.92 ps.
- vin differs by up to 4.2 mV, on a transition where it slews fastest. At the eye centre the effect is smaller:
  the height drops by 1.4 mV (0.5%) and the width by 0.0005 UI. The PRBS errors, the energy (within 0.1%) and the
  demux latency are unchanged.
- 3 ps costs 4.2 CPU s a bit under this load, which leaves no margin below 4 in CI.
- 5 ps saves only 7% of the iterations against 4 ps, while its edge and vin errors grow by 40%. At these steps the
  source corners (about 1,250 in 22 ns, from the PWL data and the clock pulses) cut the step often, because ngspice
  restarts at a tenth of the step after each one. The 4 ps run takes 9,149 points where a plain 4 ps step would
  take 5,500.

A change to the slice or the sources should be checked again with `make lane-step`. The step stands while the
edges stay within 1.5 ps and the eye height within 2 mV of the 1 ps run, with the same PRBS errors.

Other options
-------------

Over 6 ns of the same deck at KLU and 3 ps (runs by hand on 2026-12-20, same working tree), reltol=2e-3 saved 2% of
the iterations, trtol=10 under 1%, and method=gear added 1%. None of them is used. The bench already saves only
the vectors it writes.

Behavioural sources (`B... V = pwl(time, ...)`) with the same corners set no breakpoints. We ran them over the
same 6 ns by hand on 2026-12-21 and compared 2.0 to 5.8 ns with the start of the 1 ps run. At 4 ps they cut the
iterations from 9,943 to 7,000, but the edges moved by up to 1.54 ps and vin by 5.2 mV, against 1.03 ps and 4.1 mV
with the present sources. At 3 ps they took 8,507 iterations, with edges within 0.95 ps and vin within 3.1 mV. We
kept the sources as they are, since this changes how the stimulus reaches the simulator and not only its step.

Lane at the chosen settings
---------------------------

`signoff sim signoff/rx.toml lane` ran at the chosen settings on 2026-12-21 from the same working tree, with
`--corner tt_0v70_25c,ss_0v665_100c,ff_0v735_0c -j 4`, so four of the six runs shared the machine at a time, next
to other jobs:

=============================  =========  ===========  ==============  ===============  ===============  ============
Corner                         CPU s/bit  PRBS errors  Eye width (UI)  Eye height (mV)  Energy (pJ/bit)  Latency (ps)
=============================  =========  ===========  ==============  ===============  ===============  ============
tt_0v70_25c                    4.55       0 of 127     0.9660          307.68           0.1711           954.1
tt_0v70_25c, wire_scale=2      4.33       0 of 127     0.9660          307.44           0.1784           961.1
ss_0v665_100c                  4.14       0 of 127     0.9654          336.25           0.1281           981.6
ss_0v665_100c, wire_scale=2    3.77       0 of 127     0.9654          336.09           0.1325           998.8
ff_0v735_0c                    4.76       0 of 127     0.9663          272.46           0.2000           933.7
ff_0v735_0c, wire_scale=2      4.10       0 of 127     0.9664          272.51           0.2066           942.5
=============================  =========  ===========  ==============  ===============  ===============  ============

The CPU time of a run depends on how busy the machine is, far more than the 10% we expected. The tt run above
took the same 36,075 iterations as the klu_4ps run of the comparison, yet 800 CPU seconds against 557. On the same
day the tt deck printed 3.20 CPU s a bit in a `make lane` with two lane runs and a few other jobs (3.09 with
doubled wire loads), and 3.45 run alone on an otherwise nearly idle machine by
`python3 -m measure.lane_step --reference klu:4 --runs klu:4` with the options of `make lane-step`.
