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
the cells at each corner, closes the loop around it. The interpolator and the sampler have benches of their own.
The flow of the logic, IBIS, AMI and the datasheet are not built yet (see signoff/pending).

## Block diagram

```
 bench TX --pad--[ channel: RLGC, 2 neighbours ]--pad--> rx_frontend --inp/inn--> sampler x8 --d[7:0]--> tspc_demux --d16[15:0]--> RTL
                                                                                    ^ ph[7:0]                 ^ clk_2g        clk_word
 bench ck0/90/180/270 (4 GHz) --> clk_rx x4 --> pi x4 --> phase_buf x8 ------------+------> clk_div --------+------------------> RTL
                                                     ^ sel, wt (4 x 7 bits), clk_word                                               |
 RTL: deser_1to2 -> ospd, bbpd -> freq_estimator -> loop_filter -> pi_encoder ----------------------------------------------------+
      bit_selector -> data[8:0], count     prbs_checker   offset_cal -> trim codes   regs   wake_seq
```

## Results

Every figure below comes from one CI run, `.ci/run` on a clean clone of commit acd22d7 on 2026-12-21 on 8 cores,
whose report is build/signoff/rx/report.json. The lane figures are from the transistor schematic (no layout
exists), over the 127 compared bits of a 176-UI run. The model figures are from the link model on the block runs
of the same corner, with 0.018 UI rms random jitter and the measured sampler noise. Rates from the model are
estimates. Limits are the specification's; rows marked as project rows are budgets of the architecture.

| Figure | Source | tt_0v70_25c | ss_0v665_100c | ff_0v735_0c | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, bits compared | lane | 0 of 127 | 0 of 127 | 0 of 127 | 0 errors, at least 127 bits |
| Eye width at the sampler inputs | lane | 0.9661 UI | 0.9657 UI | 0.9661 UI | at least 0.7 UI at ss |
| Eye height at the sampler inputs | lane | 307.65 mV | 336.36 mV | 272.26 mV | at least 200 mV at ss |
| PRBS7 errors, every wire load doubled | lane | 0 of 127 | 0 of 127 | 0 of 127 | 0 errors |
| Eye, every wire load doubled | lane | 0.9660 UI, 307.34 mV | 0.9656 UI, 336.17 mV | 0.9665 UI, 272.30 mV | at least 0.7 UI and 200 mV at ss |
| Energy of the slice | lane | 0.171 pJ/bit | 0.128 pJ/bit | 0.200 pJ/bit | at most 1.0 pJ/bit at tt (stretch 0.6) |
| Demux latency, measured in the run | lane | 953.9 ps | 981.6 ps | 933.6 ps | |
| First good word after wake, 44 runs of 2,000 UI (92,928 bits) | model | 7 UI | 7 UI | 7 UI | at most 64 UI (stretch 16) |
| Jitter tolerance at 100 MHz, 10^6 bits at 0 and +-5,000 ppm, estimate | model | 0.45 UIpp | 0.40 UIpp | 0.45 UIpp | at least 0.3 UIpp |
| Lock dither, 246,096 bits | model | 0.063 UI | 0.089 UI | 0.072 UI | at most 0.06 UI (project row, pending) |
| Lock dither with an ideal PI table | model | 0.035 UI | 0.040 UI | 0.044 UI | for comparison |
| Offset estimate error, 6.4 x 10^6 bits (estimates absent in 6 of 8 cases) | model | 13.5% | 4.1% | 10.7% | at most 25% (project row) |
| Integral word after 10^5 words | model | 37.6 ppm | 68.1 ppm | 33.3 ppm | at most 50 ppm (project row, pending) |
| First good word with 0.17/0.33 UI spacings, 16,896 bits | model | 7 UI | 7 UI | 7 UI | at most 64 UI (project row) |
| Offset estimate with 0.17/0.33 UI spacings | model | 4.1% | 4.1% | 4.1% | at most 15% (project row) |
| Burst placement margin, bursts after the first, 34,272 bits | model | 0.0035 UI | 0.0210 UI | 0.0397 UI | at least 0 (project row) |
| Voltage margin of the peak-distortion budget | model | 114.8 mV | 126.4 mV | 99.1 mV | at least 0 at ss (project row) |
| Model eye over the lane's PRBS7 pattern | model | 0.967 UI, 307.3 mV | 0.967 UI, 335.9 mV | 0.968 UI, 272.1 mV | compared with the lane later |
| Logic bench failures, cases | logic | 0 of 26 | | | 0 failures, at least 8 cases |
| Unknown outputs after reset (Icarus) | logic | 0 | | | 0 |
| PI code-latch load, misplaced edges | pi_latch | 0 | 0 | 0 | 0 (project row) |
| PI code-latch load, shortest pulse | pi_latch | 121.5 ps | 121.0 ps | 121.1 ps | at least 110 ps (project row) |

The block runs of the model bench, in the same run: sampler offset -0.25 / -0.88 / -0.38 mV, aperture 23.8 / 26.9 /
22.5 ps, trim step 1.69 / 1.28 / 1.97 mV a code, noise estimate 1.26 / 1.57 / 1.12 mV rms, and INL of one PI
quadrant 0.017 / 0.033 / 0.041 UI, at tt / ss / ff. Power at tt: samplers 0.157 mW, interpolators 1.065 mW, clock
receivers and phase buffers 0.086 mW, demultiplexer and divider 0.061 mW, front end 4 nW. The slice has 1,186 FinFET
instances (4,334 fins).

The lock dither and the integral error miss their budgets and stand in signoff/pending. The attempts are in
doc/design_failures.rst. Most of the dither at +-5,000 ppm is the measured PI table's INL, as the ideal-table row
shows. The training trace at +5,000 ppm, the margin scan at typical, the eye at typical and the channel:

![training at +5,000 ppm](doc/plots/training_tt.png)
![margin at typical](doc/plots/margin_tt.png)
![eye at typical](doc/plots/eye_tt.png)
![channel](doc/plots/channel.png)

The eye, training trace and margin scan were drawn by `make plots` from the same CI run.

## Set-up on a fresh machine

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its OSDI support,
Icarus Verilog 13, Verilator, Yosys with read_slang, tclsh 8.6, GNU make and Python 3. ASAP7 must lie under
$PDK_ROOT. Python packages come from requirements.txt into build/venv, cocotb among them.

```
make lane    # the lane at the typical corner: signoff sim signoff/rx.toml lane --corner tt_0v70_25c
make test    # unit tests (pytest, Icarus benches, lint, synthesis), then signoff run on each configuration in signoff/
```

`make lane` prints the lane's figures and its rows. It ends with status 1 while the AMI agreement row, which the
lane cannot print before the AMI model exists, is not measured. `make model` runs the block runs and the link model
at typical.

Longer runs are make targets outside CI, each with its results in doc/: `make pi-turns` (two turns of code steps,
doc/pi_turns.rst), `make sampler-draws` (64 mismatch draws, doc/sampler_draws.rst), `make crossed` (the crossed
corners, doc/crossed_corners.rst) and `make lane-step` (doc/lane_step.rst).

`signoff` judges the project and builds nothing. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. `.ci/run`
installs what it uses, runs `make test` and fails on SIGNOFF FAIL or ERROR.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, and rx_slice.sp, which wires the slice |
| channel/ | the coupled RLGC channel, its generator and its checks |
| benches/ | lane.tcl (the lane), model.tcl and blocks.tcl with their deck templates (block runs and the link model), pi.tcl, sampler.tcl, logic.tcl, pi_latch.sp and crossed.tcl (crossed corners) |
| rtl/ | the logic, with rx_logic at the top (doc/logic.rst) |
| tb/ | Icarus benches of the logic, the reset test, the lane replay bench and the cocotb bench around the model |
| model/ | the link model: pulses, peak distortion and budgets, PI table, samplers, and the word-level twin of the loop |
| measure/ | measurement code of the benches (raw files, eye, PRBS check, energy, latency, sources, block runs, noise, PI table and steps, sampler draws, phases, model eye, results table) |
| signoff/ | rx.toml, the locked rx.limits.toml and pending |
| doc/ | logic, lane time step, PI linearity, PI code stepping, sampler draws, crossed corners, design review, design failures and plots |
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

The lane prints the codes it used, the positions of ph1 to ph7 against ph0 and of ph0 against the eye centre, and
model_eye_error_pct: the model's eye width over the same 127 bits, from its pulse responses, against the transistor
eye width. The eye is read at the sampler inputs over the compared bits. Its width is the inner opening at 0 V and its height
the largest inner opening over phase. The eye window uses the demultiplexer latency that each run measures from
sampler 4's decisions and the d16_0 captures. Energy is taken from the five supplies of the slice over whole words of
the compared bits.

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
bench word clock, each code held two words (four for the first code of a quadrant) after 3 ns of code 0, and reads
the phase of each code at the 50% crossing against the ck0 source, with the code behind each edge read from the
latch nodes. It prints inl_ui (the phase less 1/64 UI a code, mean removed), step_min_lsb, codes and
spacing_error_ui. Four step runs then take clk_word from the divider and step four codes a word across each quadrant
crossing and the wrap, with the code launched about 32, 52 and 72 ps after the clk_word fall. They print the
shortest pulse, the misplaced edges (more than 2 codes from the static phase of both the old and the new code) and
the divider slips. The hold and the time step were checked against long holds and a 1 ps run (doc/pi_turns.rst).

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

## CI

`.ci/run` took 1,318 s of wall time and 100 CPU minutes (6,012 s of user and system time) on 8 cores in the run
above. The six lane runs take 499 to 571 CPU seconds each, 2.8 to 3.2 CPU seconds a simulated bit (3.13 at tt).
The model bench takes 183 to 200 CPU seconds of ngspice and about 90 of the model a corner, the logic bench 85 CPU
seconds, the PI code-latch bench about two CPU minutes a corner, and the three faults 511 s of wall time.
