Flow of the logic
=================

rx_logic goes from RTL to a routed layout through the stock OpenROAD-flow-scripts flow of the asap7 platform,
driven by the sign-off command bench ``flow`` (flow/flow.tcl). The bench runs the flow to detailed routing, times
the routed logic at the platform's slow and fast Liberty with one corner loaded at a time, takes its power at the
typical Liberty on switching activity from the reset test, and draws the routed layout. Its work and results lie
under the run folder that sign-off gives it (build/flow when it is run outside sign-off), never in the flow's own tree.

Set-up
------

The flow reads flow/config.mk and the SDC flow/rx_logic.sdc, which is in ps and fF as the platform asks.

- Yosys reads the SystemVerilog through read_slang (``SYNTH_HDL_FRONTEND = slang``). The loop filter's two slip
  tables are constants that Yosys first reports as memories, so the memory limit is raised to 8,192 bits.
- Synthesis maps at the slow Liberty (``CORNER = WC``), and every repair step sees the slow and the fast Liberty
  (``CORNERS = slow fast``).
- The cells are SLVT, and the adders are left to ABC (``ADDER_MAP_FILE`` empty). Before any repair at the slow
  corner the worst path arrived at 2.07 ns in RVT and 1.26 ns in SLVT with the platform's full-adder map, both
  from the samples register through ospd and the loop filter to phase_acc. Without the map it arrived at 1.48 ns
  in RVT and 1.00 ns in SLVT, both at the bit selector's registers.
- The floorplan is square at 30% core utilisation with a placement density of 0.40 and a 2 um margin.
- Timing repair after the clock tree runs in flow/post_cts.tcl, once the tree is built and the SDC has switched
  to propagated clocks (``SKIP_CTS_REPAIR_TIMING = 1``), with 20 ps of setup and hold margin.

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
     - input delay 220 to 250 ps after both edges
     - The transistor lane, see below. The early half is taken on the fall and the late half on the rise.
   * - pi_sel_wt
     - output delay -545 ps (min) and 50 ps (max) against the rising edge
     - The code is launched on the fall and must stay inside the low half of clk_word.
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

The PI code latches are open only in the high half of clk_word, so the bus must not move while they are open. We
give both ends of the window against the rising edge that opens the latches. The minimum output delay of -545 ps
asks that the code moves no earlier than 45 ps after the fall, by which time every load enable has closed (27 ps
at ss). The maximum of 50 ps asks that it settles 50 ps before the next rise, which leaves a budget for the route
to the four PIs and their latch set-up. With propagated clocks the launch includes the logic's own clock tree.

The d16 delays come from the lane on transistors on the worktree at commit 02c71d3, run as
``signoff sim signoff/rx.toml lane --corner ss_0v665_100c --at wire_scale=1`` and the same at ff_0v735_0c,
about 620 CPU s each. flow/d16_timing.py reads every d16 crossing of the lane's raw file after the 1.5 ns settling
time against the clk_word edge before it.

.. list-table::
   :header-rows: 1

   * - Corner
     - After the rising edge
     - After the falling edge
   * - ss_0v665_100c
     - 231.3 to 241.9 ps (170 changes)
     - 223.4 to 233.9 ps (146 changes)
   * - ff_0v735_0c
     - 239.3 to 244.3 ps (150 changes)
     - 236.1 to 241.1 ps (174 changes)

The typical corner was not run. The SDC takes 220 ps as the earliest and 250 ps as the latest change.

Timing and energy
-----------------

After detailed routing the bench extracts the routed parasitics with the platform's RCX rules and applies a 5%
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

Results
-------

Every figure below is from one run of ``signoff sim signoff/rx.toml flow`` on the worktree at commit 02c71d3 with
the flow files of this note, on 2 cores of a shared 8-core machine. An earlier run with the same configuration
gave the same figures to the last digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (SS)
     - Fast (FF)
     - Limit
   * - Worst setup slack
     - 0.0697 ns
     - 0.2397 ns
     - >= 0 ns
   * - Worst hold slack
     - 0.0350 ns
     - 0.0208 ns
     - >= 0 ns
   * - Setup slack to pi_sel_wt
     - 0.2611 ns
     - 0.3278 ns
     -
   * - Hold slack to pi_sel_wt
     - 0.0922 ns
     - 0.0358 ns
     -
   * - Setup slack from d16
     - 0.2565 ns
     - 0.2473 ns
     -
   * - Hold slack from d16
     - 0.1446 ns
     - 0.1729 ns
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
     - 2.197 mW
     -
   * - Energy of the logic
     - 0.2746 pJ/bit
     -
   * - Energy of the receiver (lane 0.1234 pJ/bit at tt in the CI run of 9ed4cdc, and the logic)
     - 0.398 pJ/bit
     - <= 1.0 pJ/bit
   * - Pins annotated by the dump
     - 92.5% (18,839 of 20,365)
     - >= 90% (the bench's own check)

The routed logic holds 5,892 cells (505 flops and 499 buffers), 712 um^2 of cell area on a die of 50.7 um square.
Of the power, 0.91 mW is in the flops, 0.85 mW in the clock tree and 0.44 mW in the other logic. The worst setup
path at ss runs from the samples register to the bit selector's data register, and the worst hold path at both
corners ends at the wake synchroniser's second flop. The code reaches pi_sel_wt 137 ps after the clk_word fall at
ss on the late path and 81 ps after it at ff on the early path, which is inside the window at both corners.

.. image:: plots/routed_logic.png

The picture shows the routing layers M1 to M7 of the routed DEF, drawn by flow/picture.py with the klayout
module.

Cost
----

The run took 2,858 CPU s (47.6 minutes) and 27.4 minutes of wall time, against 10 CPU minutes aimed. Detailed
routing took 2,183 CPU s of it, of which pin access was 179 s, the first two iterations 700 s and 822 s and the
other four about 440 s. Global routing took 259 s, 191 s of them its own pin access. Synthesis, floorplan,
placement, clock tree and fill took about 345 s, and the timing, simulation, power and picture after routing
about 70 s. A lower utilisation and density did not shorten detailed routing (see Failures met), and we have not
found a setting of the stock flow that does. In CI the bench took 2,985 CPU s (run of 655ac8f) and 3,145 CPU s (run
of a4941f7), which takes the whole of CI to 209 and 214 CPU minutes, over its 200.

Routed layout kept
------------------

The flow keeps the routed layout, the synthesised netlist and the routing log in build/flow_routed, with a stamp
of its inputs: the MD5 sums of the RTL, flow/config.mk, the SDC, flow/post_cts.tcl and the platform's config.mk,
the core count and the versions of OpenROAD and Yosys. A run whose stamp matches takes those files and goes
straight to the timing, and it prints routed_in_this_run = 0. Any change to an input routes again. A clean clone
has no build folder, so CI always routes.

Failures met
------------

- **Synthesis stopped on memories.** Yosys reports the loop filter's constant slip tables (256 x 10 and 512 x 11)
  as memories before it folds them into logic, and the flow's default limit of 4,096 bits stopped synthesis. Fix:
  SYNTH_MEMORY_MAX_BITS of 8,192.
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
  net.
- **Detailed routing was slow.** At 45% utilisation and a placement density of 0.60 the first routing iteration
  took 644 CPU s and left 1,412 violations. At 30% and 0.40 it left 1,100 and took about as long, and the flow
  stayed at about 47 CPU minutes. This is not mended (see Cost).

Fault
-----

tests/faults/flow_derate_fraction.patch writes the derate in flow/flow.tcl as a fraction, 0.05, where the bench
takes percent, so the routed logic is timed with 0.05% of derate. The bench then prints derate_pct = 0.05 and the
row flow_derate fails against its 5%. The rest of the flow is unchanged, so the slacks rise a little and no slack
row would catch it. The patch leaves the routing inputs alone, so the fault's copy takes the routed layout that
the clean run kept in build/flow_routed (its [[fault]] entry names those files under needs) and reruns only the
timing, the power and the picture.

The patched flow was run once outside sign-off, ``tclsh flow/flow.tcl`` in a copy of the project with the patch applied
(2,838 CPU s). It printed derate_pct = 0.05, route_violations = 0, setup slack 0.0944 ns at ss and 0.2498 ns at
ff, and hold slack 0.0376 ns at ss and 0.0223 ns at ff. The clean run printed derate_pct = 5. In the CI run of
a4941f7 ``signoff run`` planted the fault on the kept layout and flow_derate caught it at 0.05%. With the layout kept, the same patch in a copy of the project that holds
build/flow_routed gave routed_in_this_run = 0, derate_pct = 0.05 and the same slacks in 39 CPU s
(``signoff sim signoff/rx.toml flow`` in the copy), and flow_derate missed.

We first tried a slip on the code window itself, the lower end (-545 ps against the rising edge) referenced to the
falling edge. It asks the code to arrive 1,045 ps after the rise, beyond the 50 ps before the next rise that the
upper end allows. The flow's hold repair after the clock tree inserted 1,244 buffers, still missed by 241 ps at
pi_sel_wt[7] and stopped with RSZ-0060 (maximum buffer count reached), so the bench failed before any row was
printed. That is no catch for sign-off, and we did not keep it. Note that the opposite slip, the lower end written
as -45 ps but left on the rising edge, relaxes the check to 45 ps after the rise and no row sees it, which is one
reason we give both ends of the window against the rising edge.
