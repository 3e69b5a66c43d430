Crossed corners
===============

The locked corners put slow devices with low supply, high temperature and high passives, and fast devices with the
opposite. The specification's ranges also allow the crossings below, and we ran each block's shortest bench once at
each of them, outside CI. The lane is the only bench that carries the demultiplexer, so it ran too, and its sign-off
run adds the same lane with every wire load doubled.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - res_scale and cap_scale
   * - ss_0v665_0c
     - ss
     - 0.665 V
     - 0 C
     - 1.2
   * - ff_0v665_100c
     - ff
     - 0.665 V
     - 100 C
     - 0.8
   * - ss_0v665_100c_rc08
     - ss
     - 0.665 V
     - 100 C
     - 0.8
   * - ff_0v735_0c_rc12
     - ff
     - 0.735 V
     - 0 C
     - 1.2

`make crossed` runs benches/crossed.tcl, which writes one configuration a corner (signoff/rx.toml plus that
corner) under build/crossed, runs `signoff sim` on the benches pi, sampler, model, pi_latch and lane at each, four
runs at a time, and holds every row of the configuration to the figures each bench printed, whatever corners the row
names. Rows taken at another wire load are left out of that summary. The runs below were made on 2026-12-21 in three
parts with `tclsh benches/crossed.tcl -benches ... -out ...`, while other jobs shared the machine. The lane and
the model part ran on commit 9ed4cdc. The pi and pi_latch rows of the table below are from a later run on commit
ea3ad31, with the 8-fin line drivers, the phases loaded as in the slice, the faster load enable, the even output
halves and the present pi and pi_latch benches (`tclsh benches/crossed.tcl -jobs 2 -benches "pi pi_latch"`). The sampler part ran earlier on the working tree that became
that commit, with the same sampler cell and bench.

Those runs solved the pulse deck of the block runs with SPARSE, which stopped at ff_0v735_0c_rc12 (Design
failures, Pulse run of the block runs). The deck now solves with KLU, and the model bench and the lane at that
corner ran again on 2026-12-21, one after the other with one ngspice thread, on the working tree of commit 02c71d3
with that change alone::

    signoff sim build/crossed_pulse/ff_0v735_0c_rc12.toml model --corner ff_0v735_0c_rc12 -j 1
    signoff sim build/crossed_pulse/ff_0v735_0c_rc12.toml lane --corner ff_0v735_0c_rc12 -j 1
    python3 -m measure.crossed build/crossed_pulse --corners ff_0v735_0c_rc12 --benches model,lane

The configuration is the one that `tclsh benches/crossed.tcl -out crossed_pulse` writes for that corner, and the
last command is the summary that crossed.tcl prints, for those two runs alone. It found every row met apart from
burst_placement, and ami_agreement, which no lane prints yet. Other jobs shared the machine. The ff_0v735_0c_rc12
column of the model and lane rows below comes from these runs. The other columns stand from the SPARSE runs, because
KLU moves no pulse response of the other three crossed corners by more than 0.004 mV when the deck runs alone.

Results
-------

Every figure is from the transistor schematic, or from the link model on that corner's block runs where the row
is a model row.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_0v665_0c
     - ff_0v665_100c
     - ss_0v665_100c_rc08
     - ff_0v735_0c_rc12
   * - sampler: worst residual offset of 8 draws
     - 1.875 mV
     - 3.125 mV
     - 2.125 mV
     - 2.375 mV
   * - sampler: trip point at trim codes 0 and 127
     - -87.4 / 87.4 mV
     - -134.3 / 133.9 mV
     - -96.1 / 94.9 mV
     - -129.4 / 127.6 mV
   * - sampler: noise against its closed form
     - 1.022
     - 1.071
     - 1.023
     - 1.067
   * - pi: INL, smallest step
     - 0.0192 UI, 0.33 LSB
     - 0.0243 UI, 0.30 LSB
     - 0.0185 UI, 0.24 LSB
     - 0.0097 UI, 0.56 LSB
   * - pi: spacing error
     - 0.041 UI
     - 0.038 UI
     - 0.029 UI
     - 0.014 UI
   * - pi: shortest pulse, misplaced edges, divider slips in the steps
     - 102.8 ps, 12, 0
     - 114.7 ps, 1, 0
     - 111.8 ps, 3, 0
     - 113.5 ps, 1, 0
   * - pi_latch: misplaced edges, shortest pulse
     - 1, 114.8 ps
     - 0, 120.8 ps
     - 0, 117.6 ps
     - 0, 120.2 ps
   * - model: first good word, jtol
     - 7 UI, 0.45 UIpp
     - 7 UI, 0.45 UIpp
     - 7 UI, 0.40 UIpp
     - 7 UI, 0.40 UIpp
   * - model: lock dither, integral error
     - 0.049 UI, 43.0 ppm
     - 0.059 UI, 27.8 ppm
     - 0.050 UI, 22.9 ppm
     - 0.040 UI, 33.3 ppm
   * - model: burst placement margin, voltage margin
     - 0.0045 UI, 128.7 mV
     - 0.026 UI, 96.3 mV
     - 0.037 UI, 95.6 mV
     - -0.039 UI, 129.5 mV
   * - lane: PRBS7 errors in 127 bits (wire loads 1 and 2)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - lane: eye width and height
     - 0.9657 UI, 336.3 mV
     - 0.9663 UI, 272.3 mV
     - 0.9661 UI, 272.2 mV
     - 0.9656 UI, 335.9 mV
   * - lane: PI code, phase spacing error (wire loads 1 and 2)
     - 22, 0.023 UI; 7, 0.054 UI
     - 113, 0.038 UI; 108, 0.018 UI
     - 31, 0.042 UI; 21, 0.026 UI
     - 111, 0.015 UI; 104, 0.023 UI
   * - lane: model eye error
     - 0.083%
     - 0.130%
     - 0.154%
     - 0.086%

What failed
-----------

- The pi bench's step rows fail at the crossings as they do at ss. On the present PI with the bench's steps of 1
  to 4 codes, `tclsh benches/crossed.tcl -jobs 2 -benches "pi pi_latch"` on commit ea3ad31 gave a shortest pulse
  of 102.8 ps and 12 misplaced edges at ss_0v665_0c, and 3, 1 and 1 misplaced edges at ss_0v665_100c_rc08,
  ff_0v665_100c and ff_0v735_0c_rc12, whose pulses were 111.8, 114.7 and 113.5 ps. On commit 54c2fd9, before the
  faster enable and the even halves, the same run gave 101.2 ps and 13 edges at ss_0v665_0c, and 6, 1 and 1 edges
  with pulses of 110.3, 111.9 and 110.8 ps. The cause is the downward crossing step of findings P2 and R21 in the
  design review, and the rows stand in signoff/pending. In the same runs the table met every row at every
  crossing, with INL 0.019, 0.024, 0.019 and 0.010 UI and spacing errors 0.041, 0.038, 0.029 and 0.014 UI.
- The code-latch bench, which sweeps clk_word across the opening and closing edges of four PIs' windows,
  misplaces 1 edge at ss_0v665_0c (shortest pulse 114.8 ps) on commit ea3ad31, as it did on commit 54c2fd9 with
  the earlier guard (114.2 ps). The bench finds none at the locked corners on this PI. It stands in
  signoff/pending (crossed_pi_latch). The other three crossings pass, with shortest pulses of 120.8, 117.6 and
  120.2 ps. The summary of the run on 54c2fd9 was read again with the present measure/crossed.py, because that commit's
  summary looked for the code-latch figures in the deck's run log and not in its post script's.
- The model bench's burst placement misses at ff_0v735_0c_rc12, with a margin of -0.039 UI. In the +1,000 ppm
  burst case the selected sample of the second burst strays up to 0.185 UI from the eye centre, against the
  0.146 UI allowed there (0.125 UI plus that run's PI spacing error of 0.021 UI). Every other burst of the seven
  cases stays within 0.060 UI. The same burst sets the row at tt, at 0.145 UI against 0.151 UI, and this corner
  adds to a margin that is already thin. `python3 -m model.run` on that corner's params.json with the pulse
  responses of a KLU run at a 1 ps maximum step gives the same -0.039 UI. The miss therefore comes from neither
  the solver nor the step. The row stands in signoff/pending (crossed_burst_placement).
- In the first runs the pulse deck stopped at ff_0v735_0c_rc12 on a time step too small at node far_bp, 189 ps
  into the run, so neither the model bench nor the lane at the estimated wire load gave a figure there. That was
  the SPARSE solver on that deck and not a block, and the runs above with KLU replace them.
- Before these runs, the code-latch bench could not find its operating point at ss_0v665_0c. It now powers up from
  zero (finding P4).

Nothing else missed a row, apart from ami_agreement, which no lane prints before the AMI model exists. The
samplers, the divider and the demultiplexer worked at every crossing, and the lane was error-free
on the logic's codes in all eight of its runs.
