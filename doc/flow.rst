Flow of the logic
=================

rx_logic goes from RTL to a routed layout through the stock OpenROAD-flow-scripts flow of the asap7 platform,
driven by the sign-off command bench ``flow`` (flow/flow.tcl). The bench runs the flow to detailed routing, times
the routed logic at the platform's slow and fast Liberty with one corner loaded at a time, takes its power at the
typical Liberty on switching activity from the reset test, and draws the routed layout. Every run synthesises,
places and routes afresh, and nothing is kept between runs. Its work and results lie under the run folder that
sign-off gives it (build/flow when it is run outside sign-off), never in the flow's own tree.

Set-up
------

The flow reads flow/config.mk and the SDC flow/rx_logic.sdc, which is in ps and fF as the platform asks.

- Yosys reads the SystemVerilog through read_slang (``SYNTH_HDL_FRONTEND = slang``). The loop filter's slip
  table and the estimator's reciprocal table are constants that Yosys first reports as memories, so the memory
  limit is raised to 8,192 bits.
- Before the flow maps the design, flow/clock_gate.tcl has Yosys put an integrated clock gate (ICGx1) in front
  of every group of four or more flops that share an enable, in place of their hold multiplexers. 21 gates
  cover 312 of the 505 flops, so calibration once it is done, the estimator outside acquisition and the
  registers between writes take no clock. The RTL is unchanged.
- ABC maps for area (``ABC_AREA = 1``), which leaves out the buffer trees of its delay script, and the unused
  set pins of the asynchronous flops share one tie net (``SKIP_REPAIR_TIE_FANOUT = 1``) in place of 440 tie
  cells.
- Synthesis maps at the slow Liberty (``CORNER = WC``), and every repair step sees the slow and the fast Liberty
  (``CORNERS = slow fast``).
- The cells are SLVT, and the adders are left to ABC (``ADDER_MAP_FILE`` empty). Before any repair at the slow
  corner the worst path arrived at 2.07 ns in RVT and 1.26 ns in SLVT with the platform's full-adder map, both
  from the samples register through ospd and the loop filter to phase_acc. Without the map it arrived at 1.48 ns
  in RVT and 1.00 ns in SLVT, both at the bit selector's registers.
- The floorplan is square at 30% core utilisation with a placement density of 0.40 and a 2 um margin. Two empty
  sites are kept on either side of every cell in placement (``CELL_PAD_IN_SITES_*_PLACEMENT = 2``), and the
  placer is neither timing nor routability driven.
- The power grid (flow/pdn.tcl) ties the M1 rails to the M5 stripes, 5.4 um apart, with via stacks at their
  crossings. The platform's grid doubles every rail on M2 and joins the two with a via array along the row. No
  IR drop analysis was run on either grid.
- The clock tree is built from BUFx4, BUFx6f and BUFx8 with a BUFx8 root and no dummy loads (``CTS_ARGS``).
- Timing repair after the clock tree runs in flow/post_cts.tcl, once the tree is built and the SDC has switched
  to propagated clocks (``SKIP_CTS_REPAIR_TIMING = 1``), with 50 ps of setup margin and 20 ps of hold margin.
  The repair sees placement parasitics, and the routed wires take about 30 ps more at ss on the longest paths,
  so a 20 ps setup margin was not enough (see Failures met). Nothing is repaired after global routing
  (``SKIP_INCREMENTAL_REPAIR = 1``), so detailed routing takes its pin access from global routing's
  (``-no_pin_access``).
- Global routing (flow/fastroute.tcl) counts 70% of the M2 tracks as taken and 25% of those above, where the
  platform takes 25% of every layer. M2 carries the end-of-line rules of the cell pins, which made most of the
  first routing pass's violations, and with less global routing on it that pass leaves 652 to 723 violations
  in place of 938.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - clk_word
     - 1,000 ps, 25 ps setup uncertainty
     - A four-code PI step moves one clk_word edge by up to 7.8 ps, and the rest is left for jitter.
   * - d16
     - input delay 205 to 260 ps after both edges
     - The transistor lane, see below. The early half is taken on the fall and the late half on the rise.
   * - pi_sel_wt
     - output delay -545 ps (min) and 80 ps (max) against the rising edge
     - The code is launched on the fall and must stay inside the low half of clk_word. The settling end is 30 ps
       over the 50 ps budget for the head start of the PIs' clk_word over the logic's. That covers the estimated
       wire loads; with every wire load doubled at ss the head start exceeds 30 ps, a case not covered (below).
   * - reg_addr, reg_wdata, reg_write
     - input delay 0 to 300 ps
     - The register master is in the clk_word domain.
   * - reg_rdata
     - output delay 0 to 200 ps
     - Read data is combinational from reg_addr, so the port gets the rest of the word.
   * - data, count, trim, state, cal_fail, acq_timeout
     - output delay 0 to 500 ps
     - Taken on the next rising edge. offset_cal leaves trim 4 words to settle.
   * - rst_n, wake
     - false path
     - rst_n is released through reset_sync and wake is taken through two flops.

The PI code latches are open only in the high half of clk_word, so the bus must not move while they are open. We give
both ends of the window against the rising edge that opens the latches. The minimum output delay of -545 ps asks that
the code moves no earlier than 45 ps after the fall, by which time every load enable has closed (27 ps at ss). The
maximum of 80 ps asks that it settles 80 ps before the next rise. clk_div drives the PIs' clk_word through one stage
and the logic's through three, so the PIs' edge comes first, and the 30 ps taken off for that head start leaves 50 ps
for the route to the four PIs and their latch set-up. That covers the head start at the estimated wire loads at every
corner. With every wire load doubled at ss the head start exceeds 30 ps, so that case is not covered: there the route
and set-up get about 14 ps less than 50 ps. With propagated clocks the launch includes the logic's own clock tree.

The head starts below come from design runs of the lane on transistors at commit 2eed7ed, run as
``signoff sim signoff/rx.toml lane --corner C --at wire_scale=1,2 -j 2`` with the PIs' clk_word
(``v(xslice.clk_word_pi)``) saved beside the lane's vectors, 22 ns with the lane's 3 ps step. Every edge of the logic's
clk_word port after the 1.5 ns settling time was timed at vdd/2 against the PIs' edge of the same direction before it,
20 or 21 edges of each direction a run, by a script that is not kept in the project.

.. list-table::
   :header-rows: 1

   * - Corner
     - wire_scale
     - Head start of the rising edge
     - Head start of the falling edge
   * - tt_0v70_25c
     - 1
     - 18.1 to 18.2 ps
     - 17.5 to 17.6 ps
   * - tt_0v70_25c
     - 2
     - 26.5 to 26.8 ps
     - 24.7 to 24.9 ps
   * - ss_0v665_100c
     - 1
     - 28.1 to 28.3 ps
     - 25.9 to 26.1 ps
   * - ss_0v665_100c
     - 2
     - 43.0 to 43.6 ps
     - 37.7 to 38.3 ps
   * - ff_0v735_0c
     - 1
     - 12.4 to 12.5 ps
     - 12.3 to 12.5 ps
   * - ff_0v735_0c
     - 2
     - 17.2 to 17.4 ps
     - 16.7 to 16.9 ps

The d16 delays come from the lane on transistors at commit 2c5cd60, run as
``signoff sim signoff/rx.toml lane --corner C --at wire_scale=1,2 -j 2`` at tt_0v70_25c, ss_0v665_100c and
ff_0v735_0c, about 400 CPU s a run. flow/d16_timing.py reads every d16 crossing of the lane's raw file after the
1.5 ns settling time against the clk_word edge before it.

.. list-table::
   :header-rows: 1

   * - Corner
     - wire_scale
     - After the rising edge
     - After the falling edge
   * - tt_0v70_25c
     - 1
     - 234.9 to 245.7 ps (144 changes)
     - 232.0 to 241.0 ps (182 changes)
   * - tt_0v70_25c
     - 2
     - 230.8 to 249.1 ps (146 changes)
     - 225.2 to 242.6 ps (181 changes)
   * - ss_0v665_100c
     - 1
     - 230.4 to 246.5 ps (171 changes)
     - 221.5 to 237.4 ps (147 changes)
   * - ss_0v665_100c
     - 2
     - 223.1 to 256.7 ps (150 changes)
     - 210.1 to 240.6 ps (169 changes)
   * - ff_0v735_0c
     - 1
     - 238.0 to 245.5 ps (150 changes)
     - 235.5 to 242.6 ps (174 changes)
   * - ff_0v735_0c
     - 2
     - 236.7 to 248.4 ps (150 changes)
     - 233.0 to 243.7 ps (174 changes)

The SDC takes 205 ps as the earliest and 260 ps as the latest change, 3 to 5 ps beyond the measured spread at
either end.

Timing and energy
-----------------

After detailed routing the bench extracts the routed parasitics with the platform's RCX rules, writes them as a
SPEF file and reads that file back, because the timer sees extracted parasitics only through SPEF. It stops if
report_parasitic_annotation finds a driver with no parasitics, or does not report. It then applies a 5%
on-chip variation derate with set_timing_derate (0.95 early, 1.05 late, on cell and net delays of data and clock
paths). It loads the slow Liberty (SS, 0.63 V, 100 C) and then the fast Liberty (FF, 0.77 V, 0 C) in separate
OpenROAD runs. route_violations is the count of detailed routing's last iteration plus the nets that the antenna
check flags.

Energy is taken at the typical Liberty (TT, 0.70 V, 25 C). The synthesised netlist runs the reset test
tb/tb_reset.sv in Icarus with the platform's cell models, and flow/activity.sv dumps every net of rx_logic over 256
words in TRACK, from 8 words after the first entry into TRACK (about 735 words after the first reset release, seed
7). Those words carry the drifting PRBS7 of the reset test, so the loop turns the PI codes as the data move, and
the test also steps reg_addr through every register every word. The routed netlist is not simulated (see Failures
met). Net names survive from synthesis, and OpenSTA propagates activity through the buffers and the clock tree
added later. The bench prints the share of pins that the dump annotates. Energy per bit is the total power over 8
Gb/s.

The synthesised netlist carries the clock gates, which Icarus runs on the kit's ICGx1 model, so the dump holds
the gated clocks themselves. Over the first 300 words in TRACK of the reset test the gated netlist gave the same
pi_sel_wt, data, count, state, trim and reg_rdata word for word as the netlist synthesised without gates (a
trace of both netlists in Icarus on the worktree at commit 278d16c). No idle-power figure is taken, because the
reset test holds the link in TRACK through the window.

Results
-------

Every figure below is from one run of ``signoff sim signoff/rx.toml flow --corner tt_0v70_25c --out
build/flowrun -j 1`` on the worktree at commit 7ebc024, on 2 cores of a shared 8-core machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (SS)
     - Fast (FF)
     - Limit
   * - Worst setup slack
     - 0.0145 ns
     - 0.0941 ns
     - >= 0 ns
   * - Worst hold slack
     - 0.0344 ns
     - 0.0194 ns
     - >= 0 ns
   * - Setup slack to pi_sel_wt
     - 0.1550 ns
     - 0.2625 ns
     -
   * - Hold slack to pi_sel_wt
     - 0.1644 ns
     - 0.0782 ns
     -
   * - Setup slack from d16
     - 0.3149 ns
     - 0.2868 ns
     -
   * - Hold slack from d16
     - 0.0604 ns
     - 0.1202 ns
     -

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Route violations after detailed routing
     - 0 (0 antenna nets)
     - <= 0
   * - On-chip variation derate
     - 5%
     - >= 5%
   * - Power of the routed logic at tt
     - 1.279 mW
     -
   * - Energy of the logic
     - 0.160 pJ/bit
     -
   * - Energy of the receiver (lane 0.1230 pJ/bit at tt in the CI run of 54c2fd9, and the logic)
     - 0.283 pJ/bit
     - <= 1.0 pJ/bit
   * - Pins annotated by the dump
     - 92.4% (15,777 of 17,075)
     - >= 90% (the bench's own check)
   * - CPU time of the bench (user and system, children included)
     - 894 s (1,039 s in the CI run of ea3ad31, with every other figure of this table the same)
     - 600 s aimed

The routed logic has 5,499 placed instances with 644 um^2 of cell area. They include 505 flops, 21 clock gates,
81 buffers from the setup repair and 274 hold buffers. Of the power, 0.48 mW is in the flops, 0.37 mW in the
clock tree and gates and 0.44 mW in the other logic, and 0.07 mW of the total is leakage. The worst setup path at
ss runs from the calibration step counter to the trim port, with the port budget of the SDC. The worst hold path
at ss is the reset synchroniser's and at ff one in the loop filter's slip counter. The code reaches pi_sel_wt
209 ps after the clk_word fall at ss on the early path and 270 ps on the late path, and 123 ps and 163 ps at ff,
which is inside the window at both corners.

.. image:: plots/routed_logic.png

The picture shows the routing layers M1 to M7 of the routed DEF, drawn by flow/picture.py with the klayout
module.

Energy
------

Every "routed" power of this table above the last row was taken on pin loads alone, without the wires (see
Failures met), so those rows compare the steps with one another but are low by about a tenth.

At commit 45e6edd the routed logic took 2.197 mW (0.2746 pJ/bit): 0.91 mW in the flops, 0.85 mW in the clock
tree and 0.44 mW in the other logic. In the tracking window of the reset test calibration is over, the
estimator is done and the registers are only read, but every flop took every clock edge. Two changes halve it.

.. list-table::
   :header-rows: 1

   * - Step
     - Power at tt
     - Run
   * - Stock flow, as at 45e6edd
     - 2.197 mW routed, 2.40 mW on placement parasitics
     - flow bench at 02c71d3, and the placed design of a make route at 278d16c
   * - Clock gating in synthesis, area mapping, one tie net, the grid without M2 rails
     - 1.74 mW on placement parasitics
     - make route at 278d16c with those settings and the platform's tree
   * - And two empty sites beside each cell
     - 1.631 mW routed (tree 0.77 mW)
     - the same, run to detailed routing and timed as the bench does
   * - And the small clock tree
     - 1.168 mW routed (tree 0.31 mW)
     - flow bench at 7c473bb
   * - And the routed wires read by the timer, 50 ps of setup margin (the bench now)
     - 1.279 mW routed (tree 0.37 mW)
     - flow bench at 7ebc024

The clock gates stop the clock of most of the 312 gated flops in the window. The flops then take 0.47 mW in place
of 0.91 mW. The platform's tree has a BUFx16f root, BUFx24 sink buffers and dummy loads for balance. A tree of
BUFx4 to BUFx8 with no dummy loads takes 0.31 mW, and the hold repair after it reported 43 insertions against 42
with the platform's tree. A tree of BUFx4 and BUFx6f alone took 0.35 mW on placement parasitics, but the hold
repair reported 257 insertions, so we kept BUFx8 in it. The cells stay SLVT, because the loop path did not fit the
word in RVT (see Failures met), and leakage is 6% of the total. The rest of the power is in the flops that must
toggle every word (samples, the loop filter, the bit selector, the PRBS checker and the PI code register on the
falling edge) and in their logic.

Cost
----

The run took 894 CPU s (14.9 minutes) and about 8 minutes of wall time, against the 600 CPU s aimed. At 45e6edd
the bench took 2,858 CPU s, and in the CI run of 54c2fd9, before the M2 capacity of global routing, 1,305 CPU s.

.. list-table::
   :header-rows: 1

   * - Step
     - CPU s
   * - Synthesis (three steps)
     - 12
   * - Floorplan, taps and grid
     - 18
   * - Placement
     - 36
   * - Clock tree and timing repair
     - 48
   * - Global routing with pin access
     - 33
   * - Detailed routing
     - 709
   * - Fill
     - 4
   * - Timing at ss and ff, simulation, power, picture
     - 32

Detailed routing took 269 CPU s in its first pass, which left 652 violations, 359 s and 54 s in the two passes
that reroute every net (down to 49 and 19) and 6 s in a pass over the guides, which cleared the last 19. The two
passes that reroute every net cost about the same whatever the first pass leaves, so a shorter route needs fewer
nets or a smaller die, and a smaller die cost more (below). The bench prints the CPU of every step of the flow to
its error stream.

What the routing costs
----------------------

Each row is one ``make route`` of the flow on 2 cores, on the worktree at commit 278d16c with the settings
named, each adding to the row above unless it says otherwise, and the CPU figures are from the step logs.
Detailed routing's first pass costs about 360 to 470 CPU s whatever we did, and the passes after it cost as much
again or more, so the violations that the first pass leaves set the cost.

.. list-table::
   :header-rows: 1

   * - Settings
     - Instances
     - Pin access (CPU s)
     - First pass (CPU s)
     - Violations after it
   * - Stock, 30% and 0.40 (as at 45e6edd)
     - 6,322
     - 97 in global and 102 in detailed routing
     - 408
     - 1,100
   * - Clock gating, 50% and 0.65, placement neither timing nor routability driven
     - 6,299
     - 136
     - 673
     - 1,507
   * - And area mapping, one tie net, 20% and 0.30
     - 5,699
     - 94
     - 544
     - 699
   * - The same at 30% and 0.40, grid without M2 rails
     - 5,463
     - 96
     - 470
     - 1,092
   * - And two empty sites beside each cell
     - 5,523
     - 28
     - 361
     - 822

The last row routed clean in 1,075 CPU s of detailed routing and 1,356 s for the whole flow. Its timing met at
ss and ff, and it took 1.631 mW at tt. The grid without M2 rails took the router's V1 shapes from 234,000 to
13,800, but did not shorten the first pass by itself. The padding halved the first pass's M2 end-of-line
violations (447 to 261) and cut pin access to 28 s.

Failures met
------------

- **Synthesis stopped on memories.** Yosys reports the loop filter's constant slip table (256 x 10) and the
  estimator's reciprocal table (512 x 11) as memories before it folds them into logic, and the flow's default
  limit of 4,096 bits stopped synthesis. Fix: SYNTH_MEMORY_MAX_BITS of 8,192.
- **The loop path did not fit the word at the slow corner.** In RVT with the platform's full-adder map the path
  from the samples register through ospd and the loop filter to phase_acc took 2.07 ns before repair, and after
  150 iterations of the floorplan's repair it still missed by 1.13 ns. The map builds ripple chains of full-adder
  cells that ABC cannot restructure. Fix: SLVT cells and no adder map, with which the worst path took 1.00 ns
  before repair and the flow closes it.
- **The driving cell was named for RVT.** With SLVT cells the SDC's BUFx2_ASAP7_75t_R was not found (STA-0453) and
  synthesis stopped. Fix: the SDC looks the buffer up by its name without the threshold suffix.
- **The routed netlist left TRACK in simulation.** Run in Icarus without delays, the routed netlist of an earlier
  run left TRACK in the first word of the window. We put it down to the clock tree buffers racing the flops and
  did not chase it further. Fix: the activity comes from the synthesised netlist, whose flops share one clock
  net, or one gated clock a group.
- **Detailed routing was slow, and still is.** At 45% utilisation and a placement density of 0.60 the first
  routing pass took 644 CPU s and left 1,412 violations, and at 50% and 0.65 it took 673 s and left 1,507. At
  30% and 0.40 it left 1,100 and the flow took about 47 CPU minutes. The table above has what brought it to
  1,902 CPU s. Not mended: the 600 CPU s aimed.
- **No route from M1 with M3 as the lowest layer.** With MIN_ROUTING_LAYER = M3, to keep signal wires off M2,
  detailed routing stopped with DRT-0255, no path from the M1 pins. Not kept.
- **Passes that reroute only the nets at a violation did not save time.** We replaced the router's two passes
  that reroute every net by passes that reroute only the nets at a violation (``-single_step_dr`` and step_dr,
  with M5 as the top layer and the small clock tree). The first such pass took 636 CPU s to go from 963 to 52
  violations, and detailed routing took 1,087 s in all against 1,075 s for the router's own schedule. Not kept.
- **Three empty sites beside each cell, M5 as the top layer.** The first pass took 415 CPU s (on one core) and
  left 884 violations, no better than two sites and M7. Not kept.
- **The routed logic was timed and powered on pin loads alone.** Up to commit 8aea39d the bench's report step
  ran extract_parasitics and then timed the design, but OpenSTA takes extracted parasitics only from a SPEF
  file, so every slack and power figure left out the wires. Two routings with different M2 use (9,572 and
  6,595 um on M2) gave the same slacks to 0.1 ps, which is how it showed. Timed on its own SPEF, the routed
  layout of the run at 8aea39d missed setup at ss by 9.6 ps, on a path from the calibration samples through the
  estimator to estimate_done, and its fast-corner setup slack fell from 0.221 to 0.062 ns. Fix: the report step
  writes the extracted parasitics as SPEF and reads them back, the bench stops if any driver is left
  unannotated, and the post-CTS repair takes 50 ps of setup margin in place of 20 ps. Every routed figure before
  commit 7ebc024 (the CI runs of 54c2fd9, 56b03d1 and 4026802 included) was taken without the wires.
- **Global routing's M2 capacity.** With half the M2 tracks counted as taken (flow/fastroute.tcl), the first
  pass left 784 violations against 938 and the router finished after three passes, in 724 CPU s of detailed
  routing and 894 s for the bench (worktree at commit a2c8955). With 70% counted as taken it left 723 and took
  709 s and 870 s (commit 8aea39d), which we kept. Each pass over the whole die still costs what it did.
- **A smaller die.** At 40% utilisation and a placement density of 0.50, with the M2 capacity above, the first
  pass took 301 CPU s and detailed routing 1,010 s, against 709 s at 30% and 0.40. The run was cut short after
  detailed routing and has no timing. Not kept.
- **The logic's tables.** The slip table of the loop filter is 16 units for every gap at a SLIP_LIMIT of 16, and
  Yosys already folds it: the synthesised netlist has no flop of the gap counter, and the loop filter maps to
  600 cells with the table written as the constant against 606 with the table. The estimator's reciprocal table
  is about 330 of its 666 cells, but no exact form of 8192 / span that we found is smaller, so the RTL is
  unchanged.

Fault
-----

tests/faults/flow_derate_fraction.patch writes the derate in flow/flow.tcl as a fraction, 0.05, where the bench
takes percent, so the routed logic is timed with 0.05% of derate. The bench then prints derate_pct = 0.05 and the
row flow_derate fails against its 5%. The rest of the flow is unchanged, so the slacks rise a little and no slack
row would catch it. The fault's copy synthesises, places and routes afresh, as every run of the bench does.

The patch was applied to a copy of the worktree at commit 7c473bb (a git worktree with no build folder), and
``signoff sim signoff/rx.toml flow --out build/flowrun -j 1`` was run there (2,024 CPU s). It printed
derate_pct = 0.05, and flow_derate missed at 0.05% against its 5%. The routing was the same as in the clean
run (938 violations after the first pass, 0 at the end), and the slacks rose by the derate, to 0.0705 ns
(setup) and 0.0374 ns (hold) at ss and 0.2331 ns and 0.0223 ns at ff, so every slack row was met.

We first tried a slip on the code window itself, the lower end (-545 ps against the rising edge) referenced to the
falling edge. It asks the code to arrive 1,045 ps after the rise, beyond the 50 ps before the next rise that the
upper end allows. The flow's hold repair after the clock tree inserted 1,244 buffers, still missed by 241 ps at
pi_sel_wt[7] and stopped with RSZ-0060 (maximum buffer count reached), so the bench failed before any row was
printed. That is no catch for sign-off, and we did not keep it. Note that the opposite slip, the lower end written
as -45 ps but left on the rising edge, relaxes the check to 45 ps after the rise and no row sees it, which is one
reason we give both ends of the window against the rising edge.
