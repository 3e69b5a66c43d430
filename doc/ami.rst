AMI receiver model
==================

The AMI model is the receiver slice as a channel simulator sees it. It is a shared library with the IBIS-AMI C
interface (build/ami/prelock_rx.so, from ami/prelock_ami.cpp and ami/receiver_logic.cpp) and its parameter file
ami/prelock_rx.ami, and it carries the clock and data recovery of the logic. The front end and the pads are not in
it, because they belong to the impulse response that the simulator gives it, as the block runs give them to the
link model. `make ami` builds it with g++ -O2, and `make unit`, `make lane` and `make signoff` build it first.

What the model holds
--------------------

GetWave samples the waveform four times a bit from a local clock, one word of 32 samples at a time, and runs
the logic on each word as rx_logic does:

- ospd, bbpd, freq_estimator, loop_filter and bit_selector, with the same widths, tables, clamps and gains.
- wake_seq with calibration disabled. Wake is high from the first word, so the model passes through RESET and
  IDLE, sees wake after the two-flop synchroniser and acquires. Once the estimate is done it tracks.
- The phase interpolators as ideal 1/64-UI steps of the local clock, 128 codes a 4 GHz cycle, with sample i
  taken by PI i mod 4 at code c + 16k. The code pipeline is the logic's: the code that word n sets takes the
  late half of word n + 3 and every sample after it (the Logic note, section Pipeline and latency).
- Samplers as ideal slicers at 0 V, on the waveform interpolated linearly between its points.

The local clock runs at the bit rate times 1 + ppm / 10^6, and its first sample is at time 0 plus the initial
code. The phase accumulator is followed unwrapped, so a code that turns past 127 keeps moving the clock the same
way. Calibration, the register port, the PRBS checker, pi_encoder and the sampler offsets are not modelled.

Interface
---------

AMI_Init returns the impulse response unchanged, because the slice has no equaliser after its front end. It
fails (returns 0, with a message that begins "prelock_rx rejected") on an unknown parameter, a value out of its
range, or a sample interval longer than a quarter of the bit time.

AMI_GetWave passes the wave unchanged and writes one clock time for every bit that the bit selector gives (7, 8
or 9 a word). Each is the instant of the selected sample less half a UI, so that the simulator, which samples
half a UI after the clock time, slices at the model's own sample. The list ends with -1. A block is given at most
one clock time for each bit of its length, and any more wait for the next block. A word is run once the
waveform reaches its last sample, so the last words of a block also come with the next one. The output
parameters give the PI 0 code, the integral word and the state after the last word.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Usage
     - Value
     - Meaning
   * - AMI_Version
     - Info
     - 7.1
     -
   * - Init_Returns_Impulse
     - Info
     - True
     - the impulse response is returned unchanged
   * - GetWave_Exists
     - Info
     - True
     -
   * - Ignore_Bits
     - Info
     - 4608
     - 576 words, for wake, the 512-word acquisition time-out and the pull-in
   * - ppm
     - In
     - 0, -6000 to 6000
     - local clock against the bit rate, positive is faster
   * - pi_code
     - In
     - 0, 0 to 127
     - PI 0 code at wake, 1/64 UI
   * - gain_override
     - In
     - False or True
     - K1 and K2 from k1 and k2 in place of the estimate's
   * - k1, k2
     - In
     - 2 and 1, 0 to 7
     - gains with gain_override (eighths of a code a vote, integral units a vote)
   * - quiet_words
     - In
     - 24, 0 to 255
     - words without a slip that end the estimate as a small offset
   * - acq_timeout
     - In
     - 512, 1 to 65535
     - words of acquisition before tracking on the default gains
   * - pi_code_out, integral_out, state_out
     - Out
     -
     - PI 0 code, integral word and state after the last word of the block

The defaults are the reset values of the registers. At a positive ppm the loop raises the code, and the integral
word settles near ppm / 7.63 units.

Match with the RTL
------------------

The logic of the model is held to the RTL word by word. tb/tb_ami_words.sv wires ospd, bbpd, wake_seq,
freq_estimator, loop_filter and bit_selector as rx_logic does, with cal_enable low, and build/ami/word_driver runs
ami/receiver_logic.cpp on the same stimulus. Each stimulus line is the wake bit and a word of samples. Two words
of zeros are clocked in under reset first, so that the flops without reset in ospd and bbpd hold a defined
value. Both write one line a word, and tests/test_ami_words.py compares every field of every word: the voted edge
position, no_edge, the up and down votes, the estimator's slip and the loop filter's slip, the state, done,
small_offset, the preset and the estimator's gains, P, I, the loaded K1 and K2, centred, the selector's phase, and
data and count.

The stimuli are in tests/cases/, written by `python3 ami/make_words.py` (seed 11). Each is 640 words of PRBS7
taken four times a bit by an open-loop clock with Gaussian jitter, so the words do not follow the loop's code.

.. list-table::
   :header-rows: 1

   * - Stimulus
     - Offset
     - What it exercises
   * - ami_words_0ppm
     - 0 ppm
     - a small-offset estimate with no preset, track, an idle gap with no edges, and coast and back
   * - ami_words_plus5000ppm
     - +5,000 ppm
     - an estimate of -630 units with the high gains, slips in track, and 7- and 9-bit words
   * - ami_words_minus1000ppm
     - -1,000 ppm
     - slips in track after a small-offset estimate, coast, and the gains override (k1 4, k2 2)

Every field of every word matches on all four runs. The tests also check that the offset case estimates within
10 % of its 655 units, that a change in any compared field is found, that the generator gives the committed
files again, and that a garbled or missing stimulus fails both sides.

tests/test_ami_model.py loads the library through pyibis-ami (AMIModel, with the defaults read from the .ami
file by AMIParamConfigurator). On a clean PRBS7 at 0, +3,000 and -5,000 ppm, every bit after Ignore_Bits is
sliced correctly at the clock times, one clock time falls in each bit within 0.1 UI of its centre, the spacing
averages 1 UI and the integral word gives the offset within 15 %. It also checks that blocks of any size give the
same clock times as one block, and that bad settings are rejected.

Agreement with the transistor lane
----------------------------------

At the typical corner the lane bench runs the AMI model on the waveform that the link model builds for its own
eye: the victim and both neighbours through the pulse responses of the corner's block runs (channel, pads and
front end into the sampler loads). The AMI waveform starts 2,032 UI (16 PRBS7 periods) before the lane's, with
each pattern continued backwards over its own period, so that the model wakes, acquires and locks before the
compared bits. It starts at code 0 and 0 ppm, the lane's conditions, and finds the eye itself.

`python3 -m measure.ami_eye` folds the waveform on the model's own sampling instants, one for each of the 127
bits over which the transistor eye was read, and takes the same inner opening as the transistor eye. The width is
the opening at 0 V around the phase of the largest opening, over every labelled bit. The transistor eye is folded
on its data phase instead, so the AMI eye also loses the spread of the model's sampling instants.
ami_eye_error_pct is the difference of the two widths against the transistor width.

.. list-table::
   :header-rows: 1

   * - Figure at tt_0v70_25c
     - Value
   * - Transistor eye width (eye_width_ui)
     - 0.9662 UI
   * - Link model eye width, fixed phase
     - 0.9672 UI
   * - AMI eye width at its own clock times
     - 0.9515 UI
   * - ami_eye_error_pct
     - 1.52 % (limit 20 %)
   * - Spread of the AMI sampling instants about the transistor eye centres
     - 0.0156 UI peak to peak, -0.0001 UI mean
   * - Bit errors of the AMI over the 127 bits
     - 0

The lane was run with `signoff sim signoff/rx.toml lane --corner tt_0v70_25c` on commit 02c71d3 with no local
changes (the lane run of build/signoff/rx.sim.lane). The AMI step was then run on that run's params.json,
figures.json and tx.json by the AMI block of benches/lane.tcl, with the model and measure/ami_eye.py of the same
working tree. The whole lane was not run again with the AMI step in it. The step takes about 4 CPU seconds.

The AMI eye is 0.016 UI narrower than the link model's, which is the one-code dither of the loop at lock. Other
corners do not run the step, because the row is judged at tt only. The tt lane with doubled wire loads prints the
figure as well, and no row reads it there.

Use in pyibis-ami
-----------------

.. code-block:: python

   from pyibisami.ami.configurator import AMIParamConfigurator
   from pyibisami.ami.model import AMIModel, AMIModelInitializer

   values = dict(AMIParamConfigurator(open("ami/prelock_rx.ami").read()).input_ami_params)
   values["ppm"] = 300
   initializer = AMIModelInitializer(values)
   initializer.sample_interval = 1e-12
   initializer.bit_time = 125e-12
   initializer.channel_response = impulse          # channel, pads and front end, 1 ps a point
   model = AMIModel("build/ami/prelock_rx.so")
   model.initialize(initializer)
   wave, clocks, parameters = model.getWave(received, bits_per_call=len(received) // 125)

The clock times end at the first -1. pyibis-ami copies the whole clock buffer of every call, so with more than
one call the stale entries after each -1 must be removed, or the waveform given in one call as above.

Use in a channel simulator
--------------------------

In a channel simulator the model is an Rx [Algorithmic Model] with GetWave, and the IBIS receiver model
ibis/prelock_rx.ibs names it. Its [Model] rx_input, the model of pins 1 (padp) and 2 (padn), holds the block with
one line:

.. code-block:: text

   Executable  Linux_gcc_64  prelock_rx.so  prelock_rx.ami

A board team receives the three files as one model and uses them as follows.

- Place prelock_rx.so (build/ami/prelock_rx.so from `make ami`) and prelock_rx.ami (ami/prelock_rx.ami) in the
  folder that holds prelock_rx.ibs, under these names, because the line gives bare file names.
- Select prelock_rx.ibs, component prelock_rx, with pins 1 and 2 as the differential receiver. The simulator
  loads the library through rx_input and takes the pads, termination and clamps from the same file (the note
  IBIS receiver model).
- Run on Linux x86-64. The library is built with g++ for 64 bits, and no Windows or 32-bit build exists.
- Give a sample interval of at most a quarter of the bit time. The simulator takes the 4,608 bits to ignore from
  Ignore_Bits in the .ami file.

tests/test_ibis_link.py puts the three files in one folder, finds the library and the .ami file from the line
as pyibis-ami parses it, and runs AMI_Init through AMIModel. No commercial channel simulator is on this machine,
so the pair has been loaded through pyibis-ami only.

Limits of the model
-------------------

- The PI steps are ideal. The INL of the interpolators and the spacing error between them are not modelled.
- pi_encoder is not modelled, so a step across a quadrant crossing moves the clock at once, as the code register
  does, and not as the encoder launches it.
- The samplers have no offset, noise, aperture or metastability, and no calibration runs.
- The clock times hold the dither of the loop but no random jitter of the local clock.
