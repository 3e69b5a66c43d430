# prelock

prelock is an 8 Gb/s NRZ receiver slice for a chip-to-chip link in the style of MIPI LLI, on the ASAP7 0.7 V
predictive FinFET models. Eight StrongARM samplers take every bit four times, from eight phases made by four CMOS
phase interpolators. The logic finds the edges in the 32 samples of each 1 GHz word and picks the sample nearest
the eye centre, giving 7, 8 or 9 bits a word with no FIFO. The technique follows the letter "A fast
frequency-offset compensation technique for a digital CDR in MIPI Low Latency Interface applications" (sections
"Proposed CDR architecture" and "Proposed frequency acquisition method"). The design is pre-layout.

This first lane has every block of the data and clock path on transistors. It carries PRBS7 from a bench
transmitter through the channel and pads, with both neighbour pairs switching, and the bits are picked by the RTL
bit selector from the transistor demultiplexer's samples. The frequency-offset loop, the calibration and the model
are not built yet (see signoff/pending).

## Block diagram

```
 bench TX --pad--[ channel: RLGC, 2 neighbours ]--pad--> rx_frontend --inp/inn--> sampler x8 --d[7:0]--> tspc_demux --d16[15:0]--> RTL
                                                                                    ^ ph[7:0]                 ^ clk_2g        clk_word
 bench ck0/90/180/270 (4 GHz) --> clk_rx x4 --> pi x4 --> phase_buf x8 ------------+------> clk_div --------+------------------> RTL
                                                     ^ sel, wt (4 x 7 bits), clk_word
 RTL: deser_1to2 -> ospd -> bit_selector -> data[8:0], count
```

## Results

Every figure below is from the transistor schematic (no layout exists), measured by the lane bench over the 127
compared bits of a 176-UI run, or by the PI code-latch bench. They come from one CI run, `.ci/run` on a clean
clone of commit 7271645 on 2026-12-20 on 8 cores, whose report is build/signoff/rx/report.json. Limits are the
specification's.

| Figure | tt_0v70_25c | ss_0v665_100c | ff_0v735_0c | Limit |
|---|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 127 | 0 of 127 | 0 of 127 | 0 errors, at least 127 bits |
| Eye width at the sampler inputs | 0.9665 UI | 0.9661 UI | 0.9664 UI | at least 0.7 UI at ss |
| Eye height at the sampler inputs | 309.1 mV | 337.9 mV | 273.2 mV | at least 200 mV at ss |
| PRBS7 errors, every wire load doubled | 0 of 127 | 0 of 127 | 0 of 127 | 0 errors |
| Eye, every wire load doubled | | 0.9661 UI, 337.9 mV | | at least 0.7 UI and 200 mV |
| Energy of the slice | 0.171 pJ/bit | | | at most 1.0 pJ/bit at tt (stretch 0.6) |
| PI code-latch load, misplaced edges | 0 | 0 | 0 | 0 (project row) |
| PI code-latch load, shortest pulse | 121.5 ps | 121.0 ps | 121.1 ps | at least 110 ps (project row) |

Power at tt over the compared words (from the same run): samplers 0.156 mW, interpolators 1.064 mW, clock
receivers and phase buffers 0.085 mW, demultiplexer and divider 0.061 mW, front end under 0.1 uW. The
interpolators' 100 fF mixing capacitors account for about 0.78 mW of theirs (C V^2 f). The slice has 1,186 FinFET instances (4,334
fins). One lane run simulates 176 UI in 1,338 CPU seconds at tt, 7.6 CPU seconds a bit, with six lane runs
sharing eight cores. The cost is the BSIM-CMG device equations, evaluated about three times a 1 ps step for every
FinFET: in a deck of 2,000 inverters, 78% of ngspice's time went to loading them.

The rows that are not built yet (the model, the AMI model, the sampler and pi benches, the logic's loop, its bench
and its flow) stand in signoff/pending with their reasons. The eye at typical and the channel:

![eye at typical](doc/plots/eye_tt.png)
![channel](doc/plots/channel.png)

## Set-up on a fresh machine

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its OSDI support,
Icarus Verilog 13, Verilator, Yosys with read_slang, tclsh 8.6, GNU make and Python 3.11. ASAP7 must lie under
$PDK_ROOT. Python packages come from requirements.txt into build/venv.

```
make lane    # the lane at the typical corner: signoff sim signoff/rx.toml lane --corner tt_0v70_25c
make test    # unit tests (pytest, Icarus bench, lint), then signoff run on each configuration in signoff/
```

`signoff` judges the project and builds nothing. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. `.ci/run`
installs what it uses, runs `make test` and fails on SIGNOFF FAIL or ERROR.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, and rx_slice.sp, which wires the slice |
| channel/ | the coupled RLGC channel, its generator and its checks |
| benches/ | lane.tcl (the lane bench) and pi_latch.sp (the PI code-latch bench) |
| rtl/, tb/ | deser_1to2, ospd and bit_selector, their self-checking bench and the lane replay bench |
| measure/ | measurement code of the benches (raw files, eye, PRBS check, energy, sources) |
| signoff/ | rx.toml, the locked rx.limits.toml and pending |
| doc/ | design review, design failures and plots |
| tests/ | unit tests, cases/ and faults/ |

## The lane

The lane bench, benches/lane.tcl, runs as the sign-off bench `lane` with every leaf block as a cell. It writes the
sources, builds one ngspice deck from the corner's header and cell netlist, rx_slice.sp and the channel, and runs
a 22 ns transient at a 1 ps step. The slice powers up from zero in 100 ps, because the latches and TSPC stages have
no DC operating point that ngspice can find. The samples that the demultiplexer gives at each clk_word edge after
1.5 ns are replayed through the RTL in Icarus. The PRBS7 checker seeds itself from the first 7 selected bits after
two reset words and compares the next 127, one full period, against its own free-running prediction.

| Setting | Value |
|---|---|
| Transmitter | 0.4 Vppd into a matched 100 ohm load, 50 ohm a side, 20 ps 20-80%, 150 fF pads, 0.45 V common mode |
| Victim pattern | PRBS7 (x^7 + x^6 + 1), all-ones seed |
| Neighbour a (far-end crosstalk) | PRBS9, 0.37 UI later |
| Neighbour b (near-end crosstalk) | PRBS11, 0.71 UI later, sent from the receiver end |
| Clocks | 4 GHz quadrature, rail to rail, 20 ps 20-80%, through 100 ohm |
| PI code | c = 0, so PI k holds code 16k (sel and wt as in cells/pi.sp) |
| Trim | code 64 on every sampler (no trim) |

The eye is read at the sampler inputs over the compared bits. Its width is the inner opening at 0 V and its height
the largest inner opening over phase. Energy is taken from the five supplies of the slice over whole words of the
compared bits. The bench also prints the FinFET count, the simulated UI and the CPU seconds per simulated bit.

## CI

`.ci/run` took 1,690 s of wall time on 8 cores in the run above (28 minutes, against 30 aimed). The six lane runs
(three corners, each also with every wire load doubled) run side by side and take 1,280 to 1,500 CPU seconds each.
The PI code-latch bench takes about two CPU minutes a corner, and its fault reruns it at the three corners in 139 s.
The unit tests take under a minute. The longer sweeps of later benches will be make targets.
