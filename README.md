# prelock

prelock is an 8 Gb/s NRZ receiver slice for a chip-to-chip link in the style of MIPI LLI, on the ASAP7 0.7 V
predictive FinFET models. Eight StrongARM samplers take every bit four times, from eight phases made by four CMOS
phase interpolators. The logic finds the edges in the 32 samples of each 1 GHz word and picks the sample nearest
the eye centre, giving 7, 8 or 9 bits a word with no FIFO. A bang-bang loop whose integral word and gains are preset
from a frequency-offset estimate turns the interpolators. The technique follows the letter "A fast
frequency-offset compensation technique for a digital CDR in MIPI Low Latency Interface applications" (sections
"Proposed CDR architecture" and "Proposed frequency acquisition method"). The design is pre-layout.

Every block of the data and clock path is on transistors, and the lane carries PRBS7 through channel, pads and
slice at three corners on the PI code and sampler trims that the logic found on the link model. The logic (rtl/)
holds the loop, the sampler calibration and the wake sequencer, and the link model (model/), built on block runs of
the cells at each corner, closes the loop around it. The closed-loop lane runs the logic itself in the transistor
lane's deck, so that it trains the slice from wake at a frequency offset. The interpolator and the sampler have
benches of their own, and a clock-path bench draws threshold mismatch on the clock receivers, interpolators and
phase buffers, whose outputs each interpolator trims to an even duty.
For board and package teams there is an IBIS receiver model
(ibis/prelock_rx.ibs) from transistor runs of the front end at three corners, and a C++ AMI receiver model (ami/)
that carries the logic's estimator, loop and bit selector. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
 bench TX --pad--[ channel: RLGC, 2 neighbours ]--pad--> rx_frontend --inp/inn--> sampler x8 --d[7:0]--> tspc_demux --d16[15:0]--> rx_logic
                                                                                    ^ ph[7:0]                 ^ clk_2g        clk_word      |
 bench ck0/90/180/270 (4 GHz) --> clk_rx x4 --> pi x4 --> phase_buf x16 -----------+------> clk_div --------+------------------> rx_logic |
                                                     ^                              sampler x8 <-- trim (8 x 7 bits) --------------------------+
                                                     +------ pi_sel_wt (4 x 7 bits), launched after the clk_word fall -------------------------+
 rx_logic: deser_1to2 -> ospd, bbpd -> freq_estimator -> loop_filter -> pi_encoder
           bit_selector -> data[8:0], count     prbs_checker   offset_cal -> trim codes   regs   wake_seq
```

In the lane bench the code and the trims are held at what rx_logic found on the link model. In the lane_loop bench
rx_logic runs in the same ngspice deck through d_cosim (Verilator) and closes the loop on transistors: it takes
clk_word and d16 from the demultiplexer, its register port loads the trims, and pi_sel_wt reaches the four PIs the
routed logic's launch delay after each clk_word fall (doc/lane_loop.rst).

Each PI output drives two phase buffers, so that every phase carries the same load: one into its sampler's clock
pin, and one for the divider (PI 0's out), for the retime flops of the demultiplexer (PI 3's out and outb) or as a
dummy.

## Results

Every figure below comes from one CI run, `.ci/run` on a clean clone of commit eea9421 on 2026-12-23 on 8 cores
with an empty HOME, whose report is build/signoff/rx/report.json. The transistor figures are from the schematic (no
layout exists). The lane's are over the 127 compared bits of a 176-UI run, on the PI code and trims that the logic
found on the model at that corner. The closed-loop lane's (lane_loop) are from one 528-UI run at tt with rx_logic
in the deck and the far end at -5,000 ppm, over the 350 bits after the first good word. The pi_mismatch rows are
from the clock path at ss with eight drawn chips and the link model on each chip's phases.
The model figures are from the link model on the block runs of the same corner,
with 0.018 UI rms random jitter and the measured sampler noise, and rates from the model are estimates. The flow
figures are from the routed logic. Limits are the specification's, and rows that are not in the specification's
locked limits are budgets of the architecture. The table is written by `python3 -m measure.results_table
build/signoff/rx/spec` from that run, and the datasheet (doc/datasheet.rst) has the same rows with the bits behind
each. A figure in parentheses was printed at a corner where its row is not judged. The receiver energy, lane and
routed logic, is 0.305 pJ/bit at tt against the 1.0 pJ/bit goal.

| Row | Source | tt_0v70_25c | ss_0v665_100c | ff_0v735_0c | Limit | Status |
|---|---|---|---|---|---|---|
| eye_width | lane, transistors | (0.9662) | 0.9657 | (0.966) | >= 0.7 UI | met |
| eye_height | lane, transistors | (307.4) | 336.1 | (272.4) | >= 200 mV | met |
| prbs_tt | lane, transistors | 0 | (0) | (0) | <= 0 errors | met |
| prbs_tt_bits | lane, transistors | 127 | (127) | (127) | >= 127 bits | met |
| prbs | lane, transistors | 0 | 0 | 0 | <= 0 errors | met |
| prbs_bits | lane, transistors | 127 | 127 | 127 | >= 127 bits | met |
| energy | lane, transistors | 0.1453 | (0.1191) | (0.1889) | <= 1 pJ/bit | met |
| energy_stretch | lane, transistors | 0.1453 | (0.1191) | (0.1889) | <= 0.6 pJ/bit | met (stretch) |
| model_agreement | lane, transistors | 0.095 | 0.085 | 0.161 | <= 20 % | met |
| ami_agreement | lane, transistors | 1.522 |  |  | <= 20 % | met |
| eye_width_wire2 at wire_scale = 2 | lane, transistors | (0.9662) | 0.9657 | (0.9662) | >= 0.7 UI | met |
| eye_height_wire2 at wire_scale = 2 | lane, transistors | (307.6) | 336.3 | (272.4) | >= 200 mV | met |
| prbs_wire2 at wire_scale = 2 | lane, transistors | 0 | 0 | 0 | <= 0 errors | met |
| prbs_wire2_bits at wire_scale = 2 | lane, transistors | 127 | 127 | 127 | >= 127 bits | met |
| sampler_offset | sampler, transistors | 3.375 | 2.375 | 3.125 | <= 15 mV | met |
| sampler_draws | sampler, transistors | 8 | 8 | 8 | >= 8 samplers | met |
| pi_inl | pi, transistors | (0.0121) | 0.022 | (0.0298) | <= 0.1 UI | met |
| pi_monotonic | pi, transistors | (0.438) | 0.091 | (0.36) | >= 0 LSB | met |
| pi_codes | pi, transistors | (128) | 128 | (128) | >= 128 codes | met |
| pi_inl_all | pi, transistors | 0.0121 | 0.022 | 0.0298 | <= 0.1 UI | met (stretch) |
| lock_time | model | 7 | 7 | 7 | <= 64 UI | met |
| lock_time_stretch | model | 7 | 7 | 7 | <= 16 UI | met (stretch) |
| jtol | model | 0.4 | 0.45 | 0.45 | >= 0.3 UIpp | met |
| logic_bench | logic, RTL in Icarus | 0 |  |  | <= 0 failures | met |
| logic_cases | logic, RTL in Icarus | 26 |  |  | >= 8 cases | met |
| logic_reset | logic, RTL in Icarus | 0 |  |  | <= 0 outputs | met |
| route_violations | flow | 0 |  |  | <= 0 violations | met |
| flow_derate | flow | 5 |  |  | >= 5 % | met |
| setup_slack_slow | flow | 0.0145 |  |  | >= 0 ns | met |
| hold_slack_slow | flow | 0.0344 |  |  | >= 0 ns | met |
| setup_slack_fast | flow | 0.0941 |  |  | >= 0 ns | met |
| hold_slack_fast | flow | 0.0194 |  |  | >= 0 ns | met |
| logic_energy | flow | 0.1599 |  |  |  pJ/bit | measured (stretch) |
| d16_flips | lane, transistors | 0 | 0 | 0 | <= 0 samples | met |
| loop_lock | lane_loop, transistors and RTL | 4 |  |  | <= 64 UI | met |
| loop_errors | lane_loop, transistors and RTL | 0 |  |  | <= 0 errors | met |
| loop_bit_errors | lane_loop, transistors and RTL | 0 |  |  | <= 0 errors | met |
| loop_bits | lane_loop, transistors and RTL | 350 |  |  | >= 250 bits | met |
| loop_crossings | lane_loop, transistors and RTL | 1 |  |  | >= 1 crossings | met |
| loop_d16_flips | lane_loop, transistors and RTL | 0 |  |  | <= 0 samples | met |
| lock_dither | model | 0.04039 | 0.04846 | 0.05911 | <= 0.06 UI | met |
| estimate_error | model | 4.065 | 13.53 | 3.87 | <= 25 % | met |
| integral_error | model | 33.26 | 35.4 | 22.89 | <= 50 ppm | met |
| lock_time_uneven | model | 7 | 7 | 7 | <= 64 UI | met |
| estimate_error_uneven | model | 4.065 | 4.065 | 4.065 | <= 15 % | met |
| burst_placement | model | 0.006052 | 0.007711 | 0.0485 | >= 0 UI | met |
| voltage_margin | model | (114.6) | 126.2 | (98.93) | >= 0 mV | met |
| pi_latch_misplaced | pi_latch, transistors | 0 | 0 | 0 | <= 0 edges | met |
| pi_latch_pulse | pi_latch, transistors | 118.9 | 111.8 | 121 | >= 110 ps | met |
| sampler_cal | sampler, transistors | 0 | 0 | 0 | <= 0 samplers | met |
| sampler_trim_low | sampler, transistors | -111.4 | -93.44 | -132.1 | <= -80 mV | met |
| sampler_trim_high | sampler, transistors | 109.6 | 91.56 | 130.6 | >= 80 mV | met |
| sampler_noise | sampler, transistors | 1.044 | 1.025 | 1.067 | >= 0.5 and <= 2  | met |
| pi_spacing | pi, transistors | 0.0224 | 0.0427 | 0.0493 | <= 0.05 UI | met |
| pi_step_pulse | pi, transistors | 114.5 | 100.2 | 114.1 | >= 110 ps | pending |
| pi_step_misplaced | pi, transistors | 0 | 30 | 0 | <= 0 edges | pending |
| pi_step_slips | pi, transistors | 0 | 0 | 0 | <= 0 slips | met |
| pi_mismatch_spacing | pi_mismatch, transistors and model |  | 0.066 |  | <= 0.05 UI | pending |
| pi_mismatch_draws | pi_mismatch, transistors and model |  | 8 |  | >= 8 chips | met |
| pi_mismatch_lock | pi_mismatch, transistors and model |  | 7 |  | <= 64 UI | met |
| pi_mismatch_errors | pi_mismatch, transistors and model |  | 0 |  | <= 0 errors | met |
| pi_mismatch_bits | pi_mismatch, transistors and model |  | 1e+06 |  | >= 1e+06 bits | met |

The lane on the logic's codes, in the same run:

| Figure | tt_0v70_25c | ss_0v665_100c | ff_0v735_0c |
|---|---|---|---|
| PI code c (PI k at c + 16k) | 103 | 17 | 120 |
| Trims of samplers 0 to 7 | 63 63 64 64 64 64 64 64 | 64 64 64 64 65 64 64 64 | 64 64 64 63 64 64 64 64 |
| ph1 to ph7 against ph0 (UI) | 0.261 0.500 0.763 0.996 1.257 1.496 1.759 | 0.271 0.499 0.771 0.994 1.265 1.493 1.763 | 0.229 0.503 0.730 0.996 1.225 1.499 1.725 |
| Worst phase spacing error | 0.017 UI | 0.027 UI | 0.025 UI |
| Model eye width, error against the lane | 0.9672 UI, 0.095% | 0.9665 UI, 0.085% | 0.9676 UI, 0.161% |
| AMI model eye width, error against the lane | 0.9515 UI, 1.522% | not run | not run |
| Demux latency | 953.2 ps | 984.6 ps | 934.6 ps |
| Energy of the slice | 0.145 pJ/bit | 0.119 pJ/bit | 0.189 pJ/bit |
| d16 held at the capture edges: worst margin, lowest high, highest low | 274.7 mV, 0.625 V, 0.075 V | 252.8 mV, 0.585 V, 0.077 V | 296.2 mV, 0.666 V, 0.071 V |
| With wire loads doubled: code, spacing error, model error | 30, 0.005 UI, 0.096% | 127, 0.032 UI, 0.084% | 115, 0.039 UI, 0.145% |

The closed-loop lane at tt in the same run, against its model twin on the same case:

| Figure | lane_loop | Model twin |
|---|---|---|
| First good word after wake | 4 UI | 4 UI |
| Bits after it, errors (bit compare), errors (logic's PRBS checker) | 350, 0, 0 | |
| Quadrant crossings while tracking, fewest over the four PIs | 1 | |
| Integral word at the end, 27 tracking words | -5,630 ppm | -5,295 ppm |
| Selected sample against the eye centre over the tracking words, mean and worst (at the phase edge) | -0.214 UI, 0.378 UI | |
| Energy of the slice over the tracking words | 0.147 pJ/bit | |
| d16 samples checked, flipped, worst margin | 2,048, 0, 274.4 mV | |

The bench figures behind the rows, in the same run, at tt / ss / ff:

- pi: INL 0.0121 / 0.0220 / 0.0298 UI, smallest step 0.44 / 0.09 / 0.36 LSB, spacing error 0.022 / 0.043 /
  0.049 UI, complement error 0.012 / 0.019 / 0.013 UI. Through steps of 1 to 4 codes both ways across every
  crossing and the wrap the shortest pulse is 114.5 / 100.2 / 114.1 ps with 0 / 30 / 0 misplaced edges, 16 / 140 /
  14 edges more than one code off their code and no divider slip.
- pi_latch: with the clk_word rise swept across the opening and closing edges of the windows of four PIs, no
  misplaced edge at any corner and a shortest pulse of 118.9 / 111.8 / 121.0 ps.
- sampler (eight draws): residual 3.38 / 2.38 / 3.13 mV, trim step 1.81 / 1.53 / 2.16 mV, trip points at codes 0
  and 127 of -111 / -93 / -132 mV and +110 / +92 / +131 mV, no calibration fail, noise 1.46 / 1.76 / 1.34 mV rms,
  1.04 / 1.03 / 1.07 times its closed form. The 64-draw run is in doc/sampler_draws.rst.
- model block runs: sampler offset -0.25 / -0.75 / -0.38 mV, trim step 1.69 / 1.31 / 1.97 mV, INL of one PI
  quadrant 0.008 / 0.017 / 0.027 UI. Lock dither with an ideal PI table 0.035 / 0.035 / 0.035 UI.
- pi_mismatch (ss, eight drawn chips): spacing errors 0.029 to 0.066 UI and complement errors 0.019 to 0.038 UI
  (nominal chip 0.020 and 0.015 UI); on every chip the model locks within 7 UI and makes no error in 1e6 bits at
  0 and +-5,000 ppm, with random jitter alone and with 0.3 UIpp at 100 MHz.
- flow: 5,499 placed instances, setup slack 0.015 / 0.094 ns and hold slack 0.034 / 0.019 ns at the slow / fast
  Liberty with a 5% derate, on the parasitics extracted from the routed wires, no route violation, 1.279 mW at tt
  (0.160 pJ/bit) with clock gating.
- Power at tt: samplers 0.144 mW, interpolators 0.837 mW, clock receivers and phase buffers 0.107 mW,
  demultiplexer and divider 0.074 mW. The slice has 1,408 FinFET instances (10,378 fins).

Each PI trims its output duty. ph0 to ph3 come from out and ph4 to ph7 from outb, so a threshold offset between
the sharpener and its replica moves half of the phases against the other half: up to 0.24 UI off their complements
on chips drawn with the specified mismatch, in a design run of the PI without the trim. A duty correction compares
the means of out and outb and moves the sharpener's bias until they match (design review, R30;
doc/design_failures.rst, Phases far apart under mismatch). On the eight drawn chips of the pi_mismatch bench at ss
(the bullet above) the complement errors are within the 0.05 UI budget and the link model makes no error on any
chip. The spacing that is left comes from the delay spread of the sharpener stages and is above the budget on
three chips, so row pi_mismatch_spacing is pending. The correction takes 0.15 mW at tt over the four PIs (against
the CI run of f4664f4) and settles within about 6 ns of power-up at ss, so the pi, model and code-latch benches start their codes after
that.

The downward steps across the quadrant crossings at 0 and 96 make a short pulse and misplaced edges at ss (design
review, R21), and the duty correction, which reads the glitch as a duty error, carries it into the next edges:
100.2 ps and 30 misplaced edges. A cell that parks every mixing cell on the line that
stays before its mux moves removes the glitch, and with the even halves it met every step row at every corner on
the PI before the duty correction, but it moved burst_placement at tt below zero and the code-latch bench cannot
yet judge its one load window a period, so it was not taken
(doc/pi_linearity.rst, Park, move, load). These rows stand in signoff/pending with their analysis, and their
attempts, three or more a row, are in doc/design_failures.rst and doc/pi_linearity.rst. The crossed corners are
in doc/crossed_corners.rst.

![closed-loop training at -5,000 ppm, transistors over the model](doc/plots/training_lane_loop.png)
![training at +5,000 ppm](doc/plots/training_tt.png)
![margin at typical](doc/plots/margin_tt.png)
![eye at typical](doc/plots/eye_tt.png)
![routed logic](doc/plots/routed_logic.png)
![channel](doc/plots/channel.png)

The eyes, training traces, margin scan and routed logic were drawn by `make plots PLOTS_RUN=...` from the same CI
run.

## Set-up on a fresh machine

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its OSDI support and
XSPICE's d_cosim with the vlnggen script, Icarus Verilog 13, Verilator, Yosys with read_slang, tclsh 8.6, GNU make,
g++ and Python 3. ASAP7 must lie under
$PDK_ROOT. Python packages come from requirements.txt into build/venv, cocotb and pyibis-ami among them.

```
make lane    # the lane at the typical corner: signoff sim signoff/rx.toml lane --corner tt_0v70_25c
make test    # unit tests (pytest, Icarus benches, lint, synthesis), then signoff run on each configuration in signoff/
```

`make lane` builds the AMI model, then prints the lane's figures and its rows. `make model` runs the block runs and
the link model at typical. `make ibis` writes the IBIS model from the ibis bench at the three corners into
build/ibis and reads it back, and `make ami` builds the AMI model into build/ami. `make unit` runs both before
the unit tests, which hold the committed ibis/prelock_rx.ibs to the regenerated one.

Longer runs are make targets outside CI, each with its results in doc/: `make lane-loop` (the closed-loop lane at
-5,000 and +5,000 ppm at the three corners, doc/lane_loop.rst), `make pi-turns` (two turns of code steps,
doc/pi_turns.rst), `make sampler-draws` (64 mismatch draws, doc/sampler_draws.rst), `make pi-mismatch` (32 clock-path draws,
doc/design_failures.rst, Phases far apart under mismatch), `make crossed` (the crossed corners,
doc/crossed_corners.rst) and `make lane-step` (doc/lane_step.rst).

`signoff` judges the project and builds nothing. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. `.ci/run`
installs what it uses, runs `make test` and fails on SIGNOFF FAIL or ERROR.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, and rx_slice.sp, which wires the slice |
| channel/ | the coupled RLGC channel, its generator and its checks |
| benches/ | lane.tcl (the lane), lane_loop.tcl (the closed-loop lane), lane_deck.tcl (the deck both share), logic_loads.sp (the routed logic's load on d16 and clk_word), model.tcl and blocks.tcl with their deck templates (block runs and the link model), pi.tcl, pi_mismatch.tcl and its deck (the clock path with drawn mismatch), sampler.tcl, logic.tcl, pi_latch.sp and crossed.tcl (crossed corners) |
| rtl/ | the logic, with rx_logic at the top (doc/logic.rst) |
| tb/ | Icarus benches of the logic, the reset test, the lane replay bench, the cocotb bench around the model and the d_cosim wrapper of the closed-loop lane |
| model/ | the link model: pulses, peak distortion and budgets, PI table and drawn chips' tables, samplers, and the word-level twin of the loop |
| measure/ | measurement code of the benches (raw files, eye, PRBS check, energy, latency, sources, block runs, noise, PI table and steps, code latch, sampler draws, clock-path draws, phases, model eye, closed-loop sources, trace, figures and model twin, results table) |
| ibis/ | the ibis bench and its decks, the IBIS generator and reader, and the generated prelock_rx.ibs (doc/ibis.rst) |
| ami/ | the AMI receiver model in C++, its .ami file and the word driver for the check against the RTL (doc/ami.rst) |
| signoff/ | rx.toml, the locked rx.limits.toml and pending |
| doc/ | the datasheet, logic, IBIS, AMI, closed-loop lane, lane time step, PI linearity, PI code stepping, PI code latch, sampler draws, crossed corners, design review, design failures and plots |
| tests/ | unit tests, cases/ and faults/ |

## The lane

The lane bench, benches/lane.tcl, runs as the sign-off bench `lane` with every leaf block as a cell. It first
makes the block runs of the model bench (benches/blocks.tcl) and the corner's params.json. rx_logic then runs in
Icarus through cocotb on the link model built from them, from reset through calibration and wake at 0 ppm to 600
words of tracking (1,260 words, seed 7), with the corner's sampler offset and noise. The lane takes the PI code and
the eight trims that the logic holds at the end, and stops unless the logic is in TRACK for the last 256 words with
calibration done and PI 0's code within 8 codes over them. The model's transmitter is placed against the bench
clocks from the PI block run's delay of ph0 at code 0, so that a code means the same phase in both. The lane then
writes the sources, builds one ngspice deck from the corner's header and cell netlist, rx_slice.sp and the channel, and runs
a 22 ns transient with KLU at a 3 ps maximum step. The sources are behavioural sources with the same corners as PWL
sources, so that they set no breakpoints, and the bench checks them against the PWL form before the run. The step
was chosen against a 1 ps run (doc/lane_step.rst). The slice powers up from zero in 100 ps, because the latches and
TSPC stages have no DC operating point that ngspice can find. The samples that the demultiplexer gives at each
clk_word edge after 1.5 ns are replayed through deser_1to2, ospd and bit_selector in Icarus. The PRBS7 checker
seeds itself from the first 7 selected bits after two reset words and compares the next 127, one full period.

| Setting | Value |
|---|---|
| Transmitter | 0.4 Vppd into a matched 100 ohm load, 50 ohm a side, 20 ps 20-80%, 150 fF pads, 0.45 V common mode |
| Victim pattern | PRBS7 (x^7 + x^6 + 1), all-ones seed |
| Neighbour a (far-end crosstalk) | PRBS9, 0.37 UI later |
| Neighbour b (near-end crosstalk) | PRBS11, 0.71 UI later, sent from the receiver end |
| Clocks | 4 GHz quadrature, rail to rail, 20 ps 20-80%, through 100 ohm |
| PI code | c from the logic on the model, so PI k holds c + 16k |
| Trims | the eight codes of offset_cal from the same run |
| Logic loads | each d16 with the logic's pin, its routed wire and 0.5 fF to clk_word and to each neighbouring bit; clk_word with 7.39 fF (benches/logic_loads.sp) |

The lane prints the codes it used, the positions of ph1 to ph7 against ph0 and of ph0 against the eye centre, and
model_eye_error_pct: the model's eye width over the same 127 bits, from its pulse responses, against the transistor
eye width. The eye is read at the sampler inputs over the compared bits. Its width is the inner opening at 0 V and its height
the largest inner opening over phase. The eye window uses the demultiplexer latency that each run measures from
sampler 4's decisions and the d16_0 captures. Energy is taken from the five supplies of the slice over whole words of
the compared bits. Row d16_flips checks every d16 bit at both clk_word edges against the level its stage drove
last.

## The closed-loop lane

The lane_loop bench, benches/lane_loop.tcl, is the lane's deck with rx_logic in it. Verilator builds the RTL and
the wrapper tb/lane_loop_logic.v into a library that ngspice's d_cosim model runs beside the transistors, so clk_word
and d16 go from the demultiplexer into the logic and pi_sel_wt and the trims come back into the slice. The code
reaches the PIs 216 ps (tt), 270 ps (ss) or 163 ps (ff) after the logic's clk_word fall, the routed logic's late
paths. After its block runs and the trims from offset_cal on the model, the bench releases reset, writes the trims and
CONTROL through the register port, raises wake at 18.5 ns and lets the far end send PRBS7 at -5,000 ppm from 0.113
UI later, with the neighbours switching. The run lasts 66 ns (528 UI) at a 3 ps maximum step with KLU. The bench
measures the first error-free word from the logic's data against the far end's bits, the errors after it, the
logic's own PRBS checker, the quadrant crossings of each PI while tracking, the integral word, the phase of the
selected sample against the eye centre and the slice's energy over the tracking words. It then runs the link
model on the same case and prints both. CI runs it at tt, and `make lane-loop` runs both offsets at every corner
(doc/lane_loop.rst).

## The model bench

benches/model.tcl runs as the sign-off bench `model` at every corner. Its block runs go through the corner's header
and cell netlist: pulse responses of the victim and both neighbours through channel, pads and front end into the
eight sampler loads; the sampler's offset, sampling instant, aperture, clock-to-output delay and trim step from
transient rounds, and a noise estimate from .noise on the integration phase alone; and one quadrant of the PI table
from a single-code stepping run through clk_rx, pi and phase_buf. They write params.json, and the link model
(`python3 -m model.run`) prints the figures of the table above. The model's loop is a word-by-word twin of the RTL.

## The interpolator bench

benches/pi.tcl runs as the sign-off bench `pi` at every corner. One PI sits behind the four clk_rx receivers, each
loaded by the muxes of the other three PIs, with phase_buf on out and outb into real sampler clock pins and the
divider on ph0. A short probe finds the PI's blend windows. The table run then loads one turn of codes with a 4 GHz
bench word clock, each code held two words (four for the first code of a quadrant) after 6 ns of code 0, and reads
the phase of each code at the 50% crossing against the ck0 source, with the code behind each edge read from the
latch nodes. It prints inl_ui (the phase less 1/64 UI a code, mean removed), step_min_lsb, codes and
spacing_error_ui. Two step runs then take clk_word from the divider and step 1, 2, 3 and 4 codes down and up
across each quadrant crossing and the wrap, with four-code steps inside the quadrants between them, the code
launched 45, 110 and 430 ps after the clk_word fall (the two ends and the middle of the window that the SDC holds).
They print the shortest pulse, the misplaced edges (more than 2 codes from the static phase of both the old and the
new code), off_code_edges (more than 1 code from the static phase of the code latched behind them) and the divider
slips. The PI's out drives a sampler clock pin and the divider's own phase buffer, and outb a sampler clock pin
and a dummy buffer, as in the slice. The hold and the time step were checked against long holds and a 1 ps run
(doc/pi_turns.rst).

## The PI mismatch bench

benches/pi_mismatch.tcl runs as the sign-off bench `pi_mismatch` at ss. After the model bench's block runs it builds
the clock path of rx_slice.sp (four clk_rx, four PIs, sixteen phase buffers, the eight samplers as clock loads and
clk_div) for a nominal chip and eight chips with delvtrand drawn on every FinFET of clk_rx, pi and phase_buf, 20 mV
over the root of the fin count from seeds 9001 to 9008. PI 0 holds codes 4, 36, 68 and 100 in turn, so every PI
meets each quadrant once. The bench prints each chip's spacing error (adjacent phases against 0.25 UI) and
complement error (ph k+4 against ph k plus 1 UI), writes draws.json, and runs `python3 -m model.draws` on it: the
link model with each PI output moved by its measured offset in each quadrant, from wake at 0 and +-5,000 ppm, and
1e6 bits a case with 0.018 UI rms random jitter alone and with 0.3 UIpp at 100 MHz. `make pi-mismatch` runs 32
draws; its one run, on eea9421, failed when a phase of draw 9 had not settled within its 4 ns window
(doc/design_failures.rst, Phases far apart under mismatch).

## The code-latch bench

benches/pi_latch.sp runs as the sign-off bench `pi_latch` at every corner. Four PIs sit on codes 16 + 16k and
15 + 16k, as in the slice, so that the weight bits and both selects load in both directions, each PI on a clk_word
of its own. A short run first times the window edges at the corner, and the sweep then places each clk_word rise
some time ahead of an opening or a closing edge of one PI's window, across the point where the guard decides
(doc/pi_latch.rst). measure/pi_latch.py counts the edges more than 2 codes from both the code before and after
their word, swallowed edges and wrong latched codes, and the shortest pulse at the phase buffers.

## The sampler bench

benches/sampler.tcl runs as the sign-off bench `sampler` at every corner. Eight samplers with delvtrand on every
FinFET, 20 mV divided by the square root of its fin count from fixed seeds, are clocked through their own phase
buffers in one deck. offset_cal runs in Icarus through cocotb against them: each time it applies new trims, ngspice
runs the eight drawn samplers at those codes with 0 V at their inputs and feeds their decisions back. The residual
offset at the final code is then read by input sweeps of 0.25 mV in both directions. The bench also prints the raw
offset, the trim step and range, the calibration fails and the noise estimate against its closed form (R7).

## The logic bench

benches/logic.tcl runs as the sign-off bench `logic` with no corners. It drives rx_logic in Icarus through cocotb,
and the link model turns the RTL's PI codes and trims into the next word's samples. Its 26 cases cover lock from
wake at 0, +-1,000 and +-5,000 ppm, 0.3 UIpp of sinusoidal jitter, bursts with idle gaps, a second burst after a
long idle at the opposite offset, calibration that succeeds and two that cannot, acquisition time-outs, reset in a
burst, the loop latency and the code trace against the model's twin. It also runs the reset test tb/tb_reset.sv.

## The flow bench

flow/flow.tcl runs as the sign-off bench `flow` with no corners. It takes rx_logic through the stock
OpenROAD-flow-scripts flow for asap7 to detailed routing (flow/config.mk, SDC flow/rx_logic.sdc in ps), with
synthesis at the slow Liberty, repair at the slow and fast Liberty after the clock tree, SLVT cells and 30% core
utilisation. It then times the routed logic at the slow and the fast Liberty, one at a time, with RC extraction
and a 5% on-chip variation derate, and takes its power at the typical Liberty on activity from the reset test. The
SDC clocks clk_word at 1 GHz, holds the launch of pi_sel_wt between 45 ps after the clk_word fall and 50 ps
before the next rise, and gives d16 the 220 to 250 ps after each clk_word edge that the transistor lane measured.
Every run synthesises, places and routes afresh, and nothing is kept between runs. Yosys gates the clocks of
flop groups that share an enable, the placement is padded by two sites, the power grid has no M2 rails, and
detailed routing takes global routing's pin access (doc/flow.rst).

## The IBIS and AMI models

The bench `ibis` sweeps rx_frontend with its sampler loads at each corner: the clamps with both pads together, the
termination pad to pad, and the differential impedance in an AC run. `make ibis` writes ibis/prelock_rx.ibs from
the three runs, with the termination as a series element between padp and padn, and reads it back through
pyibis-ami's parser against the transistor impedance at 4 GHz (doc/ibis.rst). The AMI model (ami/, doc/ami.rst)
is a GetWave receiver in C++ with the logic's edge detector, estimator, loop and bit selector, held to the RTL word
by word in the unit tests and loaded through pyibis-ami. The lane at typical runs it on the corner's pulse responses
and prints ami_eye_error_pct.

## CI

`.ci/run` on a clean clone of eea9421 took 2,487 s of wall time and 173 CPU minutes (10,420 s of user and system
time) on an 8-core machine, within the 200 allowed. `make pi-mismatch` ran beside it for part of that time. By
bench, in user and system time as each printed it: the pi_mismatch bench 1,405 s (nine clock-path runs of 1,132 s,
the model on the nine chips 198 s), the closed-loop lane at tt 1,008 s (894 s of it the transistor run, 1.69 CPU s a
simulated bit), the flow 959 s (row flow_cost), the six lane runs 384 to 430 s each (1.52 to 1.71 CPU s a simulated
bit), the pi bench 319 to 363 s a corner, the code-latch bench 227 to 241 s, the model bench 119 to 129 s, the
sampler bench 87 to 92 s and the logic bench 20 s. The four faults took 569 s of wall time and were all caught:
flow_derate_fraction by flow_derate (0.05%, routed afresh in its copy), estimator_reversal_slip by logic_bench (4
failures), pi_enable_unguarded by pi_latch_misplaced (3 edges at ss) and pi_msb_cell_halved by burst_placement
(-0.131 to -0.074 UI). The run before, of f4664f4 without the pi_mismatch bench and the duty correction, took
1,993 s and 134 CPU minutes.

`.ci/run` on a clean clone of 3f0c215, whose changes after eea9421 are documents and a comment, gave the same
results table and caught the four faults, on a slower 8-core machine: 4,592 s of wall time and 373 CPU minutes
(22,435 s), over the 200 allowed (pending, ci_cost). Every bench took about twice its CPU time there: the flow
2,748 s, the pi_mismatch bench 2,719 s, the closed-loop lane 2,163 s, the six lane runs 686 to 783 s, the pi bench
633 to 815 s a corner and the logic bench 65 s, which took 43.5 s alone on the idle machine after the run against
20 s in the run of eea9421.
