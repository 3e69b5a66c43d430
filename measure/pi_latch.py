"""Misplaced edges, wrong loads and the shortest pulse of the code-latch bench, from its raw file."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.blocks import LATCH_NODES, MeasurementError, crossings
from measure.pi_bench import PERIOD, TOLERANCE, circular_distance, decode, pulse_widths
from measure.pi_bench import phase_of as phase
from measure.raw import MissingVector, read_raw

PIS = 4
OUTPUTS = [f"{side}{index}" for index in range(PIS) for side in ("p", "pb")]
WORD_START = 1e-9                       # the power-up load is over by then
SETTLED_EDGES = 2                       # edges of the last code after its load
LATCH_READ = 10e-12                     # ahead of the next clk_word rise
DN_CODES = [15 + 16 * index for index in range(PIS)]     # loaded by the even words
UP_CODES = [16 + 16 * index for index in range(PIS)]     # loaded by power-up and the odd words
TICKS = re.compile(r"^pi_latch: ngspice user and system ticks (\d+) (\d+)\s*$", re.MULTILINE)
WORD_RISES = re.compile(r"^word_rises = (\S*)\s*$", re.MULTILINE)


def word_rises(t, word, vdd):
    rises = crossings(t, word, vdd / 2, True)
    return rises[rises > WORD_START]


def misplaced_edges(edges, reference, words):
    """Rising edges that sit more than TOLERANCE from both the code before their word and the code
    after it, and swallowed edges.

    words holds the clk_word rises of one PI. The code before a word is read at the last edge ahead
    of its rise and the code after it at the last edge ahead of the next rise (or the end), so that
    an output still settling from a step is not taken for a misplaced edge. A rise more than one
    and a half periods after the one before is a swallowed edge.
    """
    edges = np.asarray(edges, dtype=float)
    words = np.asarray(words, dtype=float)
    found = []
    for index, rise in enumerate(words):
        stop = words[index + 1] if index + 1 < words.size else np.inf
        before = edges[edges < rise]
        inside = edges[(edges > rise) & (edges <= stop)]
        if before.size == 0 or inside.size == 0:
            raise MeasurementError(f"no rising edge before or after word {index}")
        old = phase(before[-1], reference)
        new = phase(inside[-1], reference)
        for edge in inside:
            offset = phase(edge, reference)
            if circular_distance(offset, old) > TOLERANCE and circular_distance(offset, new) > TOLERANCE:
                found.append(float(edge))
    checked = edges[edges > words[0] - PERIOD]
    found += [float(edge) for edge, gap in zip(checked[1:], np.diff(checked)) if gap > 1.5 * PERIOD]
    return sorted(found)


def misplaced(edges, reference, words):
    return len(misplaced_edges(edges, reference, words))


def wrong_loads(t, latches, words, codes, vdd):
    """Words after which the latch does not hold its code at rails, read just ahead of the next rise.

    Word 0, 2, ... load codes[0] and word 1, 3, ... codes[1]. latches maps each LATCH_NODES name
    to its wave.
    """
    found = []
    for index, rise in enumerate(words):
        at = words[index + 1] - LATCH_READ if index + 1 < words.size else t[-1]
        levels = [float(np.interp(at, t, latches[name])) for name in LATCH_NODES]
        if decode(levels, vdd) != codes[index % 2]:
            found.append(index)
    return found


def output_figures(t, wave, vdd, reference, words):
    """Times of the misplaced edges and the shortest pulse of one output after the first word."""
    rises = crossings(t, wave, vdd / 2, True)
    start, end = words[0], words[-1]
    if rises[rises < start].size == 0:
        raise MeasurementError("no rising edge before the first word")
    if rises[rises > end].size < SETTLED_EDGES:
        raise MeasurementError(f"fewer than {SETTLED_EDGES} rising edges after the last word")
    found = misplaced_edges(rises, reference, words)
    widths = pulse_widths(t, wave, vdd, start)
    if widths.size < 2:
        raise MeasurementError("fewer than two whole pulses after the first word")
    return found, float(widths.min())


def bench_figures(raw, vdd, words):
    """Bench figures, with the misplaced edges and wrong loads of each PI split by word train."""
    t = np.asarray(raw["time"], dtype=float)
    reference = crossings(t, raw["s0"], vdd / 2, True)
    if reference.size == 0:
        raise MeasurementError("the ck0 source never rises")
    trains = []
    for index in range(PIS):
        rises = word_rises(t, raw[f"w{index}"], vdd)
        if rises.size != words:
            raise MeasurementError(f"clk_word of PI {index} rises {rises.size} times where {words} were planned")
        trains.append(rises)
    if t[-1] < max(rises[-1] for rises in trains) + 3 * PERIOD:
        raise MeasurementError(f"the run stops at {t[-1]:.4g} s, less than three periods after the last word")
    shortest = np.inf
    by_train = {}
    for index, rises in enumerate(trains):
        found = []
        for name in (f"p{index}", f"pb{index}"):
            try:
                edges, pulse = output_figures(t, raw[name], vdd, reference[0], rises)
            except MeasurementError as error:
                raise MeasurementError(f"{name}: {error}") from None
            found += edges
            shortest = min(shortest, pulse)
        latches = {node: raw[f"xpi{index}.{node}"] for node in LATCH_NODES}
        codes = (DN_CODES[index], UP_CODES[index])
        found += [float(rises[word]) for word in wrong_loads(t, latches, rises, codes, vdd)]
        for time in found:
            word = int(np.searchsorted(rises, time, side="right")) - 1
            key = (index, "even" if word % 2 == 0 else "odd")
            by_train[key] = by_train.get(key, 0) + 1
    return {"misplaced_edges": sum(by_train.values()), "shortest_pulse_ps": shortest * 1e12,
            "by_train": by_train}


def planned_word_rises(log_text):
    """clk_word rises of each PI after power-up, as the deck echoes them."""
    found = WORD_RISES.findall(log_text)
    if len(found) != 1:
        raise MeasurementError(f"the run log holds {len(found)} word_rises lines where one was expected")
    if not found[0].isdigit() or int(found[0]) == 0:
        raise MeasurementError(f"the run log gives {found[0]!r} word rises")
    return int(found[0])


def ngspice_cpu_seconds(log_text, ticks_per_second):
    """User and system seconds of the deck's ngspice, from the clock ticks that the deck echoes last."""
    found = TICKS.findall(log_text)
    if len(found) != 1:
        raise MeasurementError(f"the run log holds {len(found)} lines of ngspice clock ticks where one was expected")
    user, system = found[0]
    return (int(user) + int(system)) / ticks_per_second


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default=None)
    parser.add_argument("--log", default=None, help="ngspice's output, run.log of the run by default")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)
    raw_path = Path(arguments.raw) if arguments.raw else Path(os.environ["SIGNOFF_DIR"]) / "pi_latch.raw"
    log_path = Path(arguments.log) if arguments.log else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        for path in (raw_path, log_path):
            if not path.is_file() or path.stat().st_size == 0:
                raise MeasurementError(f"expected output {path} is missing or empty")
        log_text = log_path.read_text(errors="replace")
        cpu = ngspice_cpu_seconds(log_text, os.sysconf("SC_CLK_TCK"))
        figures = bench_figures(read_raw(raw_path), vdd, planned_word_rises(log_text))
    except (MeasurementError, MissingVector, ValueError) as error:
        print(f"pi_latch: {error}", file=sys.stderr)
        return 1
    for (index, train), count in sorted(figures["by_train"].items()):
        print(f"pi_latch: PI {index}, {train} words: {count} misplaced edges or wrong loads")
    print(f"misplaced_edges = {figures['misplaced_edges']}")
    print(f"shortest_pulse_ps = {figures['shortest_pulse_ps']:.2f}")
    print(f"cpu_seconds = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
