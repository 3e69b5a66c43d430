Sampler mismatch draws
======================

The sampler bench draws threshold mismatch into the StrongARM sampler, lets the RTL offset_cal trim each drawn
sampler as it would in the slice, and reads the offset that is left. The specification holds the worst residual
of eight samplers to 15 mV. CI runs eight draws at every corner, and `make sampler-draws` repeats the same flow
with 64 draws.

Bench
-----

ASAP7 has no mismatch model, so every FinFET of the sampler gets its own `delvtrand`: all 28 devices, the trim
varactors, the trim6 inverter and the SR latch included. The value is Gaussian with a sigma of 20 mV divided by
the square root of the device's fin count, drawn in netlist order from Python's `random.Random(7001 + d)` for
draw d. The draws are the same at every corner. Each draw becomes a copy of the sampler subcircuit read from the
netlist that signoff supplies, and every value goes into draws.json in the run folder.

A positive `delvtrand` lowers the magnitude of the threshold of both device types by its own value. In a DC test
of one-fin lvt devices at 0.35 V of gate drive, +50 mV took the NMOS threshold from 288 to 238 mV (drain current
from 6.4 to 10.9 uA) and the PMOS threshold from -253 to -203 mV (drain current from 4.8 to 8.3 uA). In the
sampler at tt, +10 mV on Nin_p alone moved the trip point at code 64 from -0.28 to -10.34 mV, which is the
input-referred shift the sign predicts. The unit tests repeat the DC test.

Eight drawn samplers share one deck. Each has its own phase_buf, fed through 100 ohm from one 4 GHz bench clock
with 20 ps edges, its own inputs through 25 ohm a leg at the 0.45 V common mode, and its own static trim
sources. Its outp drives a one-fin inverter in place of the retiming flop of tspc_demux, and outn only its own
wire. The deck runs at a 2 ps maximum step with Gear integration and SPARSE.

Calibration runs offset_cal in Icarus under cocotb. Whenever the RTL applies new codes, ngspice runs the eight
samplers for three clock cycles at zero differential input, and the last two decisions of each sampler are
repeated into the 256 samples of the count. Transient devices are noiseless, so the decisions at a code repeat
exactly. A sampler whose trip point lies within its own hysteresis of zero alternates and counts 128. The codes,
the done flag and the judge's fail mask are taken from the RTL.

The residual is then read at each sampler's calibrated code by input sweeps. Each sweep starts from a preset
decision (-250 or +250 mV) and walks toward the trip point, three levels a round, and only its first change
counts. The sampler remembers its last decision, so the residual is swept both ways and is the larger magnitude
of the two trip points.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Code
     - Direction
     - Resolution
   * - residual
     - calibrated
     - after a low and after a high decision
     - 0.25 mV
   * - raw
     - 64
     - after a low decision
     - 0.5 mV
   * - trim range
     - 0 and 127
     - after a low decision
     - 3 mV

The noise estimate is the .noise run of the model bench (integration phase alone, tail at its mean evaluation
current, latch pair replaced by its capacitance), biased from the residual sweeps of the first eight draws. The
first draw is also swept alone at 1 ps and at 2 ps with a 0.0625 mV resolution, and the bench prints the larger
move of its two trip points.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - residual_offset_mv
     - worst absolute residual over the draws
   * - draws
     - samplers drawn
   * - raw_offset_mv
     - worst absolute trip point at code 64
   * - hysteresis_mv
     - largest difference of the trip points after a high and after a low decision
   * - trim_step_mv
     - mean of (trip at 127 - trip at 0) / 127, with its smallest and largest draw
   * - trim_range_code0_mv, trim_range_code127_mv
     - trip at code 0 and at 127 less the trip at 64, the draw of least reach
   * - cal_fail
     - draws whose fail bit offset_cal set
   * - noise_mv_rms
     - input-referred noise over the integration window, an estimate, with the closed form 4kT/(gm T)
   * - step_check_trip_shift_mv
     - move of the first draw's trip points between 1 ps and 2 ps
   * - finfets, simulated_ns, finfet_ns, cpu_seconds
     - size of the eight-sampler deck, time simulated over every run, and the bench's CPU
   * - spice_analysis_seconds
     - ngspice's own analysis time over every run, which also counts waiting on a busy machine

Cost
----

A corner of the CI bench takes about 8.9 ns of calibration runs (nine runs of three cycles), 17 ns of sweeps in
four rounds and 18 ns of single-sampler step checks, 7,600 FinFET-nanoseconds in all. With the three corners
running side by side it took 196 to 206 CPU seconds a corner, about 0.026 CPU seconds per FinFET-nanosecond. KLU
gave no gain on this deck. The 64-draw run took 1,320 to 1,460 CPU seconds a corner, three groups of eight at a
time.

Results
-------

The runs were made on 2026-12-21 from the working tree that became commit 9ed4cdc, whose sampler cell and sweeps
are the same. The figures come from the
transistor schematic with the sampler and phase_buf cells as signoff supplies them.

Eight draws (the CI bench, `signoff sim signoff/rx.toml sampler`):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Worst residual offset
     - 3.375 mV
     - 2.375 mV
     - 2.875 mV
   * - Worst raw offset (code 64)
     - 21.9 mV
     - 20.8 mV
     - 21.6 mV
   * - Largest hysteresis
     - 0.25 mV
     - 0.5 mV
     - 0.5 mV
   * - Trim step, mean (range of draws)
     - 1.81 (1.74 to 1.88) mV
     - 1.52 (1.46 to 1.57) mV
     - 2.14 (2.05 to 2.21) mV
   * - Trim reach at codes 0 and 127
     - -111.4 and +109.6 mV
     - -92.3 and +91.6 mV
     - -129.4 and +130.6 mV
   * - Calibration fails
     - 0 of 8
     - 0 of 8
     - 0 of 8
   * - Noise estimate (closed form)
     - 1.46 (1.40) mV rms
     - 1.77 (1.72) mV rms
     - 1.35 (1.26) mV rms
   * - Trip shift, 1 ps against 2 ps
     - 0.06 mV
     - 0 mV
     - 0.25 mV
   * - CPU
     - 202 s
     - 196 s
     - 206 s

64 draws (`make sampler-draws`, draws 0 to 63):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c
     - ss_0v665_100c
     - ff_0v735_0c
   * - Worst residual offset
     - 3.375 mV (draw 2)
     - 2.375 mV (draw 5)
     - 3.125 mV (draw 50)
   * - Mean residual, 90th percentile of its magnitude
     - -1.19 mV, 2.13 mV
     - -1.34 mV, 2.13 mV
     - -1.23 mV, 2.13 mV
   * - Residuals below 1, 1 to 2, 2 to 3 and over 3 mV
     - 26, 29, 8, 1
     - 14, 42, 8, 0
     - 27, 26, 9, 2
   * - Worst raw offset (code 64)
     - 42.6 mV
     - 44.4 mV
     - 41.8 mV
   * - Raw offset, mean and standard deviation
     - 0.06 and 15.0 mV
     - -0.89 and 15.6 mV
     - -0.16 and 14.8 mV
   * - Largest hysteresis
     - 0.25 mV
     - 1.25 mV
     - 0.5 mV
   * - Trim step, mean
     - 1.81 mV
     - 1.51 mV
     - 2.13 mV
   * - Trim reach at codes 0 and 127, least of the draws
     - -105.1 and +106.9 mV
     - -88.6 and +90.4 mV
     - -123.1 and +124.9 mV
   * - Calibrated codes
     - 50 to 93
     - 46 to 99
     - 54 to 89
   * - Calibration fails
     - 0 of 64
     - 0 of 64
     - 0 of 64
   * - CPU
     - 1,463 s
     - 1,324 s
     - 1,375 s

Observations
------------

- No draw failed calibration at any corner. The worst raw offset of the 64 draws is 44.4 mV (ss), well inside the
  least trim reach of the same corner, so the fail path of the judge was not exercised by these draws.
- Every residual is negative. The search keeps a bit while the count is over half, so it ends on the highest code
  whose trip point is below zero, and the residual lies between minus one step and zero. It reaches almost two
  steps where the varactor DAC has a large step at a carry (draw 2 at tt: 55 gives -3.4 mV and 56 already
  trips above zero). Removing half a step of this bias would take a change of offset_cal and is not proposed
  here, because the worst residual is a fifth of the limit.
- The samplers show memory. A high decision makes the next one less likely to go high, so the trip point after a
  high decision lies above the one after a low decision, by up to 1.25 mV at ss. Some codes during calibration
  gave alternating decisions at zero input for the same reason.
- The raw offsets barely move across corners, because the threshold mismatch of the input pair dominates them.
  Their spread is about 15 mV rms, against 14 mV for the input pair alone.
- A short transient proves no noise behaviour. The counts in calibration are those of a noiseless sampler, and
  the noise estimate stands apart from them.
