import math

import cocotb
import numpy as np

import logic_bench as B
from model import figures as F
from model import loop
from model.sim import Lane

LOCK_UI = 2000
LOCK_FIRST_GOOD_UI = 64
SJ_WORDS = 2000
BURST_UI = 600
GAP_UI = 200
BURSTS = 6
SETTLE_UI = 64
LONG_IDLE_UI = 5000
CAL_SEED_MV = 60
TRACE_FIRST = B.WAKE_AT - 8          # the model's own loop starts here, in IDLE

# Runs kept for the trace comparison with the model's loop.
RUNS = {}


def corner():
    return B.Corner.get()


def data_words(ui, ppm=0):
    return int(math.ceil(ui / 8 * (1 + abs(ppm) * 1e-6)))


def finish(dut, name, passed, figures):
    line = B.write_case(name, passed, figures)
    dut._log.info("%s: %s %s", name, "pass" if passed else "FAIL",
                  {key: item for key, item in line.items() if key not in ("case", "passed")})
    assert passed, f"{name}: {figures}"


def twin_clean(run):
    return run.mismatch_count == 0 and run.twin_words > 0


async def closed_loop(dut, name, transmitter, words, wake=None, mismatch=None, writes=None, resets=None,
                      snapshot_words=()):
    run = B.Run(name, words, link=B.link_for(corner(), transmitter, mismatch), transmitter=transmitter,
                wake=B.wake_of(transmitter, words + 4, corner().params.ui) if wake is None else wake,
                writes=writes or {}, resets=resets or {}, snapshot_words=set(snapshot_words))
    await B.simulate(dut, run)
    RUNS[name] = run
    return run


def words_in(run, state, first=0):
    return np.flatnonzero(run.column("state", first) == state) + first


# 1. LOCK FROM WAKE
@cocotb.test()
@cocotb.parametrize(ppm=[0, 1000, -1000, 5000, -5000])
async def lock(dut, ppm):
    name = f"lock {ppm:+d} ppm"
    words = B.WAKE_AT + data_words(LOCK_UI + 16, ppm) + 4
    transmitter = B.transmitter_for(corner(), ppm, 11 + ppm // 1000, B.WAKE_AT, data_words(LOCK_UI + 64, ppm) * 8)
    run = await closed_loop(dut, name, transmitter, words, snapshot_words=[TRACE_FIRST])
    case = run.case()
    good, bad_words, _ = F.lock_result(case, corner().centre, LOCK_UI)
    estimate_ok, estimate_ppm, reach = B.estimate_rule(run, ppm)
    state = run.shown[-1]["state"]
    passed = (good is not None and good <= LOCK_FIRST_GOOD_UI and estimate_ok and state == B.TRACK
              and twin_clean(run))
    finish(dut, name, passed, {"first_good_word_ui": good, "estimate_ppm": estimate_ppm,
                               "estimate_may_be_absent_below_ppm": round(reach), "state": loop.STATE_NAMES[state],
                               **B.twin_summary(run)})


# 2. SINUSOIDAL JITTER
@cocotb.test()
@cocotb.parametrize(ppm=[0, 5000])
async def sinusoidal_jitter(dut, ppm):
    name = f"jitter 0.3 UIpp at 100 MHz, {ppm:+d} ppm"
    words = B.WAKE_AT + SJ_WORDS + 30
    slots = data_words((SJ_WORDS + 40) * 8, ppm) * 8
    transmitter = B.transmitter_for(corner(), ppm, 31 + ppm // 1000, B.WAKE_AT, slots, sj_uipp=0.3)
    run = await closed_loop(dut, name, transmitter, words)
    case = run.case()
    good, _, _ = F.lock_result(case, corner().centre, slots)
    last_slot = int(np.max(B.bit_map(case, corner())[1]))
    clean_words = None if good is None else (min(last_slot, slots) - good) / 8
    passed = good is not None and clean_words >= SJ_WORDS and twin_clean(run)
    finish(dut, name, passed, {"first_good_word_ui": good, "clean_words_after": clean_words, **B.twin_summary(run)})


# 3. BURSTS (R9)
def burst_figures(run, bursts):
    case = run.case()
    allowed = 0.125 + corner().spacing_error
    worst, errors, per_burst = 0.0, 0, []
    for first, length in bursts[1:]:
        place = B.placement(case, corner(), first + SETTLE_UI, first + length)
        wrong, bits, _ = B.window_errors(case, corner(), first + SETTLE_UI, first + length)
        per_burst.append((None if place is None else round(place, 3), wrong))
        worst = None if (place is None or worst is None) else max(worst, place)
        errors = None if (wrong is None or errors is None) else errors + wrong
    return worst, allowed, errors, per_burst


@cocotb.test()
@cocotb.parametrize(ppm=[0, 200, -200, 1000, -1000, 5000, -5000])
async def bursts(dut, ppm):
    name = f"bursts {ppm:+d} ppm"
    schedule = tuple((k * (BURST_UI + GAP_UI), BURST_UI) for k in range(BURSTS))
    slots = BURSTS * (BURST_UI + GAP_UI)
    words = B.WAKE_AT + data_words(slots, ppm) + 3
    transmitter = B.transmitter_for(corner(), ppm, 51 + ppm // 200, B.WAKE_AT, slots, bursts=schedule)
    run = await closed_loop(dut, name, transmitter, words, snapshot_words=[TRACE_FIRST])
    worst, allowed, errors, per_burst = burst_figures(run, schedule)
    passed = worst is not None and worst <= allowed and errors == 0 and twin_clean(run)
    finish(dut, name, passed, {"placement_ui": worst, "allowed_ui": round(allowed, 4), "errors": errors,
                               "per_burst_ui_and_errors": per_burst, **B.twin_summary(run)})


# 4. A BURST AFTER A LONG IDLE AT THE OPPOSITE OFFSET (C3)
@cocotb.test()
async def long_idle_opposite_offset(dut):
    ppm = 5000
    name = f"second burst after {LONG_IDLE_UI} UI idle, {ppm:+d} then {-ppm:+d} ppm"
    second = BURST_UI + LONG_IDLE_UI
    schedule = ((0, BURST_UI), (second, BURST_UI))
    slots = second + BURST_UI
    words = B.WAKE_AT + data_words(slots, ppm) + 3
    transmitter = B.transmitter_for(corner(), ppm, 71, B.WAKE_AT, slots, bursts=schedule, kind=B.SwitchedTransmitter,
                                    ppm_after=-ppm, switch_slot=BURST_UI + LONG_IDLE_UI // 2)
    run = await closed_loop(dut, name, transmitter, words)
    case = run.case()
    errors, bits, _ = B.window_errors(case, corner(), second + SETTLE_UI, second + BURST_UI)
    place = B.placement(case, corner(), second + SETTLE_UI, second + BURST_UI)
    passed = errors == 0 and bits > 0 and twin_clean(run)
    finish(dut, name, passed, {"errors": errors, "bits_checked": bits, "placement_ui": place,
                               **B.twin_summary(run)})


# 5 AND 6. CALIBRATION
def residuals_mv(run, mismatch):
    trims = np.array(run.trims[-1])
    trip = corner().offset + mismatch + corner().trim_step * (trims - 64)
    return trip * 1e3


async def calibration_run(dut, name, mismatch, busy=False, wake_words=0):
    words = B.WAKE_AT + wake_words
    if busy:
        transmitter = B.transmitter_for(corner(), 0, 91, 0, (words + 8) * 8)
        wake = np.zeros(words + 4, dtype=bool)
        wake[B.WAKE_AT:] = True
    else:
        transmitter = B.transmitter_for(corner(), 0, 92, B.WAKE_AT, max(wake_words, 1) * 8 + 64)
        wake = B.wake_of(transmitter, words + 4, corner().params.ui)
        if wake_words == 0:
            wake[:] = False
    return await closed_loop(dut, name, transmitter, words, wake=wake, mismatch=mismatch)


@cocotb.test()
async def calibration(dut):
    name = f"calibration, offsets within +-{CAL_SEED_MV} mV"
    mismatch = np.random.default_rng(2027).uniform(-CAL_SEED_MV, CAL_SEED_MV, 8) * 1e-3
    run = await calibration_run(dut, name, mismatch)
    shown = run.shown[-1]
    residual = residuals_mv(run, mismatch)
    limit = 1.5 * corner().trim_step * 1e3
    passed = (shown["cal_done"] == 1 and shown["cal_fail"] == 0 and shown["fail_mask"] == 0
              and shown["state"] == B.IDLE and np.all(np.abs(residual) <= limit) and twin_clean(run))
    finish(dut, name, passed, {"offsets_mv": np.round(mismatch * 1e3, 1), "trims": run.trims[-1],
                               "residual_mv": np.round(residual, 2), "limit_mv": round(limit, 2),
                               "state": loop.STATE_NAMES[shown["state"]]})


def never_tracks(run, from_word):
    return not np.any(run.column("state", from_word) == B.TRACK)


@cocotb.test()
@cocotb.parametrize(offset_mv=[100, "beyond"])
async def calibration_offset_out_of_reach(dut, offset_mv):
    # A sampler fails when its result sits at 0 or 127, so codes 1..126 are its reach. 100 mV may lie
    # inside the trim range of a corner, and then it must be trimmed like any other offset.
    step = corner().trim_step
    volts = 64 * step + 0.02 if offset_mv == "beyond" else offset_mv * 1e-3
    sampler = 3
    mismatch = np.zeros(8)
    mismatch[sampler] = volts
    name = f"calibration, {volts * 1e3:.0f} mV on sampler {sampler}"
    run = await calibration_run(dut, name, mismatch, wake_words=200)
    end_of_cal = B.WAKE_AT - 1
    shown = run.shown[end_of_cal]

    # the code that would null the offset, and the outcome it calls for; within a step of either end
    # both outcomes are right
    ideal = 64 - (corner().offset + volts) / step
    inside = 1.5 <= ideal <= 125.5
    beyond = ideal < -1 or ideal > 128
    if inside or (not beyond and shown["cal_fail"] == 0):
        residual = residuals_mv(run, mismatch)
        limit = 1.5 * step * 1e3
        passed = shown["cal_done"] == 1 and shown["cal_fail"] == 0 and bool(np.all(np.abs(residual) <= limit))
        extra = {"residual_mv": np.round(residual, 2)}
    else:
        passed = (shown["cal_fail"] == 1 and shown["fail_mask"] == 1 << sampler
                  and never_tracks(run, B.WAKE_AT))
        extra = {"fail_mask": shown["fail_mask"], "tracked_after_wake": not never_tracks(run, B.WAKE_AT)}
    expected = "trimmed" if inside else "fail" if beyond else "either"
    finish(dut, name, passed, {"ideal_code": round(ideal, 1), "expected": expected, "trims": run.trims[end_of_cal],
                               "cal_fail": shown["cal_fail"], **extra})


@cocotb.test()
async def calibration_on_busy_line(dut):
    name = "calibration with PRBS on the line"
    run = await calibration_run(dut, name, np.zeros(8), busy=True, wake_words=200)
    shown = run.shown[B.WAKE_AT - 1]
    passed = shown["cal_fail"] == 1 and shown["fail_mask"] == 0xFF and never_tracks(run, B.WAKE_AT)
    finish(dut, name, passed, {"cal_fail": shown["cal_fail"], "fail_mask": shown["fail_mask"],
                               "tracked_after_wake": not never_tracks(run, B.WAKE_AT),
                               "state": loop.STATE_NAMES[run.shown[-1]["state"]]})


# 7. ACQUISITION TIME-OUT
@cocotb.test()
@cocotb.parametrize(line=["wander", "dc"])
async def acquisition_time_out(dut, line):
    if line == "wander":
        # 0.4 UIpp at 20 MHz turns the edges back within 200 UI, so no two slips go the same way.
        name = "time-out, 0.4 UIpp wander at 20 MHz, quiet window 255 words, time-out 150 words"
        quiet, timeout = 255, 150
        transmitter = B.transmitter_for(corner(), 0, 101, B.WAKE_AT, 400 * 8, sj_uipp=0.4, sj_hz=20e6)
    else:
        name = "time-out, DC line, quiet window 32 words, time-out 16 words"
        quiet, timeout = 32, 16
        transmitter = B.transmitter_for(corner(), 0, 102, B.WAKE_AT, 400 * 8)
        transmitter.levels[:] = 1.0
    words = B.WAKE_AT + 260
    writes = {B.WAKE_AT - 20: (B.QUIET_WORDS, quiet), B.WAKE_AT - 19: (B.ACQ_TIMEOUT, timeout)}
    run = await closed_loop(dut, name, transmitter, words, writes=writes)
    acquiring = words_in(run, B.ACQUIRE)
    tracking = words_in(run, B.TRACK)
    loaded = run.shown[tracking[0] + 1] if tracking.size else None
    passed = (acquiring.size == timeout and tracking.size > 0 and loaded["acq_timeout"] == 1
              and loaded["I"] == 0 and (loaded["K1"], loaded["K2"]) == (2, 1) and loaded["done"] == 0
              and run.shown[-1]["state"] == B.TRACK and twin_clean(run))
    finish(dut, name, passed, {"words_in_acquire": int(acquiring.size),
                               "acq_timeout": None if loaded is None else loaded["acq_timeout"],
                               "I_at_track": None if loaded is None else loaded["I"], **B.twin_summary(run)})


# 8. RESET IN A BURST
@cocotb.test()
async def reset_in_a_burst(dut):
    name = "reset in the middle of a burst"
    ppm = 1000
    reset_word = B.WAKE_AT + 37
    held = 40
    second_word = B.WAKE_AT + 740
    second = (second_word - B.WAKE_AT) * 8
    schedule = ((0, BURST_UI), (second, BURST_UI))
    words = second_word + data_words(BURST_UI, ppm) + 4
    transmitter = B.transmitter_for(corner(), ppm, 111, B.WAKE_AT, second + BURST_UI, bursts=schedule)
    wake = B.wake_of(transmitter, words + 4, corner().params.ui)
    wake[reset_word:second_word - 2] = False
    run = await closed_loop(dut, name, transmitter, words, wake=wake, resets={reset_word: held})
    case = run.case()
    after = reset_word + held
    calibrated = [shown for shown in run.shown[after:second_word] if shown["cal_done"] == 1]
    cal_ok = bool(calibrated) and calibrated[-1]["cal_fail"] == 0
    errors, bits, good = B.window_errors(case, corner(), second, second + BURST_UI)
    good_ui = None if good is None else good - second
    tracked = np.any(run.column("state", second_word) == B.TRACK)
    passed = cal_ok and tracked and good is not None and bits > 0 and len(run.twin_starts) == 2 and twin_clean(run)
    finish(dut, name, passed, {"calibrated_after_reset": cal_ok, "tracked": bool(tracked),
                               "first_good_word_ui": good_ui, "bits_checked": bits, "twin_starts": run.twin_starts,
                               **B.twin_summary(run)})


# 9. LATENCY (R1)
STILL_WORD = 0x0003_FFF0        # an early flip at 4 and a late one at 18: no vote
EARLY_WORD = 0x0000_FFF0        # early flips at 4 and 16


@cocotb.test()
async def latency(dut):
    name = "latency from a vote to the samples at its code"
    vote_word = 120
    words = 130
    schedule = [STILL_WORD] * (words + 4)
    schedule[vote_word] = EARLY_WORD

    def source(word, half, codes, trims):
        return (schedule[word] >> (16 * half)) & 0xFFFF

    wake = np.zeros(words + 4, dtype=bool)
    wake[30:] = True
    run = B.Run(name, words, source=source, transmitter=None, wake=wake, writes={18: (B.CONTROL, 0)})
    await B.simulate(dut, run)
    P = run.column("P")
    moved = np.flatnonzero(np.diff(P) != 0) + 1                 # words whose record first shows a new P
    code_word = int(moved[0]) if moved.size else None           # P after rising edge code_word + 1
    bus_edge = next((k for k in range(len(run.latched)) if run.latched[k][0] != run.latched[0][0]), None)
    late_word = next((w for w in range(len(run.codes)) if run.codes[w][1] != run.codes[0][1]), None)
    early_word = next((w for w in range(len(run.codes)) if run.codes[w][0] != run.codes[0][0]), None)

    # the model's pipeline on the same words
    lane = Lane(None, wake, logic=loop.Logic())
    start = run.twin_starts[0]
    lane.logic.last_sample = run.samples[start - 1] >> 31
    lane.logic.carry = (run.samples[start - 1] >> 28) & 0b0101
    for word in range(start, words):
        lane.step(word, run.samples[word])
    history = lane.history                                      # history[i]: code after rising edge i - 3 + start
    model_late = next((m for m in range(len(history) - 1) if history[m + 1] != history[0]), None)
    model_late_word = None if model_late is None else model_late + start
    state_at_vote = run.shown[vote_word]["state"]
    passed = (state_at_vote == B.TRACK and code_word == vote_word and bus_edge == vote_word + 2
              and late_word == vote_word + 3 and early_word == vote_word + 4
              and model_late_word == vote_word + 3 and twin_clean(run))
    finish(dut, name, passed, {"vote_word": vote_word, "code_register_from_word": code_word,
                               "bus_latched_at_edge": bus_edge, "first_late_half_at_new_code": late_word,
                               "first_early_half_at_new_code": early_word,
                               "model_first_late_half_at_new_code": model_late_word,
                               "latency_words": None if late_word is None else late_word - vote_word,
                               **B.twin_summary(run)})


# 10. THE RTL'S CODES AGAINST THE MODEL'S LOOP
@cocotb.test()
@cocotb.parametrize(source=["lock +5000 ppm", "bursts -1000 ppm"])
async def code_trace(dut, source):
    name = f"code trace against the model's loop, {source}"
    run = RUNS.get(source)
    if run is None:
        finish(dut, name, False, {"reason": "the run did not complete"})
        return
    codes = B.model_loop_codes(run, corner(), TRACE_FIRST)
    rtl = [run.shown[word + 1]["P"] >> 8 for word in range(TRACE_FIRST, run.words)]
    differ = [word + TRACE_FIRST for word, (a, b) in enumerate(zip(codes, rtl)) if a != b]
    moved = len(set(rtl))
    passed = len(codes) == len(rtl) and not differ and moved > 1
    finish(dut, name, passed, {"words": len(rtl), "codes_visited": moved, "differing_words": len(differ),
                               "first_differing_word": differ[0] if differ else None})
