Logic
=====

The logic is synthesisable SystemVerilog in rtl/, clocked by clk_word at 1 GHz, with 8 UI in each word. Every
word it takes 32 samples from the demultiplexer, picks 7, 8 or 9 data bits from them, and moves the phase
interpolators by a bang-bang loop with a frequency preset. At power-up it trims the eight samplers. rx_logic is the
top, and the modules below it are:

- reset_sync, the logic reset.
- deser_1to2, ospd and bit_selector, the data path. The selector centres sample 0 while the loop tracks.
- bbpd, freq_estimator, loop_filter and pi_encoder, the loop.
- offset_cal, wake_seq and regs, calibration, sequencing and the register port.

All arithmetic is integer. A PI code is 1/64 UI, and 128 codes are one 4 GHz cycle. The phase accumulator P (15
bits) and the integral word I (11 bits, -1023 to 1023) are in units of 1/256 code, so 1 unit a word is 7.63 ppm.
The code is c = P[14:8], and PI k runs at code c + 16k. A higher code samples later.

Normal operation
----------------

After reset the logic calibrates the samplers on the idle line and waits in IDLE. On the first wake it acquires.
The PIs are held while freq_estimator watches the voted edge position for two slips in the same direction, and the
bit selector recovers data as usual. The estimate presets I and chooses the gains, and the loop then tracks. In
track each word gives one early or late vote, and P moves by I plus 32 K1 units a vote, clamped at 4 codes a word.
When wake falls the loop coasts. It ignores the votes, and P keeps turning at I. The next wake tracks at once from
the kept I, and the estimator does not run again until reset.

The loop first pulls sample 0 in to the eye centre with a proportional gain of K1_PULL = 16 eighths (2 codes a
vote) in place of K1, and I holds meanwhile, because these votes come from the phase error and not from the
frequency. The loop counts as centred from the first word in track whose vote has the opposite sign to the last
vote in track and whose edges sit in class 2 or 3, so that sample 0 is within about 0.25 UI of the eye centre. A
reversal in class 0 or 1 is ignored, because there sample 0 sits near the data edge, where the detector's votes
change sign without the loop being centred. The flag holds through coast and later bursts and is cleared only by
reset and on entry to ACQUIRE.

Once centred, the loop uses K1 from the estimate, and the integral moves by K2_FAST = 4 units a vote for the next
32 words in track, then by K2. The fast words take up an estimate's error, or most of a small offset, within a
first burst. The count of fast words holds through coast. gain_override replaces K1 and K2 in every phase, the
pull-in and the fast words included.

The fast gear is kept short and slow because the pull-in runs sample 0 about 0.15 UI past the centre before the
reversal is seen, and the fast integral takes that phase error up as frequency. At -5,000 ppm the estimate's K1 of
2 eighths cannot bring the phase back alone, so the votes keep one sign for about 30 words after centring. With 6
units for 48 words, or 4 units for 96, the integral ends a first burst about 70 units (530 ppm) high, and the next
burst sits up to 0.22 UI off centre at ss. A smaller gain in turn leaves more of a small offset to later
bursts. Bursts at +1,000 ppm centre late in their first burst, and at tt the second then sits up to 0.16 UI off
centre with 4 units a vote, against 0.11 UI with 6.

An estimate can be absent, or off by more than the proportional path can follow (K1 = 3 is 0.375 code a word,
about 1,500 ppm). Sinusoidal jitter at 100 MHz, for example, turns the edges back inside the quiet window, so a
5,000 ppm offset reads as small. In track the loop filter therefore watches the voted edge position with a move
detector of its own, built like the estimator's. A move is a change of the position held for two words with
edges, and a slip is a move to a neighbouring class in the same direction as the move before it. A slip is 0.25 UI
(16 codes, 4096 units) of phase lost since that move, so it adds the smaller of 4096 / max(N, 4) and SLIP_LIMIT
units to I, where N is the number of track words from the move before to this one, at most 256. The sign is
positive when the edges moved later.
A reversal only takes the new direction, and a jump of two classes clears it. The detector is cleared at the
estimator clear and on every entry into track, so that each burst starts afresh, and it holds through coast.

Two kinds of move are not frequency, and the detector is built to ignore them.

- The pull-in moves the edges in one direction, and its last move would carry that direction past the centre, so
  that the first move after centring read as a slip. The word that centres the loop therefore clears the
  direction, and keeps the held position, so the first slip needs two moves after centring. A slip found before
  the loop is centred is never taken.
- Wake is seen two words late, so the last track words of a burst carry idle line, whose random positions can
  make a held move and a slip. A correction therefore waits two words in a two-stage register (value and valid)
  and is added to I only if the loop still tracks in the word where it falls due. Any word outside track empties
  the register. The delay of a frequency correction by two words does not matter.

A due correction adds in the same edge as that word's vote, within the clamp of I. gain_override does not change
the slip correction.

SLIP_LIMIT is 16 units, and 4096 / 256 is 16 as well, so every slip adds 16 units (122 ppm) whatever N is, and
synthesis removes the count of N. The wait drops a slip found in the last two track words of a burst only. In the
model up to four track words follow the word with the burst's last bit, because of the channel delay, the
synchroniser and the word in which wake_sync falls, which still tracks. A slip found in the first two of them
still reaches I. At 64 units such slips at -5,000 and -1,000 ppm put a later burst up to 0.18 UI off centre at
tt, so the limit stays at 16. The pull-in gain stays at 16 eighths, because 32 eighths overshoots further past the
centre and the fast integral takes up the overshoot as frequency.

The bit selector's centring rule acts only while the loop tracks and is centred, because before that it would move
a good selector phase off centre.

A burst may end before the estimate does. Wake falling in ACQUIRE then ends the acquisition with I = 0 and the
reset gains (K1 = 2, K2 = 1), and the loop coasts, so every later burst tracks from its first word.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 7 16 55

   * - Port
     - Direction
     - Width
     - Clock edge
     - Meaning
   * - clk_word
     - in
     - 1
     -
     - Word clock from the divider, which has no reset.
   * - rst_n
     - in
     - 1
     - asynchronous
     - Logic reset, active low.
   * - wake
     - in
     - 1
     - asynchronous
     - Wake from the link layer, taken through two flops.
   * - d16
     - in
     - 16
     - falling, then rising
     - Sampler outputs from the demultiplexer. d16[n] comes from sampler (n + 4) mod 8. The early half of a word
       is taken on the falling edge and the late half on the rising edge.
   * - reg_addr
     - in
     - 6
     - rising
     - Register address.
   * - reg_wdata
     - in
     - 16
     - rising
     - Write data.
   * - reg_write
     - in
     - 1
     - rising
     - Write strobe.
   * - reg_rdata
     - out
     - 16
     - none
     - Read data, combinational from reg_addr.
   * - data
     - out
     - 9
     - rising
     - Recovered bits, data[0] earliest. Bits at and above count are 0.
   * - count
     - out
     - 4
     - rising
     - Number of valid bits: 7, 8 or 9, and 0 until the first word with edges.
   * - pi_sel_wt
     - out
     - 28
     - falling
     - PI k in bits [7k+6:7k] as {sel1, sel0, wt[4:0]}. Straight from flops.
   * - trim
     - out
     - 56
     - rising
     - Trim code of sampler j in bits [7j+6:7j], 64 for no trim. Through the judge offset and the override mux.
   * - state
     - out
     - 3
     - rising
     - wake_seq state (see below).
   * - cal_fail
     - out
     - 1
     - rising
     - Calibration has finished and at least one sampler failed.
   * - acq_timeout
     - out
     - 1
     - rising
     - Acquisition ended by its time-out, held until reset.

Pipeline and latency
--------------------

Word n is the 32 samples that the samples register holds after rising edge n, and everything that reads it is
combinational in cycle n. From a word to the samples taken at the code it causes is 3 words, as the design review
(R1) asks.

- At rising edge n, samples holds word n, and ospd and bbpd vote on it.
- At rising edge n + 1, P, I, the estimator, wake_seq and the selector's data and count take their values from
  word n.
- At falling edge n + 1.5, pi_encoder registers sel and wt of all four PIs from the new c.
- At rising edge n + 2, each PI latches the bus inside its own window in the high half of clk_word.
- The new code sets the late half of word n + 3 (taken at rising edge n + 3) and every later sample.

The PRBS checker reads the selector's output, so it counts the bits of word n at rising edge n + 2.

State machine
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 14 68

   * - Code
     - State
     - Loop
     - Leaves to
   * - 0
     - RESET
     - hold
     - CAL if cal_enable is set, else IDLE, after one word. The state resets here.
   * - 1
     - CAL
     - hold
     - IDLE when cal_enable is cleared, before anything else. IDLE when offset_cal is done without fail.
       CAL_FAIL on fail, or when the word count in CAL reaches CAL_TIMEOUT, which also sets the cal_timeout
       flag.
   * - 2
     - CAL_FAIL
     - hold
     - CAL on a recalibrate write. Wake is ignored, so the loop never tracks with untrimmed samplers (R11).
   * - 3
     - IDLE
     - hold
     - ACQUIRE on wake. IDLE lies only between calibration and the first wake.
   * - 4
     - ACQUIRE
     - hold
     - COAST on wake low, before anything else, loading I = 0, K1 = 2 and K2 = 1 without setting acq_timeout.
       TRACK when the estimator is done, loading the preset and gains. TRACK when the word count in ACQUIRE
       reaches ACQ_TIMEOUT, loading I = 0, K1 = 2 and K2 = 1 and setting acq_timeout.
   * - 5
     - TRACK
     - track
     - COAST on wake low.
   * - 6
     - COAST
     - coast
     - TRACK on wake high.

Decisions in a cycle use that cycle's state and the synchronised wake, and take effect at the next rising edge.
The estimator is cleared on the edge that enters ACQUIRE and runs only in ACQUIRE, so the first word it sees is
the first word in ACQUIRE. One timer serves both time-outs. It is cleared on every change of state and counts the
words spent in CAL or ACQUIRE, and a state times out in the word where the timer plus 1 reaches its limit.

Frequency estimate
------------------

A slip is a move of the voted edge position to a neighbouring class, held for two words, in the same direction as
the move before it. The first move, and any reversal, sets a new reference, and a jump of two classes clears the
direction. At the second slip after the reference, with N words from the reference,
preset = floor(8192 / max(N, 8)) units, positive when the edges moved later. With no slip for quiet_words words
(register 0x06, 24 words or 192 UI at reset, 0 taken as 1) the estimate is small, and the preset is 0. Because
the reference and the first slip must both come within 192 UI of the start, offsets under about 1,300 ppm always
read as small, those over about 2,600 ppm never do, and those between depend on where the edges start. A small
offset is left to the integral path. I is loaded with the preset clamped to +-1023, because N = 8 gives 1024. The
gains come from one table in freq_estimator, and the same table is in model/loop.py.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Magnitude of the preset (units)
     - K1 (eighths of a code)
     - K2 (units a vote)
   * - 0 to 130, or small
     - 3
     - 1
   * - 131 to 392
     - 3
     - 1
   * - 393 and over
     - 2
     - 1

The top row has the smallest K1. At 5,000 ppm the data move 0.04 UI against the samples while a code is held for
a word, which blurs the detector, and a larger step there raises the lock dither.

N is at most twice quiet_words, so at most 510 words, because each slip comes within quiet_words words of the
slip before it or of the clear, and the reference comes after both. We use a 512-entry reciprocal table in place
of a divider, which would be about 120 gates deep and miss the 1 ns cycle.

Calibration
-----------

offset_cal trims all eight samplers at once on the idle line. Each of 7 trials sets one code bit, MSB first, waits
4 words for the trim to settle and counts the ones of each sampler over 64 words (256 samples). A bit is kept when
the count is over 128. The result r is then judged at r - 3 and r + 3 (clamped to 0 and 127), each with its own
settle and count. A sampler fails when r is 0 or 127, when r - 3 gives 144 ones or fewer, or when r + 3 gives 112
or more. A calibration that passes spends 612 words in its nine rounds and one more in CAL before IDLE.

Register map
------------

The port writes on the rising edge of clk_word and reads combinationally. Unlisted addresses read 0, and writes to
read-only addresses are ignored.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 10 8 48

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x00
     - cal_enable
     - 0
     - 1
     - RW
     - Calibrate after reset. A write of 0 stops a calibration under way, and the trims are then set with
       trim_override.
   * - 0x00
     - gain_override
     - 1
     - 0
     - RW
     - The loop uses K1 and K2 from 0x02 in place of its own.
   * - 0x00
     - pi_override
     - 2
     - 0
     - RW
     - pi_encoder takes the code in 0x03. P keeps running.
   * - 0x00
     - trim_override
     - 3
     - 0
     - RW
     - The trims come from 0x08 to 0x0b.
   * - 0x01
     - recalibrate
     - 0
     - 0
     - W
     - Pulse. Leaves CAL_FAIL for CAL. Reads 0.
   * - 0x01
     - prbs_clear
     - 1
     - 0
     - W
     - Pulse. Clears the PRBS error counter. Reads 0.
   * - 0x02
     - K1, K2
     - 2:0, 6:4
     - 2, 1
     - RW
     - Override gains.
   * - 0x03
     - pi_code
     - 6:0
     - 0
     - RW
     - Override code.
   * - 0x04
     - cal_timeout
     - 15:0
     - 1024
     - RW
     - Words allowed in CAL.
   * - 0x05
     - acq_timeout
     - 15:0
     - 512
     - RW
     - Words allowed in ACQUIRE.
   * - 0x06
     - quiet_words
     - 7:0
     - 24
     - RW
     - Words without a slip after which the estimate is small. 0 acts as 1.
   * - 0x08 to 0x0b
     - trim codes
     - 6:0, 14:8
     - 64, 64
     - RW
     - Override trims. Address 0x08 + m holds sampler 2m in 6:0 and sampler 2m + 1 in 14:8.
   * - 0x10
     - status
     - 15:0
     - 0
     - R
     - state (2:0), cal_done (3), cal_fail (4), cal_timeout (5), acq_timeout (6), locked_once (7),
       estimate done (8), estimate small (9), prbs_lock (10), wake_sync (11), selected phase (13:12),
       centred (14).
   * - 0x11
     - cal fail mask
     - 7:0
     - 0
     - R
     - Bit j set when sampler j failed.
   * - 0x12
     - estimate
     - 15:0
     - 0
     - R
     - The preset in units, signed, 0 until the estimate is done or when it is small.
   * - 0x13
     - I
     - 15:0
     - 0
     - R
     - Integral word, signed.
   * - 0x14
     - P
     - 14:0
     - 0
     - R
     - Phase accumulator of the loop, with c in 14:8. Not changed by pi_override.
   * - 0x15
     - K1, K2
     - 2:0, 6:4
     - 2, 1
     - R
     - Gains loaded by the loop.
   * - 0x16
     - PRBS errors
     - 15:0
     - 0
     - R
     - Saturating count.
   * - 0x18 to 0x1b
     - calibration codes
     - 6:0, 14:8
     - 64, 64
     - R
     - Search codes during CAL, then the results, packed as at 0x08.

Reset
-----

rst_n asserts the internal reset at once. The release passes two synchroniser flops and a count of 8 words, so the
internal reset rises on the 10th rising edge of clk_word after rst_n, and wake_seq spends the next word in RESET.
The divider that makes clk_word has no reset, so the logic never stops its own clock (R6). Every flop that feeds an
output is cleared asynchronously, except the bit selector's, which keeps its synchronous reset and is driven from a
second flop of the same timing, so no net is both. deser_1to2 and the last-sample flops of ospd, bbpd and
bit_selector have no reset, because they are refilled every word.

tb/tb_reset.sv checks this with clk_word from a divider model that starts in a seeded state and runs through reset.
rst_n is asserted at time 0 and again at a seeded point mid-run, and released off the clock grid. The line is idle
through calibration and then carries drifting PRBS7 with wake high, a gap and a second wake, so each release runs
through CAL, IDLE, ACQUIRE, TRACK and COAST. From 8 words after each release every output bit is checked for X or Z
on both edges of clk_word, with reg_addr stepping through every address. The bench prints unknown_outputs and
reset_words_checked, and first proves on undriven signals that its check sees X and Z.

Crossing to the PIs
-------------------

pi_sel_wt is launched on the falling edge of clk_word from flops with no logic after them (R3). The SDC must hold
the launch inside the low half of clk_word, while each PI latch is open only in the high half, so the bus is still
while any latch is open. The path from P to these flops is a half cycle and holds only the adder for c + 16k and
the override mux. The encoding is Gray coded in the quadrant, with the weight counting down in odd quadrants, so
the quadrant select changes only where the leaving input has zero weight.

The trims are formed by logic after their flops, so they can glitch when a code changes. That happens only at the
start of a calibration round, 4 words before any count, or on a register write.

Tests and size
--------------

``make rtl-test`` runs tb_bit_selector, tb_logic and tb_reset in Icarus, lints every module with Verilator -Wall
and synthesises each module and rx_logic in Yosys, failing on any latch. tb_logic holds hand-made cases with known
answers for every new module, the pull-in, the centred flag, the integral gear, the slip correction (also on a
second loop_filter with a limit of 512 units, where the correction follows N), the quiet window, the centring rule
and a top-level case that checks calibration, acquisition, the latency above and the code override. The slip
cases include the two-word wait of a correction, its drop when the loop leaves track before it is due, and the
direction forgotten when the loop centres, also in a word that holds a move.

The logic bench (benches/logic.tcl, run by sign-off as the command bench ``logic``) drives rx_logic in Icarus
through cocotb (tb/test_rx_logic.py) and closes the loop around the link model of model/link.py at tt, with the
parameters in tests/cases/model_tt_params.json. Each half word it turns the RTL's trims and the PI codes decoded
from pi_sel_wt into the next d16 half. The code on the bus at rising edge k sets the late half taken at rising edge
k + 1 and the early half after it, as the PIs would latch it. Beside the RTL, the twin in model/loop.py takes the
same samples, and every word its P, I, state, selected phase, data, count and centred flag must equal the RTL's.
The cases and their pass rules are these.

- Lock from wake at 0, +-1,000 and +-5,000 ppm with 0.018 UI rms random jitter, 2,000 UI after the wake: the first
  good word within 64 UI, no error after it, TRACK at the end, and the estimate within 25% with the right sign, or
  absent below 0.5 UI over the quiet window (2,604 ppm at 24 words).
- 0.3 UIpp of sinusoidal jitter at 100 MHz at 0 and +5,000 ppm: at least 2,000 clean words after the first good
  word.
- Six 600-UI bursts with 200-UI gaps at 0, +-200, +-1,000 and +-5,000 ppm: in every burst after the first, from
  64 UI after its first bit, the selected sample within 0.125 UI plus the PI table's spacing error of the eye centre
  and no bit wrong, repeated or dropped. The word in which a burst ends is left out, as in the model's figure.
- A second burst 5,000 UI after the first, with the far end's offset turned from +5,000 to -5,000 ppm: no error in
  the second burst from 64 UI after its first bit.
- Calibration with seeded offsets within +-60 mV: no fail, and every residual within 1.5 trim steps. One sampler at
  100 mV, which lies inside the tt trim range and must be trimmed, and one beyond the range, which must fail with
  only its own bit in the mask. PRBS on the line during calibration, which must fail every sampler. After a fail,
  a wake never reaches TRACK.
- The acquisition time-out, on 0.4 UIpp of wander at 20 MHz with a 255-word quiet window and on a line held at one
  level: TRACK after exactly the time-out with I = 0, K1 = 2, K2 = 1 and acq_timeout set.
- A reset in the middle of a burst, held until the burst ends: calibration, a new acquisition and a clean run to
  the end of the next burst.
- One early vote on hand-made words in TRACK: P moves at rising edge n + 1, the bus at the falling edge after, and
  the first samples at the new code are the late half of word n + 3, as in model/sim.py.
- The RTL's codes over the lock at +5,000 ppm and the bursts at -1,000 ppm against the model's own closed loop
  (model/sim.py around the twin) from the last words before the wake: identical every word.

The bench prints failures, cases (the cocotb cases and tb_reset) and tb_reset's unknown_outputs, and one line per
case on stderr.

Yosys synth gives these generic cell counts.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15

   * - Module
     - Cells
     - Flops
   * - offset_cal
     - 1569
     - 149
   * - regs
     - 736
     - 113
   * - freq_estimator
     - 686
     - 39
   * - loop_filter
     - 505
     - 53
   * - prbs_checker
     - 446
     - 33
   * - bit_selector
     - 253
     - 16
   * - ospd
     - 243
     - 1
   * - wake_seq
     - 214
     - 24
   * - bbpd
     - 108
     - 2
   * - pi_encoder
     - 52
     - 26
   * - deser_1to2
     - 48
     - 48
   * - reset_sync
     - 19
     - 7
   * - rx_logic
     - 4733
     - 505
