from dataclasses import dataclass, field

import numpy as np

from model import pi as pi_model
from model.link import Channel, Link
from model.loop import ACQUIRE, TRACK, ppm_of
from model.sim import Lane, run
from model.stimulus import WAKE_STREAM, Transmitter, stream
from model.trace import align, bit_errors, first_good_word, selected_bits, worst

RJ_UI = 0.018
WAKE_WORD = 4                # idle words after reset before wake rises
SEGMENT = 750                # words between checks of a tolerance run

# LOCK FROM WAKE
LOCK_OFFSETS = tuple(range(-5000, 5001, 1000))
LOCK_SEEDS = (1, 2, 3, 4)
LOCK_UI = 2000

# ESTIMATE (R4) AND UNEVEN SPACING (R5)
ESTIMATE_OFFSETS = (0, 300, -300, 1000, -1000, 5000, -5000)
ESTIMATE_SJ_UIPP = 0.3
ESTIMATE_WORDS = 100_000
REACH_PPM = 0.5 / 1024 * 1e6     # two slips in 1,024 UI
UNEVEN_OFFSETS = (5000, -5000)

# JITTER TOLERANCE
JTOL_HZ = 100e6
JTOL_OFFSETS = (0, 5000, -5000)
JTOL_START_UIPP = 0.3
JTOL_STEP_UIPP = 0.05
JTOL_LADDER_BITS = 100_000
JTOL_BITS = 1_000_000
JTOL_SETTLE_UI = 2000

# LOCK DITHER (R1)
DITHER_OFFSETS = (0, 5000, -5000)
DITHER_WORDS = 10_000
DITHER_SETTLE_WORDS = 250

# BURSTS (R9)
BURST_OFFSETS = (0, 200, -200, 1000, -1000, 5000, -5000)
BURST_UI = 600
GAP_UI = 200
BURSTS = 6
BURST_SETTLE_UI = 64
BURST_ZONE_UI = 0.125


_CHANNELS = {}


def channel_of(params):
    """One channel for every lane at a corner."""
    key = id(params)
    if key not in _CHANNELS:
        _CHANNELS[key] = (params, Channel(params))
    return _CHANNELS[key][1]


def whole_blocks(words):
    return int(np.ceil(words / 3) * 3)


@dataclass
class Case:
    """One closed-loop run and what it is for."""

    ppm: float
    seed: int
    words: int
    lane: Lane
    transmitter: Transmitter
    wake: np.ndarray              # the link layer's wake a word, before the logic's synchroniser
    label: str = ""
    extra: dict = field(default_factory=dict)
    check: object = None          # called after each segment, True to stop the run
    trace: object = None


def wake_phase(seed):
    """Where the first bit falls in the word during which wake rises, in UI."""
    return float(stream(seed, WAKE_STREAM, 0).uniform(0, 8))


def make_case(params, ppm, seed, words, pi_table=None, sj_uipp=0.0, bursts=(), label="", rj_ui=RJ_UI,
              channel=None, samplers=None):
    """A lane from reset: idle line and wake low for WAKE_WORD words, then data from the wake.

    The first bit of each burst is sent during the word in which wake rises, at a phase drawn
    from the seed, and wake falls after the word that holds the burst's last bit.
    """
    words = whole_blocks(words)
    ui = params.ui
    phase = wake_phase(seed)
    slots = int((words - WAKE_WORD) * 8 * (1 + abs(ppm) * 1e-6)) + 16
    sj_phase = float(stream(seed, WAKE_STREAM, 1).uniform(0, 2 * np.pi))
    transmitter = Transmitter(ui=ui, slots=slots, start=(WAKE_WORD * 8 + phase) * ui, ppm=ppm, rj_ui=rj_ui,
                              sj_uipp=sj_uipp, sj_hz=JTOL_HZ, sj_phase=sj_phase, seed=seed, bursts=bursts)
    wake = np.zeros(words, dtype=bool)
    if bursts:
        word_start = np.arange(words) * 8 * ui
        for first, length in transmitter.bursts:
            begin, end = transmitter.edges[first], transmitter.edges[first + length]
            wake |= (word_start + 8 * ui > begin) & (word_start < end)
    else:
        wake[WAKE_WORD:] = True
    link = Link(params, transmitter, pi_table=pi_table, samplers=samplers,
                channel=channel if channel is not None else channel_of(params))
    return Case(ppm, seed, words, Lane(link, wake, name=label), transmitter, wake, label)


def run_cases(cases):
    """Runs the cases side by side; a case with a `check` drops out when its check says so."""
    lanes = {id(case.lane): case for case in cases}

    def stop(lane, first, last):
        check = lanes[id(lane)].check
        return check is not None and check(first, last)

    traces = run([case.lane for case in cases], segment=SEGMENT, stop=stop)
    for case, trace in zip(cases, traces):
        case.trace = trace
    return cases


# SELECTED BITS AGAINST THE SENT ONES
def selection(case, first=0, last=None):
    lane = case.lane
    last = lane.words if last is None else last
    records = lane.rows(first, last)
    samples = np.array(lane.samples[first:last], dtype=np.int64)
    previous = lane.samples[first - 1] if first > 0 else 0
    return selected_bits(samples, records[:, 5], records[:, 6], first, previous)


def bit_truth(case, selected, centre):
    """Instant of each selected bit, the slot whose eye centre is nearest, its distance (UI) and sent index."""
    history = np.array(case.lane.history, dtype=np.int64)
    times = case.lane.link.sample_times(selected.word, selected.position, history, history[1:])
    slot, distance = case.transmitter.slot_at(times, centre)
    return times, slot, distance, case.transmitter.sent_at(slot)


def word_results(selected, per_bit):
    """Per word: 1 with an error, 0 clean, -1 not checked."""
    result = np.full(selected.count.size, -1, dtype=np.int8)
    carrying = np.flatnonzero(selected.count > 0)
    if carrying.size:
        result[carrying] = np.maximum.reduceat(per_bit, selected.first_bit[carrying])
    return result


def lock_result(case, centre, checked_ui=LOCK_UI):
    selected = selection(case)
    _, _, _, sent_estimate = bit_truth(case, selected, centre)
    sent = case.transmitter.sent
    lag = align(selected.bits, sent_estimate, sent, tail=400)
    per_bit = bit_errors(selected.bits, lag, sent, 0, checked_ui)
    words = word_results(selected, per_bit)
    good = first_good_word(words, selected.first_bit + lag)
    return good, int(np.count_nonzero(words == 1)), estimate_of(case.trace)


def estimate_of(trace):
    """The estimator's result when it finished: (ppm or None when the offset read as small, word), or None."""
    finished = np.flatnonzero(trace.done == 1)
    if finished.size == 0:
        return None
    preset = int(trace.preset[finished[0]])
    return (None if preset == 0 else ppm_of(preset)), int(finished[0])


def estimate_error_pct(true_ppm, estimate):
    """Error of an estimate in % of the true offset (of the 1,024-UI reach below it), or None when
    no estimate was made. A wrong sign gives 100% or more."""
    if estimate is None or estimate[0] is None:
        return None
    error = 100 * abs(estimate[0] - true_ppm) / max(abs(true_ppm), REACH_PPM)
    if estimate[0] * true_ppm < 0:
        error = max(error, 100.0)
    return error


def required_error_pct(true_ppm, error):
    """An estimate's error where one must be made above the reach: an absent one counts as 100%."""
    if error is None:
        return 0.0 if abs(true_ppm) < REACH_PPM else 100.0
    return error


# FIGURES
def lock_cases(params, pi_table=None, offsets=LOCK_OFFSETS, seeds=LOCK_SEEDS, tag="lock"):
    words = WAKE_WORD + int(np.ceil((LOCK_UI + 16) / 8 * (1 + 5e-3))) + 4
    return [make_case(params, ppm, seed, words, pi_table=pi_table, label=f"{tag} {ppm:+d} ppm seed {seed}")
            for ppm in offsets for seed in seeds]


def lock_summary(cases, centre):
    runs = []
    for case in cases:
        good, bad_words, estimate = lock_result(case, centre)
        runs.append({"label": case.label, "ppm": case.ppm, "seed": case.seed, "first_good_word_ui": good,
                     "bad_words": bad_words, "estimate_ppm": None if estimate is None else estimate[0],
                     "estimate_word": None if estimate is None else estimate[1],
                     "estimate_error_pct": estimate_error_pct(case.ppm, estimate)})
    return {"first_good_word_ui": worst(run["first_good_word_ui"] for run in runs),
            "estimate_error_pct": max(required_error_pct(run["ppm"], run["estimate_error_pct"]) for run in runs),
            "bits": sum(case.trace.words * 8 for case in cases), "runs": runs}


def estimate_cases(params):
    cases = [make_case(params, ppm, 20 + number, ESTIMATE_WORDS, label=f"estimate {ppm:+d} ppm")
             for number, ppm in enumerate(ESTIMATE_OFFSETS)]
    cases.append(make_case(params, 0, 40, ESTIMATE_WORDS, sj_uipp=ESTIMATE_SJ_UIPP,
                           label=f"estimate 0 ppm, {ESTIMATE_SJ_UIPP} UIpp at 100 MHz"))
    return cases


def estimate_result(cases):
    runs = []
    for case in cases:
        trace = case.trace
        estimate = estimate_of(trace)
        integral_ppm = ppm_of(int(trace.integral[-1]))
        settled = ppm_of(trace.integral[-DITHER_WORDS:]) - case.ppm
        runs.append({"label": case.label, "ppm": case.ppm, "estimate_ppm": None if estimate is None else estimate[0],
                     "estimate_error_pct": estimate_error_pct(case.ppm, estimate),
                     "integral_ppm": integral_ppm, "integral_error_ppm": abs(integral_ppm - case.ppm),
                     "integral_mean_error_ppm": float(settled.mean()),
                     "integral_worst_error_ppm": float(np.abs(settled).max()), "words": trace.words})
    return estimate_summary(runs)


def estimate_summary(runs):
    """Worst error over the estimates that were made, and how many were absent, which R4 allows
    when the integral ends within its own limit."""
    made = [run["estimate_error_pct"] for run in runs if run["estimate_error_pct"] is not None]
    return {"estimate_error_pct": max(made) if made else None, "estimates_absent": len(runs) - len(made),
            "integral_error_ppm": max(run["integral_error_ppm"] for run in runs),
            "bits": sum(run["words"] * 8 for run in runs), "runs": runs}


def phase_error(case, centre, first, last, position=16):
    """Distance in UI of the 0 degree sample (sample 16, late half) from its eye centre, words first .. last - 1."""
    history = np.array(case.lane.history, dtype=np.int64)
    word = np.arange(first, last)
    times = case.lane.link.sample_times(word, np.full(word.size, position), history, history[1:])
    return case.transmitter.slot_at(times, centre)[1]


def dither_cases(params, pi_table=None, tag="dither"):
    words = WAKE_WORD + DITHER_SETTLE_WORDS + DITHER_WORDS
    return [make_case(params, ppm, 60 + number, words, pi_table=pi_table, label=f"{tag} {ppm:+d} ppm")
            for number, ppm in enumerate(DITHER_OFFSETS)]


def dither_result(cases, centre):
    """Peak excursion of the 0 degree sample about its mean over the window, the mean itself (the loop's
    own placement error) and the peak to peak, each the worst over the offsets."""
    runs = []
    for case in cases:
        first = case.trace.words - DITHER_WORDS
        if np.any(case.trace.state[first:] != TRACK):
            raise RuntimeError(f"{case.label}: the logic left tracking in the dither window")
        error = phase_error(case, centre, first, case.trace.words)
        mean = float(error.mean())
        runs.append({"label": case.label, "peak_ui": float(np.abs(error - mean).max()), "mean_ui": mean,
                     "peak_to_peak_ui": float(error.max() - error.min())})
    return {"lock_dither_ui": max(run["peak_ui"] for run in runs),
            "lock_offset_ui": max(abs(run["mean_ui"]) for run in runs),
            "lock_dither_pp_ui": max(run["peak_to_peak_ui"] for run in runs),
            "bits": sum(case.trace.words * 8 for case in cases), "runs": runs}


class ToleranceCheck:
    """Errors of one tolerance run, checked a segment at a time after the settling span."""

    def __init__(self, case, centre, bits):
        self.case, self.centre, self.bits = case, centre, bits
        self.lag = None
        self.errors = 0
        self.checked = 0
        self.output_before = 0

    def __call__(self, first, last):
        selected = selection(self.case, first, last)
        offset = self.output_before
        self.output_before += selected.bits.size
        if self.lag is None:
            _, _, _, sent_estimate = bit_truth(self.case, selected, self.centre)
            if np.count_nonzero(sent_estimate >= JTOL_SETTLE_UI) < selected.bits.size // 2:
                return False
            self.lag = align(selected.bits, sent_estimate, self.case.transmitter.sent) - offset
        per_bit = bit_errors(selected.bits, self.lag + offset, self.case.transmitter.sent, JTOL_SETTLE_UI,
                             JTOL_SETTLE_UI + self.bits, early_is_error=False)
        self.errors += int(np.count_nonzero(per_bit == 1))
        self.checked += int(np.count_nonzero(per_bit >= 0))
        return self.errors > 0 or self.checked >= self.bits

    @property
    def passed(self):
        return self.errors == 0 and self.checked >= self.bits


def tolerance_cases(params, amplitude, bits, seed_base, centre, pi_table=None):
    words = WAKE_WORD + int(np.ceil((JTOL_SETTLE_UI + bits + 64) / 8 * (1 + 5e-3)))
    cases = [make_case(params, ppm, seed_base + number, words, pi_table=pi_table, sj_uipp=amplitude,
                       label=f"jtol {amplitude:.2f} UIpp {ppm:+d} ppm")
             for number, ppm in enumerate(JTOL_OFFSETS)]
    for case in cases:
        case.check = ToleranceCheck(case, centre, bits)
        case.extra["uipp"] = amplitude
    return cases


def ladder_cases(params, centre, amplitudes):
    """Every amplitude at every offset for 1e5 bits; a run stops at its first error."""
    return [case for number, amplitude in enumerate(amplitudes)
            for case in tolerance_cases(params, amplitude, JTOL_LADDER_BITS, 100 + 3 * number, centre)]


def ladder_result(cases, amplitudes, direction):
    """Highest amplitude that passed before the first failure going up (or the first pass going down)."""
    levels = []
    for amplitude in amplitudes:
        runs = [case for case in cases if case.extra["uipp"] == amplitude]
        levels.append({"uipp": amplitude, "passed": all(case.check.passed for case in runs),
                       "errors": [case.check.errors for case in runs],
                       "checked": [case.check.checked for case in runs]})
    passed = None
    for level in levels:
        if direction > 0:
            if not level["passed"]:
                break
            passed = level["uipp"]
        elif level["passed"]:
            passed = level["uipp"]
            break
    return passed, levels


def burst_cases(params):
    words = WAKE_WORD + int(np.ceil(BURSTS * (BURST_UI + GAP_UI) / 8 * (1 + 5e-3))) + 3
    bursts = tuple((k * (BURST_UI + GAP_UI), BURST_UI) for k in range(BURSTS))
    return [make_case(params, ppm, 80 + number, words, bursts=bursts, label=f"bursts {ppm:+d} ppm")
            for number, ppm in enumerate(BURST_OFFSETS)]


def burst_result(cases, centre, spacing_error_ui):
    """Worst distance of the selected samples from the eye centre in every burst after the first, from
    64 UI after wake, over the words that lie wholly inside the burst.

    The word in which a burst ends also holds idle line, whose noise and crosstalk edges move the
    selector for the burst's last bits, so it is measured on its own as the tail.
    """
    runs = []
    for case in cases:
        selected = selection(case)
        _, slot, distance, _ = bit_truth(case, selected, centre)
        placements, tails = [], []
        for first, length in case.transmitter.bursts[1:]:
            inside = (slot >= first + BURST_SETTLE_UI) & (slot < first + length)
            tail_words = np.unique(selected.word[inside & (slot >= first + length - 16)])
            tail_words = [word for word in tail_words if np.any(slot[selected.word == word] >= first + length)]
            tail = inside & np.isin(selected.word, tail_words)
            body = inside & ~tail
            placements.append(float(np.abs(distance[body]).max()) if np.any(body) else None)
            tails.append(float(np.abs(distance[tail]).max()) if np.any(tail) else 0.0)
        trace = case.trace
        runs.append({"label": case.label, "ppm": case.ppm, "worst_ui": worst(placements), "per_burst_ui": placements,
                     "tail_ui": max(tails), "left_acquisition": bool(np.any(trace.state == TRACK)),
                     "acquisitions": int(np.count_nonzero(np.diff((trace.state == ACQUIRE).astype(int)) == 1))})
    allowed = BURST_ZONE_UI + spacing_error_ui
    placement = worst(run["worst_ui"] for run in runs)
    return {"burst_placement_ui": placement, "burst_placement_allowed_ui": allowed,
            "burst_placement_margin_ui": None if placement is None else allowed - placement,
            "burst_tail_placement_ui": max(run["tail_ui"] for run in runs),
            "bits": sum(case.trace.words * 8 for case in cases), "runs": runs}


def uneven_table(params):
    return pi_model.alternating(params.ui)
