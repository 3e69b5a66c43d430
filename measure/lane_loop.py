import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import loop_trace
from measure.energy import energy_per_bit
from measure.lane_sources import CLOCK_PERIOD, ph0_at_code_zero
from measure.phases import circular_mean, rising_edges
from measure.raw import read_raw
from model.figures import word_results
from model.loop import STATE_NAMES, TRACK, decode, ppm_of
from model.sampler import SAMPLERS, sampler_of_sample
from model.trace import Selected, align, bit_errors, first_good_word

COLUMNS = ("time_ps",) + loop_trace.COLUMNS
RANGES = {"word": (0, 1 << 40), "rst_n": (0, 1), "wake": (0, 1), "state": (0, len(STATE_NAMES) - 1), "sel_wt0": (0, 127),
          "sel_wt1": (0, 127), "sel_wt2": (0, 127), "sel_wt3": (0, 127), "phase_acc": (0, (1 << 15) - 1),
          "integral": (-1024, 1023), "preset": (-2048, 2047), "estimate_done": (0, 1), "small_offset": (0, 1),
          "k1": (0, 7), "k2": (0, 7), "centred": (0, 1), "phase": (0, 3), "count": (0, 9), "data": (0, 511),
          "samples": (0, (1 << 32) - 1), "prbs_lock": (0, 1), "prbs_errors": (0, (1 << 16) - 1)}
CASE_KEYS = ("corner", "vdd", "ppm", "seed", "tstop_s", "reset_release_s", "wake_s", "tx_start_s",
             "launch_delay_s", "phase0_s", "register_writes")
TX_KEYS = ("ui", "period", "t0", "ppm", "bits")
WORD_UI = 8
UNKNOWN = -1 << 40           # a field that printed x or z during reset
HEX_XZ = set("0123456789abcdefxz")
FEWEST_ROWS = 16
SUPPLIES = ("i_fe", "i_samp", "i_pi", "i_clk", "i_dig")

# SAMPLE INSTANTS
MAX_CYCLES = 16              # 4 GHz cycles searched back from a word's own span
MATCH = 0.95                 # agreement of the samples with vin at the chosen edges
GUARD = 0.3                  # of the peak |vin|: samples nearer zero are left out of the match
# A sampler resolves vin a little after its phase edge (10 ps at tt), so only samples whose vin
# keeps its sign and clears the guard from 1/8 UI before the edge to 1/4 UI after it are matched.
STABLE_UI = (-0.125, 0, 0.125, 0.25)
FEWEST_MATCHED = 64
SPREAD_LIMIT = 0.1           # UI rms of the phase edges about the word grid

# EYE CENTRES
ARRIVAL = 0.5                # of the peak |vin|: the victim's first bit has arrived
GLITCH_UI = 0.25             # crossings closer than this are a ripple about zero, not a bit
RUN_TOLERANCE = 0.4          # UI a run between crossings may differ from whole bits
MAX_DELAY_BITS = 100         # below the PRBS7 period, so the delay is not ambiguous
ALIGN_TAIL = 400

# A run with no first good word prints this, far above any limit, so that its row fails.
NO_GOOD_WORD_UI = 1e9
NO_LOCK_ERRORS = 1 << 16

# REGISTERS
CONTROL, ACQ_TIMEOUT, QUIET_WORDS = 0x00, 0x05, 0x06
TRIM_CODE = range(0x08, 0x0C)
IGNORED = {0x01, 0x02, 0x03, 0x04}      # command, gains and PI code under their overrides, calibration timeout


# READING A RUN

class RunError(ValueError):
    pass


@dataclass
class Trace:
    values: dict

    def __getitem__(self, name):
        return self.values[name]

    @property
    def rows(self):
        return self.values["time_ps"].size

    @property
    def times(self):
        return self.values["time_ps"] * 1e-12

    def codes(self, pi):
        field = self.values[f"sel_wt{pi}"]
        return np.array([UNKNOWN if value == UNKNOWN else decode(value >> 6 & 1, value >> 5 & 1, value & 31)
                         for value in field], dtype=np.int64)


def fields_of(line):
    """Fields split at spaces, tabs or commas."""
    return [field for field in re.split(r"[\s,]+", line) if field]


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"trace not found: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise RunError(f"{path}: empty")
    header = fields_of(lines[0])
    if tuple(header) != COLUMNS:
        raise RunError(f"{path}: columns {header} are not {list(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = fields_of(line)
        if len(fields) != len(COLUMNS):
            raise RunError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        in_reset = fields[COLUMNS.index("rst_n")] != "1"
        row = []
        for name, text in zip(COLUMNS, fields):
            # A register not yet reset prints x or z; that is read as UNKNOWN in reset only.
            letters = set(text.lower())
            if in_reset and name not in ("time_ps", "word", "rst_n") and letters & set("xz") and letters <= HEX_XZ:
                row.append(UNKNOWN)
                continue
            try:
                value = int(text, 16) if name == "samples" else float(text) if name == "time_ps" else int(text, 10)
            except ValueError:
                raise RunError(f"{path}:{number}: unreadable {name} {text!r}") from None
            if name == "samples" and len(text) > 8:
                raise RunError(f"{path}:{number}: samples must be 32-bit hex, got {text!r}")
            if name in RANGES and not RANGES[name][0] <= value <= RANGES[name][1]:
                raise RunError(f"{path}:{number}: {name} = {value} is outside {RANGES[name]}")
            row.append(value)
        rows.append(row)
    if len(rows) < FEWEST_ROWS:
        raise RunError(f"{path}: {len(rows)} rows, fewer than {FEWEST_ROWS}")
    values = {name: np.array([row[column] for row in rows], dtype=float if name == "time_ps" else np.int64)
              for column, name in enumerate(COLUMNS)}
    if not np.all(np.isfinite(values["time_ps"])):
        raise RunError(f"{path}: time_ps is not finite")
    if np.any(np.diff(values["time_ps"]) <= 0):
        raise RunError(f"{path}: time_ps does not rise row by row")
    skipped = np.flatnonzero(np.diff(values["word"]) != 1)
    if skipped.size:
        raise RunError(f"{path}: word {values['word'][skipped[0] + 1]} follows word {values['word'][skipped[0]]}")
    if np.any(~np.isin(values["count"], (UNKNOWN, 0, 7, 8, 9))):
        raise RunError(f"{path}: a word carries 0, 7, 8 or 9 bits")
    return Trace(values)


def read_json(path, keys):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"not found: {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    missing = [key for key in keys if not isinstance(record, dict) or key not in record]
    if missing:
        raise RunError(f"{path}: missing {missing}")
    return record


@dataclass
class Run:
    folder: Path
    trace: Trace
    case: dict
    tx: dict
    sent: np.ndarray
    raw: object

    @property
    def ui(self):
        return float(self.tx["ui"])


def read_run(folder):
    """Trace, case, transmitter and raw file of a run, each checked against the others."""
    folder = Path(folder)
    trace = read_trace(folder / "loop_trace.txt")
    case = read_json(folder / "case.json", CASE_KEYS)
    tx = read_json(folder / "tx.json", TX_KEYS)
    sent = np.array(tx["bits"], dtype=np.int64)
    if sent.size == 0 or np.any((sent != 0) & (sent != 1)):
        raise RunError(f"{folder / 'tx.json'}: bits must be 0 or 1")

    # the ppm of both files and its sign against the period
    ui, period, ppm = float(tx["ui"]), float(tx["period"]), float(case["ppm"])
    if float(tx["ppm"]) != ppm:
        raise RunError(f"tx.json says {tx['ppm']} ppm and case.json {ppm}")
    if abs(period * (1 + ppm * 1e-6) / ui - 1) > 1e-7:
        raise RunError(f"a period of {period:.6e} s is not {ppm:+g} ppm against {ui:.6e} s, faster positive")
    if abs(float(tx["t0"]) - float(case["tx_start_s"])) > 1e-15:
        raise RunError("tx.json's t0 is not case.json's tx_start_s")

    # a trace that ends early means an aborted run
    tstop = float(case["tstop_s"])
    if trace.times[-1] < tstop - 1.5 * WORD_UI * ui:
        raise RunError(f"the trace ends at {trace.times[-1] * 1e9:.3f} ns, short of {tstop * 1e9:.3f} ns")
    raw = read_raw(folder / "lane_loop.raw")
    if raw["time"][-1] < 0.999 * tstop:
        raise RunError(f"lane_loop.raw ends at {raw['time'][-1] * 1e9:.3f} ns, short of {tstop * 1e9:.3f} ns")
    return Run(folder, trace, case, tx, sent, raw)


def clock_check(run, tolerance=0.1):
    """Every trace row on its own rising clk_word edge of the raw file, one edge after another.

    A constant delay of the digital side (its bridge) is allowed and returned; a row off its
    edge by more than tolerance UI after that, or a skipped edge, is not.
    """
    raw, times, ui = run.raw, run.trace.times, run.ui
    edges = rising_edges(raw["time"], raw["clk_word"], float(run.case["vdd"]) / 2)
    index = np.searchsorted(edges, times + tolerance * ui, side="right") - 1
    if np.any(index < 0):
        raise RunError(f"trace row {int(np.argmax(index < 0))} comes before any rising clk_word edge")
    delay = float(np.median(times - edges[index]))
    index = np.clip(np.rint(np.interp(times - delay, edges, np.arange(edges.size))).astype(np.int64),
                    0, edges.size - 1)
    off = np.abs(times - delay - edges[index])
    worst = int(np.argmax(off))
    if off[worst] > tolerance * ui:
        raise RunError(f"trace row {worst} at {times[worst] * 1e9:.4f} ns is {off[worst] * 1e12:.1f} ps from "
                       f"its clk_word edge after a delay of {delay * 1e12:.1f} ps")
    skipped = np.flatnonzero(np.diff(index) != 1)
    if skipped.size:
        row = int(skipped[0]) + 1
        raise RunError(f"trace row {row} does not follow row {row - 1} on the next clk_word edge")
    return delay


# ROWS

def released(trace):
    rows = np.flatnonzero(trace["rst_n"] == 1)
    if rows.size == 0:
        raise RunError("rst_n never rises in the trace")
    return int(rows[0])


def wake_row(trace):
    rows = np.flatnonzero(trace["wake"] == 1)
    if rows.size == 0:
        raise RunError("wake never rises in the trace")
    return int(rows[0])


def tracking_rows(trace):
    rows = np.flatnonzero(trace["state"] == TRACK)
    if rows.size < 2:
        raise RunError("the logic never tracked")
    return rows


# SAMPLE INSTANTS

@dataclass
class Instants:
    times: np.ndarray         # rows x 32, NaN where no edge was found
    cycles: int               # 4 GHz cycles between a word's own span and its edges
    agreement: float
    matched: int
    latency: float            # s, mean from a word's sample 0 to the clk_word edge that holds it


def sample_instants(run, first_row):
    """The rising edge of the phase that took every sample of rows first_row.. of the trace.

    Sample p of a word is taken by sampler (p + 4) mod 8 on its phase's rising edge. A word held
    after clk_word edge T spans roughly the 8 UI before T less the demultiplexer's latency, which
    is found as the whole number of 4 GHz cycles whose edges make the samples agree with the sign
    of vin there (samples near a transition left out).
    """
    raw, trace, ui = run.raw, run.trace, run.ui
    t, vin = raw["time"], raw["vin"]
    threshold = float(run.case["vdd"]) / 2
    edges = [rising_edges(t, raw[f"ph{j}"], threshold) for j in range(SAMPLERS)]
    if any(edge.size < 2 for edge in edges):
        raise RunError("a sampling phase has fewer than two rising edges")
    rows = np.arange(first_row, trace.rows)
    position = np.arange(32)
    phase_of = sampler_of_sample(position)
    reference = trace.times[rows][:, None] + (position[None, :] - 32) * ui / 4
    bits = (trace["samples"][rows][:, None] >> position[None, :]) & 1

    def nearest(target, reach=ui / 2):
        found = np.full(target.shape, np.nan)
        for j in range(SAMPLERS):
            column = phase_of == j
            times = edges[j]
            index = np.clip(np.searchsorted(times, target[:, column]), 1, times.size - 1)
            before, after = times[index - 1], times[index]
            best = np.where(np.abs(after - target[:, column]) < np.abs(before - target[:, column]), after, before)
            found[:, column] = np.where(np.abs(best - target[:, column]) < reach, best, np.nan)
        return found

    # PHASE OF THE EDGES ON THE WORD GRID
    found = nearest(reference, reach=CLOCK_PERIOD)
    offsets = (found - reference)[np.isfinite(found)]
    if offsets.size == 0:
        raise RunError("no phase edge lies near the words of the trace")
    offset, spread = circular_mean(offsets, CLOCK_PERIOD)
    if spread > SPREAD_LIMIT * ui:
        raise RunError(f"the phase edges wander {spread / ui:.3f} UI rms about the word grid")

    # WHOLE CYCLES OF LATENCY
    started = t >= float(run.tx["t0"])
    peak = float(np.max(np.abs(vin[started]))) if np.any(started) else 0.0
    if peak <= 0:
        raise RunError("vin is flat after the transmitter starts")
    scores = []
    for cycles in range(-MAX_CYCLES, 2):
        instants = nearest(reference + offset + cycles * CLOCK_PERIOD)
        around = np.stack([np.interp(np.nan_to_num(instants) + step * ui, t, vin) for step in STABLE_UI])
        level = around[list(STABLE_UI).index(0)]
        usable = (np.isfinite(instants) & np.all(np.abs(around) > GUARD * peak, axis=0)
                  & np.all((around > 0) == (level > 0), axis=0))
        count = int(np.count_nonzero(usable))
        agreement = float(np.mean(bits[usable] == (level[usable] > 0))) if count else 0.0
        scores.append((agreement, count, cycles, instants))
    ranked = sorted(scores, key=lambda score: score[:3], reverse=True)
    agreement, count, cycles, instants = ranked[0]
    if count < FEWEST_MATCHED:
        raise RunError(f"only {count} samples clear the guard on vin")
    if agreement < MATCH:
        raise RunError(f"the samples agree with vin at best for {agreement:.1%} of {count} ({cycles} cycles)")
    if ranked[1][0] >= MATCH:
        raise RunError(f"the samples agree with vin at {cycles} and {ranked[1][2]} cycles alike")

    times = np.full((trace.rows, 32), np.nan)
    times[rows] = instants
    latency = float(np.nanmean(trace.times[rows] - instants[:, 0]))
    return Instants(times, cycles, agreement, count, latency)


# SELECTED BITS

def logic_bits(trace):
    """The bits of data and count, earliest first, with the samples row and position that gave each.

    Row r's data is the selection from the samples held after edge r - 1 (and the last sample
    of row r - 2 for a 9-bit word), which is checked bit by bit.
    """
    count = trace["count"]
    carrying = np.flatnonzero(count > 0)
    if carrying.size == 0:
        raise RunError("the logic gave no bits")
    if carrying[0] < 2:
        raise RunError("the logic gives bits before two words of samples are in the trace")
    j = np.arange(9)[None, :]
    taken = j < count[carrying][:, None]
    position = 4 * (j + 8 - count[carrying][:, None]) + trace["phase"][carrying][:, None]
    source = np.where(position < 0, carrying[:, None] - 2, carrying[:, None] - 1)
    position = np.where(position < 0, position + 32, position)
    picked = (trace["samples"][source] >> position) & 1
    given = (trace["data"][carrying][:, None] >> j) & 1
    wrong = np.flatnonzero(np.any(taken & (picked != given), axis=1))
    if wrong.size:
        row = int(carrying[wrong[0]])
        raise RunError(f"row {row}: data {trace['data'][row]:03x} is not the selection of the samples before it "
                       f"({wrong.size} rows differ)")
    bits = given[taken].astype(np.uint8)
    word = np.broadcast_to(carrying[:, None], taken.shape)[taken]
    first_bit = np.concatenate(([0], np.cumsum(count)[:-1]))
    selected = Selected(bits, word, position[taken], first_bit, count.copy())
    return selected, source[taken]


# EYE CENTRES FROM VIN

def arrival(run):
    """The first instant after the transmitter starts at which |vin| passes half its peak."""
    t, vin = run.raw["time"], run.raw["vin"]
    after = np.flatnonzero(t >= float(run.tx["t0"]))
    if after.size == 0:
        raise RunError("the raw file ends before the transmitter starts")
    level = np.abs(vin[after])
    above = np.flatnonzero(level > ARRIVAL * level.max())
    return float(t[after[above[0]]])


def zero_crossings(t, vin, start, ui):
    above = vin > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    times = t[index] - vin[index] * (t[index + 1] - t[index]) / (vin[index + 1] - vin[index])
    times = times[times > start]

    # a ripple about zero crosses twice in quick succession; both crossings go
    kept = []
    for time in times:
        if kept and time - kept[-1] < GLITCH_UI * ui:
            kept.pop()
        else:
            kept.append(time)
    return np.array(kept)


def eye_centres(run):
    period, ui = float(run.tx["period"]), run.ui
    # Crosstalk on the idle line can cross zero just before the victim arrives, so the count starts
    # at its arrival.
    crossings = zero_crossings(run.raw["time"], run.raw["vin"], arrival(run), ui)
    if crossings.size < 8:
        raise RunError(f"vin crosses zero {crossings.size} times after the victim arrives")
    runs = np.diff(crossings) / period
    bad = np.flatnonzero((np.rint(runs) < 1) | (np.abs(runs - np.rint(runs)) > RUN_TOLERANCE))
    if bad.size:
        k = int(bad[0])
        raise RunError(f"vin crossings at {crossings[k] * 1e9:.4f} and {crossings[k + 1] * 1e9:.4f} ns "
                       f"bound {runs[k]:.2f} bits")
    return crossings, period


def centre_of(instants, crossings, period):
    """Centre of the bit that holds each instant: runs between crossings split into whole bits."""
    instants = np.asarray(instants, dtype=float)
    index = np.searchsorted(crossings, instants, side="right") - 1
    inside = (index >= 0) & (index < crossings.size - 1)
    centre = np.full(instants.shape, np.nan)
    left = crossings[index[inside]]
    width = crossings[index[inside] + 1] - left
    bits = np.rint(width / period)
    step = width / bits
    which = np.clip(np.floor((instants[inside] - left) / step), 0, bits - 1)
    centre[inside] = left + (which + 0.5) * step
    return centre


def slot_delay(run, crossings, period):
    """Whole bits and fraction from a slot's leading edge at the transmitter to its centre at vin.

    The fraction comes from the crossings, the whole bits from the level of vin at the centres
    against the sent bits.
    """
    t0 = float(run.tx["t0"])
    fraction, _ = circular_mean((crossings - t0) / period, 1.0)
    centres = t0 + (np.arange(int((crossings[-1] - t0) / period)) + 0.5 + fraction) * period
    centres = centres[(centres > crossings[0]) & (centres < crossings[-1])]
    level = np.interp(centres, run.raw["time"], run.raw["vin"]) > 0
    slot = np.rint((centres - t0) / period - 0.5 - fraction).astype(np.int64)
    scores = []
    for delay in range(0, MAX_DELAY_BITS + 1):
        sent_slot = slot - delay
        inside = (sent_slot >= 0) & (sent_slot < run.sent.size)
        if np.count_nonzero(inside) < 16:
            continue
        scores.append((float(np.mean(level[inside] == (run.sent[sent_slot[inside]] == 1))), delay))
    if not scores:
        raise RunError("too few bit centres to find the delay of the victim")
    agreement, delay = max(scores)
    if agreement < MATCH:
        raise RunError(f"vin at the bit centres agrees with the sent bits at best for {agreement:.1%}")
    return delay, float(fraction)


def sent_slot(run, centres, period, delay, fraction):
    """Sent index of the bit whose centre is given, -1 outside the sent bits or with no centre."""
    t0 = float(run.tx["t0"])
    finite = np.isfinite(centres)
    slot = np.full(centres.shape, -1, dtype=np.int64)
    slot[finite] = np.rint((centres[finite] - t0) / period - 0.5 - fraction).astype(np.int64) - delay
    slot[(slot < 0) | (slot >= run.sent.size)] = -1
    return slot


# FIGURES

def first_after_wake(run):
    """Sent index of the first bit that starts at or after wake."""
    wake, t0, period = float(run.case["wake_s"]), float(run.tx["t0"]), float(run.tx["period"])
    return max(0, math.ceil((wake - t0) / period - 1e-9))


def lock_figures(selected, sent_estimate, sent, first_index):
    """The model's lock result on the logic's bits: first good word in UI from first_index and the compare after it."""
    lag = align(selected.bits, sent_estimate, sent, tail=ALIGN_TAIL)
    per_bit = bit_errors(selected.bits, lag, sent, 0, sent.size)
    words = word_results(selected, per_bit)
    good = first_good_word(words, selected.first_bit + lag)
    target = np.arange(selected.bits.size) + lag
    checked = per_bit >= 0
    after = checked & (target >= (good if good is not None else sent.size))
    return {"first_good_word_ui": None if good is None else good - first_index,
            "bits_after_first_good": int(np.count_nonzero(after)),
            "errors_after_first_good": int(np.count_nonzero(after & (per_bit == 1))),
            "bits_checked": int(np.count_nonzero(checked)),
            "bit_errors": int(np.count_nonzero(per_bit == 1)), "lag": int(lag)}


def prbs_figures(trace):
    """The logic's own checker: errors counted from its first lock to the end."""
    locked = np.flatnonzero(trace["prbs_lock"] == 1)
    if locked.size == 0:
        return {"prbs_errors_after_lock": NO_LOCK_ERRORS, "prbs_locked_words": 0, "prbs_lock_lost_words": 0}
    first = int(locked[0])
    errors = trace["prbs_errors"][first:]
    if np.any(np.diff(errors) < 0):
        raise RunError("the logic's PRBS error count falls after lock")
    lost = int(np.count_nonzero(trace["prbs_lock"][first:] == 0))
    return {"prbs_errors_after_lock": int(errors[-1] - errors[0]), "prbs_locked_words": int(errors.size - lost),
            "prbs_lock_lost_words": lost}


def quadrant_crossings(codes, tracking, step_limit=4):
    """Quadrant boundaries (every 32 codes, the wrap included) crossed between consecutive tracking rows."""
    codes = np.asarray(codes, dtype=np.int64)
    tracking = np.asarray(tracking, dtype=bool)
    pairs = np.flatnonzero(tracking[:-1] & tracking[1:])
    step = (codes[pairs + 1] - codes[pairs] + 64) % 128 - 64
    if np.any(np.abs(step) > step_limit):
        worst = int(pairs[np.argmax(np.abs(step))])
        raise RunError(f"the code steps from {codes[worst]} to {codes[worst + 1]} at row {worst + 1}, "
                       f"more than {step_limit} codes")
    before = codes[pairs]
    after = before + step
    return int(np.sum(np.abs(np.floor_divide(after, 32) - np.floor_divide(before, 32))))


def crossing_figures(codes, tracking):
    figures = {f"crossings_pi{pi}": quadrant_crossings(code, tracking) for pi, code in enumerate(codes)}
    figures["crossings_min"] = min(figures.values())
    return figures


def integral_figures(integral, ppm):
    """The integral word of the last row as a frequency offset, as the model bench reads it."""
    integral_ppm = ppm_of(int(integral))
    return {"integral_ppm": integral_ppm, "integral_error_ppm": abs(integral_ppm - ppm)}


def placement_per_word(rows, bit_rows, distance):
    """Per row: the mean distance of its bits from their eye centres, and the largest |distance|."""
    mean = np.full(rows.size, np.nan)
    largest = np.full(rows.size, np.nan)
    for number, row in enumerate(rows):
        chosen = distance[(bit_rows == row) & np.isfinite(distance)]
        if chosen.size:
            mean[number] = chosen.mean()
            largest[number] = np.abs(chosen).max()
    return mean, largest


def energy_figures(run, first_row, last_row, bridge_delay=0.0):
    """Supply energy from the clk_word edge of first_row to that of last_row over the bits the logic gave between."""
    trace, raw = run.trace, run.raw
    start, stop = (float(trace.times[row]) - bridge_delay for row in (first_row, last_row))
    bits = int(trace["count"][first_row + 1:last_row + 1].sum())
    if bits == 0:
        raise RunError("no bits were given in the tracking words")
    vdd = float(run.case["vdd"])
    supplies = {name[2:]: (vdd, raw[name]) for name in SUPPLIES}
    energy = energy_per_bit(raw["time"], supplies, start, stop, run.ui)
    joules = sum(energy.power_mw.values()) * 1e-3 * (stop - start)
    return {"energy_pj_per_bit": joules / bits * 1e12, "energy_bits": bits,
            **{f"power_{name}_mw": power for name, power in energy.power_mw.items()}}


@dataclass
class Measured:
    figures: dict
    words: list               # rows of loop_words.csv
    released: int
    wake: int
    latency: float
    instants: Instants
    bridge_delay: float       # s, trace rows after their clk_word edges in the raw file


WORD_COLUMNS = ("row", "ui_after_wake", "state", "code0", "code1", "code2", "code3", "integral", "phase",
                "placement_ui")


def measure(run):
    trace = run.trace
    bridge_delay = clock_check(run)
    first = released(trace)
    wake = wake_row(trace)
    tracking = tracking_rows(trace)
    instants = sample_instants(run, max(first, 1))
    selected, source = logic_bits(trace)

    # BITS AGAINST THE SENT ONES
    crossings, period = eye_centres(run)
    delay, fraction = slot_delay(run, crossings, period)
    bit_times = instants.times[source, selected.position]
    centres = centre_of(bit_times, crossings, period)
    estimate = sent_slot(run, centres, period, delay, fraction)
    figures = lock_figures(selected, estimate, run.sent, first_after_wake(run))
    if figures["first_good_word_ui"] is None:
        print("lane_loop: the last checked word has an error, so there is no first good word; "
              f"first_good_word_ui is printed as {NO_GOOD_WORD_UI:g}", file=sys.stderr)

    # LOGIC'S CHECKER, CODES AND INTEGRAL
    figures.update(prbs_figures(trace))
    if figures["prbs_locked_words"] == 0:
        print(f"lane_loop: the logic's PRBS checker never locked; prbs_errors_after_lock is printed as "
              f"{NO_LOCK_ERRORS}", file=sys.stderr)
    codes = [trace.codes(pi) for pi in range(4)]
    figures.update(crossing_figures(codes, trace["state"] == TRACK))
    figures.update(integral_figures(trace["integral"][-1], float(run.case["ppm"])))
    figures["tracking_words"] = int(tracking.size)

    # SELECTED SAMPLE AGAINST THE EYE CENTRE
    distance = (bit_times - centres) / run.ui
    mean, largest = placement_per_word(tracking, selected.word, distance)
    if not np.any(np.isfinite(mean)):
        raise RunError("no tracking word has a bit with an eye centre")
    figures["selected_phase_mean_ui"] = float(np.nanmean(mean))
    figures["selected_phase_worst_ui"] = float(np.nanmax(largest))

    # ENERGY
    figures.update(energy_figures(run, int(tracking[0]), int(tracking[-1]), bridge_delay))
    figures["channel_delay_ui"] = (delay + fraction) * period / run.ui

    # WORDS FOR THE PLOT
    # A row is placed at sample 0 of the word its registers were set from, the word held a row before.
    placement = np.full(trace.rows, np.nan)
    placement[tracking] = mean
    edges = np.concatenate(([trace.times[0] - WORD_UI * run.ui], trace.times[:-1]))
    sample_zero = edges - instants.latency
    wake_time = float(run.case["wake_s"])
    words = []
    for row in range(trace.rows):
        words.append({"row": row, "ui_after_wake": (sample_zero[row] - wake_time) / run.ui,
                      "state": known(trace["state"][row]), **{f"code{pi}": known(codes[pi][row]) for pi in range(4)},
                      "integral": known(trace["integral"][row]), "phase": known(trace["phase"][row]),
                      "placement_ui": placement[row]})
    return Measured(figures, words, first, wake, instants.latency, instants, bridge_delay)


def known(value):
    return np.nan if value == UNKNOWN else int(value)


def write_words(path, words):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=WORD_COLUMNS)
        writer.writeheader()
        for word in words:
            writer.writerow({name: ("" if isinstance(value, float) and not np.isfinite(value) else
                                    f"{value:.5g}" if isinstance(value, float) else value)
                             for name, value in word.items()})


def read_words(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"words not found: {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != WORD_COLUMNS:
            raise RunError(f"{path}: columns {reader.fieldnames} are not {list(WORD_COLUMNS)}")
        rows = list(reader)
    if not rows:
        raise RunError(f"{path}: no words")
    try:
        return {name: np.array([float(row[name]) if row[name] != "" else np.nan for row in rows])
                for name in WORD_COLUMNS}
    except ValueError:
        raise RunError(f"{path}: unreadable value") from None


# MODEL TWIN

def register_settings(writes):
    """Trims, acquisition timeout and quiet words that the register writes leave; the overrides the twin
    cannot follow are refused."""
    trims = [64] * SAMPLERS
    settings = {"acq_timeout": None, "quiet_words": None, "trim_override": 0}
    for entry in writes:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise RunError(f"a register write is [address, data], got {entry!r}")
        address, data = (int(value) for value in entry)
        if address == CONTROL:
            if data & 0b0110:
                raise RunError(f"CONTROL {data:#06x} sets a gain or PI override, which the twin has not")
            settings["trim_override"] = data >> 3 & 1
        elif address in TRIM_CODE:
            pair = 2 * (address - TRIM_CODE[0])
            trims[pair], trims[pair + 1] = data & 0x7F, data >> 8 & 0x7F
        elif address == ACQ_TIMEOUT:
            settings["acq_timeout"] = data
        elif address == QUIET_WORDS:
            settings["quiet_words"] = data & 0xFF
        elif address not in IGNORED:
            raise RunError(f"register {address:#04x} is not writable")
    if not settings["trim_override"]:
        raise RunError("the trims are not loaded through trim_override, and the twin has no calibration")
    settings["trims"] = trims
    return settings


def model_alignment(run, measured, ui):
    """Shift from the bench's time to the model's: t_model = t_bench + shift.

    ph0 at code 0 falls on 1 UI in the model, and it falls at ph0_at_code_zero(phase0) in the
    bench, modulo a clock period. The whole periods are chosen so that the bench's row r holds
    the samples of model word r - released, whose sample 0 the model takes on PI 0's complement
    edge at 8 UI a word.
    """
    shift = ui - ph0_at_code_zero(float(run.case["phase0_s"]))
    rows = np.arange(measured.released + 1, measured.wake)
    zero = measured.instants.times[rows, 0]
    rows, zero = rows[np.isfinite(zero)], zero[np.isfinite(zero)]
    if rows.size == 0:
        raise RunError("no sample instant was found between reset and wake")
    model_word = rows - measured.released
    periods = np.rint((WORD_UI * ui * model_word - zero - shift) / CLOCK_PERIOD)
    whole = int(np.median(periods))
    residual = float(np.median(zero + shift + whole * CLOCK_PERIOD - WORD_UI * ui * model_word))
    return shift + whole * CLOCK_PERIOD, residual


def ph0_offset(run, measured):
    """ph0's rising edges at code 0 in the bench (reset to wake) less where phase0_s puts them, in s."""
    times = run.trace.times
    edges = rising_edges(run.raw["time"], run.raw["ph0"], float(run.case["vdd"]) / 2)
    edges = edges[(edges > times[measured.released]) & (edges < times[measured.wake])]
    if edges.size == 0:
        raise RunError("ph0 has no rising edge between reset and wake")
    mean, _ = circular_mean(edges - ph0_at_code_zero(float(run.case["phase0_s"])), CLOCK_PERIOD)
    return (mean + CLOCK_PERIOD / 2) % CLOCK_PERIOD - CLOCK_PERIOD / 2


def model_twin(run, measured):
    """The link model on the bench's case.

    What cannot be the same: the model's words start on PI 0's complement edge, where the bench's
    divider starts them on whichever edge it powered up on (the whole clock periods of the shift
    take this up, to a residual printed with the figures); the model's PI steps land ideally on
    the word boundary, not the launch delay after the clk_word fall; its samplers carry Gaussian
    noise and its twin of the logic has no calibration, so it idles from reset release until wake.
    """
    from model.figures import Case, bit_truth, lock_result, selection
    from model.link import BLOCK_WORDS, Channel, Link
    from model.loop import Logic
    from model.params import load
    from model.pda import of_params
    from model.sampler import from_params as samplers_from_params
    from model.sim import Lane, run as run_lanes
    from model.stimulus import Transmitter

    params = load(run.folder / "params.json")
    pi = read_json(run.folder / "pi.json", ("phase0_s",))
    if float(pi["phase0_s"]) != float(run.case["phase0_s"]):
        raise RunError("pi.json's phase0_s is not case.json's")
    ui = params.ui
    if abs(ui - run.ui) > 1e-6 * ui:
        raise RunError("params.json and tx.json disagree on the UI")
    settings = register_settings(run.case["register_writes"])
    shift, residual = model_alignment(run, measured, ui)

    # CASE
    # Row r of the bench holds model record r - released - 1. Wake rises after the rising edge of
    # some row k, and the logic first samples it at the next one, so it is the model's wake from
    # word k - released on, as the logic bench drives it. The trace's wake column is printed at the
    # fall and can show it a row early, so the time is taken from case.json.
    edge = int(np.searchsorted(run.trace.times - measured.bridge_delay, float(run.case["wake_s"]))) - 1
    before = edge - measured.released
    if before < 0:
        raise RunError("wake rises before the logic leaves reset")
    shown = run.trace.rows - measured.released - 1
    words = int(math.ceil(shown / BLOCK_WORDS) * BLOCK_WORDS)
    ppm = float(run.case["ppm"])
    transmitter = Transmitter(ui=ui, slots=run.sent.size, start=float(run.tx["t0"]) + shift, ppm=ppm, rj_ui=0.0,
                              seed=int(run.case["seed"]))
    if not np.array_equal(transmitter.sent, run.sent):
        raise RunError("the bench's victim does not send the model's PRBS7 from 0x7F")
    samplers = samplers_from_params(params)
    channel = Channel(params, samplers, reference=transmitter.start)
    link = Link(params, transmitter, samplers=samplers, channel=channel, trims=settings["trims"])
    logic = Logic()
    if settings["acq_timeout"] is not None:
        logic.acq_timeout = settings["acq_timeout"]
    if settings["quiet_words"] is not None:
        logic.quiet_words = settings["quiet_words"]
    wake = np.zeros(words, dtype=bool)
    wake[before:] = True
    lane = Lane(link, wake, logic=logic, name="lane_loop twin")
    trace = run_lanes([lane])[0]
    case = Case(ppm, int(run.case["seed"]), words, lane, transmitter, wake, "lane_loop twin", trace=trace)

    # FIGURES
    centre = of_params(params).centre
    wake_index = max(0, math.ceil((float(run.case["wake_s"]) + shift - transmitter.start) / transmitter.period
                                  - 1e-9))
    good, _, _ = lock_result(case, centre, checked_ui=run.sent.size)
    figures = {"model_first_good_word_ui": None if good is None else good - wake_index,
               "model_integral_ppm": ppm_of(int(trace.integral[shown - 1])), "model_time_residual_ui": residual / ui,
               "ph0_offset_ps": ph0_offset(run, measured) * 1e12}

    # WORDS
    selected = selection(case)
    _, _, distance, _ = bit_truth(case, selected, centre)
    history = np.array(lane.history, dtype=np.int64)
    sample_zero = link.sample_times(np.arange(words), np.zeros(words, dtype=np.int64), history, history[1:])
    track = np.flatnonzero(trace.state == TRACK)
    mean, _ = placement_per_word(track, selected.word, distance)
    placement = np.full(words, np.nan)
    placement[track] = mean
    wake_time = float(run.case["wake_s"])
    rows = []
    for word in range(shown):
        # The bench's PIs latch a code in the high half after the rising edge that follows its launch,
        # so a row shows the code of the record before.
        code = int(trace.P[word - 1]) >> 8 if word else 0
        rows.append({"row": word + measured.released + 1,
                     "ui_after_wake": (sample_zero[word] - shift - wake_time) / ui,
                     "state": int(trace.state[word]), **{f"code{pi}": (code + 16 * pi) % 128 for pi in range(4)},
                     "integral": int(trace.integral[word]), "phase": int(trace.phase[word]),
                     "placement_ui": placement[word]})
    return figures, rows


def agreement(bench, model):
    fgw = bench["first_good_word_ui"]
    twin = model["model_first_good_word_ui"]
    return {"first_good_word_diff_ui": None if fgw is None or twin is None else fgw - twin,
            "integral_diff_ppm": bench["integral_ppm"] - model["model_integral_ppm"]}


# COMMAND LINE

def number(value):
    if value is None:
        return "none"
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def printed(figures):
    """Figures as printed: a first good word that does not exist, or a difference from one, is NO_GOOD_WORD_UI."""
    shown = dict(figures)
    for name in ("first_good_word_ui", "model_first_good_word_ui", "first_good_word_diff_ui"):
        if name in shown and shown[name] is None:
            shown[name] = NO_GOOD_WORD_UI
    return shown


def _figures_command(arguments):
    run = read_run(arguments.run)
    measured = measure(run)
    instants = measured.instants
    print(f"lane_loop: samples on their phase edges {instants.cycles} cycles from the word grid, agreeing with "
          f"vin for {instants.agreement:.1%} of {instants.matched}; demultiplexer latency "
          f"{instants.latency * 1e12:.1f} ps to the clk_word edge; reset released at row {measured.released}, "
          f"wake at row {measured.wake}; trace rows {measured.bridge_delay * 1e12:.1f} ps after their clk_word edges",
          file=sys.stderr)
    for name, value in printed(measured.figures).items():
        if name != "lag":
            print(f"{name} = {number(value)}")
    write_words(run.folder / "loop_words.csv", measured.words)
    if arguments.json:
        Path(arguments.json).write_text(json.dumps(measured.figures, indent=1) + "\n")


def _model_command(arguments):
    run = read_run(arguments.run)
    measured = measure(run)
    figures, rows = model_twin(run, measured)
    figures.update(agreement(measured.figures, figures))
    write_words(run.folder / "model_words.csv", rows)
    if figures["model_first_good_word_ui"] is None:
        print("lane_loop: the model's last checked word has an error, so it has no first good word; "
              f"model_first_good_word_ui and first_good_word_diff_ui are printed as {NO_GOOD_WORD_UI:g}",
              file=sys.stderr)
    for name, value in printed(figures).items():
        print(f"{name} = {number(value)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.lane_loop")
    commands = parser.add_subparsers(dest="command", required=True)
    figures = commands.add_parser("figures", help="figures of a lane_loop run and its loop_words.csv")
    figures.add_argument("run", help="run folder")
    figures.add_argument("--json", help="figures as JSON")
    figures.set_defaults(handler=_figures_command)
    model = commands.add_parser("model", help="the link model on the same case, and model_words.csv")
    model.add_argument("run", help="run folder")
    model.set_defaults(handler=_model_command)
    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except (ValueError, OSError, KeyError) as error:
        print(f"lane_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
