import copy
import json
import os
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model import figures as F
from model import loop
from model import sampler as sampler_model
from model.link import Link, unwrap
from model.params import load
from model.pda import of_params
from model.pi import from_params as pi_from_params
from model.sim import Lane, Trace
from model.stimulus import Transmitter

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_tt_params.json"

PERIOD_PS = 1000
EDGE_DELAY_PS = 250          # d16, wake and the register port move this long after a clk_word edge
RESET_WORDS = 3              # rst_n low at the start of every case
RESET_CODES = [16 * k for k in range(4)]
WAKE_AT = 660                # a word after calibration, which ends near word 630
SYNC_WORDS = 2

# REGISTERS
CONTROL = 0x00
ACQ_TIMEOUT = 0x05
QUIET_WORDS = 0x06

# STATES
RESET, CAL, CAL_FAIL, IDLE, ACQUIRE, TRACK, COAST = range(7)
TWIN_IDLE = {RESET, CAL, IDLE}          # the twin has no calibration and waits in IDLE meanwhile


# CORNER CONTEXT
class Corner:
    """The parameter file and what every case at the corner shares."""

    _loaded = None

    def __init__(self, path=PARAMS):
        self.params = load(path)
        self.channel = F.channel_of(self.params)
        self.centre = of_params(self.params).centre
        self.spacing_error = pi_from_params(self.params).spacing_error()
        self.trim_step = self.params.sampler.trim_step
        self.offset = self.params.sampler.offset

    @classmethod
    def get(cls):
        if cls._loaded is None:
            cls._loaded = cls(Path(os.environ.get("LOGIC_BENCH_PARAMS", PARAMS)))
        return cls._loaded


@dataclass
class SwitchedTransmitter(Transmitter):
    """A transmitter whose offset changes to ppm_after from slot switch_slot on (a new far end)."""

    ppm_after: float = 0.0
    switch_slot: int = 0

    def nominal_edges(self, slot):
        slot = np.asarray(slot)
        after = self.ui / (1 + self.ppm_after * 1e-6)
        time = self.start + np.where(slot < self.switch_slot, slot * self.period,
                                     self.switch_slot * self.period + (slot - self.switch_slot) * after)
        return time + self.sinusoidal(time)


def transmitter_for(corner, ppm, seed, first_word, slots, sj_uipp=0.0, sj_hz=100e6, bursts=(),
                    rj_ui=F.RJ_UI, phase=None, kind=Transmitter, **extra):
    """A transmitter whose first bit falls in bench word first_word, at a seeded phase inside it."""
    ui = corner.params.ui
    phase = F.wake_phase(seed) if phase is None else phase
    return kind(ui=ui, slots=slots, start=(first_word * 8 + phase) * ui, ppm=ppm, rj_ui=rj_ui,
                sj_uipp=sj_uipp, sj_hz=sj_hz, sj_phase=float(np.random.default_rng(seed).uniform(0, 2 * np.pi)),
                seed=seed, bursts=bursts, **extra)


def wake_of(transmitter, words, ui):
    """The link layer's wake a word: high for every word that overlaps a burst."""
    wake = np.zeros(words, dtype=bool)
    start = np.arange(words) * 8 * ui
    for first, length in transmitter.bursts:
        begin, end = transmitter.edges[first], transmitter.edges[first + length]
        wake |= (start + 8 * ui > begin) & (start < end)
    return wake


def link_for(corner, transmitter, mismatch=None):
    samplers = sampler_model.from_params(corner.params, mismatch=mismatch)
    return Link(corner.params, transmitter, samplers=samplers, channel=corner.channel)


def decode_bus(bus):
    """The four PI codes of pi_sel_wt, PI k in bits 7k + 6 .. 7k as {sel1, sel0, wt}."""
    codes = []
    for k in range(4):
        pi_field = (bus >> (7 * k)) & 0x7F
        codes.append(loop.decode(pi_field >> 6 & 1, pi_field >> 5 & 1, pi_field & 31))
    return codes


def value(handle, signed=False):
    """A signal's value, or None while any bit is X or Z."""
    text = str(handle.value)
    if any(bit not in "01" for bit in text):
        return None
    number = int(text, 2)
    if signed and text[0] == "1":
        number -= 1 << len(text)
    return number


# ONE RUN OF THE RTL
@dataclass
class Run:
    """Everything a case took from the RTL, a word at a time, and the twin beside it.

    Word n is the samples register after rising edge n; its record holds what the RTL showed
    after rising edge n + 1, in the order of model.sim's records.
    """

    name: str
    words: int
    link: object = None
    transmitter: object = None
    source: object = None                 # d16 of (word, half, codes, trims) when there is no link
    wake: np.ndarray = None
    writes: dict = field(default_factory=dict)      # word: (address, data), one write a word
    resets: dict = field(default_factory=dict)      # word: words held low
    samples: list = field(default_factory=list)
    codes: list = field(default_factory=list)       # per word: PI 0 code of (early, late)
    latched: list = field(default_factory=list)     # per rising edge: the four codes the PIs latch
    trims: list = field(default_factory=list)       # per rising edge
    shown: list = field(default_factory=list)       # per rising edge: what the RTL showed
    twin: object = None
    twin_words: int = 0
    mismatches: list = field(default_factory=list)
    mismatch_count: int = 0
    twin_starts: list = field(default_factory=list)
    twin_stopped: str = ""
    snapshot_words: set = field(default_factory=set)
    snapshots: dict = field(default_factory=dict)   # word: the twin as it stood before that word

    # LANE VIEW FOR model.figures
    def lane(self):
        records = []
        for word in range(self.words):
            shown = self.shown[word + 1]
            row = (shown["P"], shown["I"], shown["state"], shown["done"], shown["preset"], shown["phase"],
                   shown["count"], shown["vote"])
            records.extend(0 if item is None else item for item in row)
        units = unwrapped([code for pair in self.codes for code in pair])
        history = units[0::2] + [units[-1]]
        lane = SimpleNamespace(link=self.link, samples=self.samples[:self.words], history=history,
                               words=self.words, wake=list(self.wake_sync()[:self.words]))
        lane.rows = lambda first=0, last=None: np.array(
            records[8 * first:8 * (self.words if last is None else last)], dtype=np.int64).reshape(-1, 8)
        return lane

    def case(self):
        lane = self.lane()
        trace = Trace.of(lane)
        return SimpleNamespace(lane=lane, trace=trace, transmitter=self.transmitter, ppm=self.transmitter.ppm,
                               label=self.name)

    def wake_sync(self):
        return np.concatenate((np.zeros(SYNC_WORDS, dtype=bool), self.wake[:-SYNC_WORDS]))

    def column(self, name, first=0, last=None):
        last = self.words if last is None else last
        return np.array([self.shown[word + 1][name] for word in range(first, last)])


def unwrapped(codes):
    units, result = codes[0], []
    for code in codes:
        units = unwrap(units, code)
        result.append(units)
    return result


# DRIVER
class Bench:
    """Drives rx_logic a word at a time: the d16 halves from the run's source at the codes and trims
    that the PIs and samplers would use, wake, the register port and rst_n; reads back what the RTL
    shows after each rising edge and steps the twin beside it."""

    def __init__(self, dut, run, compare=True):
        self.dut = dut
        self.run = run
        self.compare = compare
        self.edge = -1
        self.reset_until = RESET_WORDS
        # Word 0 is whatever the samples register held at the first edge, and is never used.
        run.samples.append(0)
        run.codes.append((RESET_CODES[0], RESET_CODES[0]))

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.wake.value = 0
        dut.d16.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        self.clock = Clock(dut.clk_word, PERIOD_PS, unit="ps")
        self.clock.start()

    def stop(self):
        self.clock.stop()

    def read(self):
        dut = self.dut
        return {"bus": value(dut.pi_sel_wt), "trim": value(dut.trim), "state": value(dut.state),
                "P": value(dut.filter.phase_acc), "I": value(dut.filter.integral, signed=True),
                "phase": value(dut.selector.phase), "data": value(dut.data), "count": value(dut.count),
                "done": value(dut.estimate_done), "preset": value(dut.preset, signed=True),
                "vote": (value(dut.up) or 0) - (value(dut.down) or 0), "centred": value(dut.filter.centred),
                "cal_fail": value(dut.cal_fail), "cal_done": value(dut.cal_done),
                "fail_mask": value(dut.cal_fail_mask), "acq_timeout": value(dut.acq_timeout),
                "K1": value(dut.filter.k1), "K2": value(dut.filter.k2), "wake_sync": value(dut.wake_sync),
                "rst_sync_n": value(dut.rst_sync_n), "acq_timeout_words": value(dut.acq_timeout_words),
                "quiet_words": value(dut.quiet_words)}

    async def words(self, count):
        for _ in range(count):
            await self.word()

    async def word(self):
        dut, run = self.dut, self.run
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        self.edge += 1
        k = self.edge
        shown = self.read()
        run.shown.append(shown)
        codes = decode_bus(shown["bus"]) if shown["bus"] is not None else RESET_CODES
        run.latched.append(codes)
        trims = [(shown["trim"] >> (7 * j)) & 0x7F for j in range(8)] if shown["trim"] is not None else [64] * 8
        run.trims.append(trims)
        self.follow(k)

        # EARLY HALF OF WORD k + 1, WAKE AND REGISTERS FOR CYCLE k
        await Timer(EDGE_DELAY_PS, unit="ps")
        if k in run.resets:
            dut.rst_n.value = 0
            self.reset_until = k + run.resets[k]
        elif k == self.reset_until:
            dut.rst_n.value = 1
        dut.wake.value = int(run.wake[k]) if k < len(run.wake) else 0
        pending = run.writes.get(k)
        if pending:
            address, data = pending
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_write.value = 1
        else:
            dut.reg_write.value = 0
        early_codes = run.latched[k - 1] if k >= 1 else RESET_CODES
        early_trims = run.trims[k - 1] if k >= 1 else [64] * 8
        early = self.half(k + 1, 0, early_codes, early_trims)
        dut.d16.value = early

        # LATE HALF OF WORD k + 1
        await FallingEdge(dut.clk_word)
        await Timer(EDGE_DELAY_PS, unit="ps")
        late = self.half(k + 1, 1, codes, trims)
        dut.d16.value = late
        run.samples.append(early | late << 16)
        run.codes.append((early_codes[0], codes[0]))

    def half(self, word, half, codes, trims):
        run = self.run
        if run.source is not None:
            return run.source(word, half, codes, trims)
        return run.link.half(word, half, codes, trims)

    # TWIN
    def follow(self, k):
        """At rising edge k: start the twin when the logic leaves reset, or step it through word k - 1."""
        run = self.run
        shown = run.shown[k]
        if shown["rst_sync_n"] != 1:
            run.twin = None
            return
        if run.twin is None:
            if run.twin_stopped or not self.compare:
                return
            twin = loop.Logic()
            previous = run.samples[k - 1]
            twin.last_sample = previous >> 31
            twin.carry = (previous >> 28) & 0b0101
            run.twin = twin
            run.twin_starts.append(k)
            return
        if run.twin_stopped:
            return
        word = k - 1
        if run.shown[word]["state"] == CAL_FAIL:
            run.twin_stopped = f"calibration failed at word {word}; the twin has no calibration"
            return
        twin = run.twin
        if word in run.snapshot_words:
            run.snapshots[word] = copy.deepcopy(twin)
        twin.acq_timeout = run.shown[word]["acq_timeout_words"]
        twin.quiet_words = run.shown[word]["quiet_words"]
        wake = SYNC_WORDS <= word < len(run.wake) + SYNC_WORDS and bool(run.wake[word - SYNC_WORDS])
        twin.step(run.samples[word], int(wake))
        run.twin_words += 1
        rtl_state = shown["state"]
        expected = {"P": twin.P, "I": twin.I, "phase": twin.phase, "data": twin.data, "count": twin.count,
                    "centred": twin.centred}
        wrong = [name for name, number in expected.items() if shown[name] != number]
        if run.shown[word]["wake_sync"] != int(wake):
            wrong.append("wake_sync")
        twin_state = twin.state
        if not (twin_state == rtl_state or (twin_state == IDLE and rtl_state in TWIN_IDLE)):
            wrong.append("state")
        if wrong:
            run.mismatch_count += 1
            if len(run.mismatches) < 5:
                run.mismatches.append({"word": word, "fields": wrong,
                                       "rtl": {name: shown[name] for name in list(expected) + ["state"]},
                                       "twin": dict(expected, state=twin_state)})


async def simulate(dut, run, compare=True):
    bench = Bench(dut, run, compare)
    await bench.start()
    try:
        await bench.words(run.words + 2)
    finally:
        bench.stop()
    save(run)
    return run


def save(run):
    """What the RTL showed a word at a time, beside the case lines, for a look after a failure."""
    folder = os.environ.get("LOGIC_BENCH_TRACES")
    if not folder:
        return
    names = ("state", "P", "I", "phase", "count", "data", "vote", "centred", "done", "preset")
    columns = {name: np.array([-1 if shown[name] is None else shown[name] for shown in run.shown[1:run.words + 1]])
               for name in names}
    stem = "".join(character if character.isalnum() else "_" for character in run.name)
    np.savez_compressed(Path(folder) / f"{stem}.npz", samples=np.array(run.samples[:run.words], dtype=np.uint32),
                        wake=np.asarray(run.wake[:run.words]), **columns)


# FIGURES OF A RUN
def bit_map(case, corner, first=0):
    """Selected bits of every word with the sent slot each fell nearest and its distance from the eye centre."""
    selected = F.selection(case, first)
    _, slot, distance, sent = F.bit_truth(case, selected, corner.centre)
    return selected, slot, distance, sent


def window_errors(case, corner, first_slot, last_slot, skip_tail=True):
    """Errors of the selected bits whose slots lie in first_slot .. last_slot - 1: a wrong value, or a
    bit repeated or dropped (consecutive bits not on consecutive slots). Returns (errors, bits,
    first good slot), where the first good slot starts the clean run to the window's end, or None."""
    selected, slot, distance, sent = bit_map(case, corner)
    transmitter = case.transmitter
    inside = (slot >= first_slot) & (slot < last_slot)
    if skip_tail:
        ending = np.unique(selected.word[inside & (slot >= last_slot - 16)])
        tail = [word for word in ending if np.any(slot[selected.word == word] >= last_slot)]
        inside &= ~np.isin(selected.word, tail)
    index = np.flatnonzero(inside)
    if index.size == 0:
        return None, 0, None
    bad = np.zeros(index.size, dtype=bool)
    values = selected.bits[index]
    sent_index = sent[index]
    bad |= (sent_index < 0) | (values != transmitter.sent[np.maximum(sent_index, 0)])
    steps = np.diff(slot[index])
    bad[1:] |= steps != 1
    errors = int(np.count_nonzero(bad))
    if errors == 0:
        good = int(slot[index[0]])
    else:
        last_bad = np.flatnonzero(bad)[-1]
        good = int(slot[index[last_bad + 1]]) if last_bad + 1 < index.size else None
    return errors, int(index.size), good


def placement(case, corner, first_slot, last_slot):
    """Worst distance (UI) of the selected samples from the eye centre over the slots, the word that
    ends a burst left out as in the model's burst figure."""
    selected, slot, distance, _ = bit_map(case, corner)
    inside = (slot >= first_slot) & (slot < last_slot)
    ending = np.unique(selected.word[inside & (slot >= last_slot - 16)])
    tail = [word for word in ending if np.any(slot[selected.word == word] >= last_slot)]
    body = inside & ~np.isin(selected.word, tail)
    return float(np.abs(distance[body]).max()) if np.any(body) else None


def estimate_rule(run, ppm, quiet_words=loop.QUIET_WORDS):
    """The estimate within 25% with the right sign, or absent below the reach of two slips in the quiet window."""
    case = run.case()
    estimate = F.estimate_of(case.trace)
    reach = 0.5 / (quiet_words * 8) * 1e6
    if estimate is None or estimate[0] is None:
        return abs(ppm) < reach, None, reach
    error = abs(estimate[0] - ppm) / max(abs(ppm), reach)
    right_sign = ppm == 0 or np.sign(estimate[0]) == np.sign(ppm) or abs(ppm) < reach
    return error <= 0.25 and right_sign, estimate[0], reach


def twin_summary(run):
    return {"twin_words": run.twin_words, "twin_mismatches": run.mismatch_count,
            "first_mismatches": run.mismatches, "twin_stopped": run.twin_stopped or None}


# MODEL LOOP BESIDE THE RTL
def model_loop_codes(run, corner, first):
    """PI 0 code of every word from `first` on, from the model's own closed loop: model.sim.Lane around
    the twin as it stood before that word, on a fresh link with the same transmitter and the RTL's
    trims, and with the codes that the RTL had set until then."""
    twin = copy.deepcopy(run.snapshots[first])
    link = Link(corner.params, run.transmitter, samplers=run.link.samplers, channel=corner.channel)
    trims = run.trims[first]
    lane = Lane(link, run.wake, logic=twin)

    # history[i] is the code after rising edge i - 3, so the RTL's codes give it up to first + 3.
    history = run.lane().history
    lane.history = list(history[:first + 4])
    lane.unwrapped = lane.history[first + 3] * 256 + (twin.P & 255)
    if (lane.unwrapped >> 8) & 127 != twin.c:
        raise RuntimeError(f"{run.name}: the RTL's code at word {first} is not the twin's")
    codes = []
    for word in range(first, run.words):
        early = link.half(word, 0, loop.pi_codes(lane.history[word] & 127), trims)
        late = link.half(word, 1, loop.pi_codes(lane.history[word + 1] & 127), trims)
        lane.step(word, early | late << 16)
        codes.append(twin.c)
    return codes


def write_case(name, passed, figures):
    line = {"case": name, "passed": bool(passed), **figures}
    path = os.environ.get("LOGIC_BENCH_CASES")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(line, default=_plain) + "\n")
    return line


def _plain(item):
    if isinstance(item, np.generic):
        return item.item()
    if isinstance(item, np.ndarray):
        return item.tolist()
    raise TypeError(f"{type(item).__name__} is not JSON")
