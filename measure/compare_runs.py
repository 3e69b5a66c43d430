import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.raw import read_raw

CLOCKS = [f"ph{j}" for j in range(8)] + ["clk_word"]
DATA = [f"d16_{n}" for n in range(16)]
FIGURES = ["prbs_errors", "prbs_bits", "eye_width_ui", "eye_height_mv", "energy_pj_per_bit",
           "demux_latency_ps", "cpu_seconds", "cpu_s_per_bit"]
MARGIN = 50e-12  # s, run edges looked for beyond the window
MAX_SHIFT = 25e-12  # s, an edge further off than this is a different edge


@dataclass
class EdgeShift:
    signal: str
    shift: float  # s, run less reference, largest in size
    at: float  # s, reference edge
    edges: int


@dataclass
class Comparison:
    window: tuple  # s
    clocks: EdgeShift
    data: EdgeShift
    vin_difference: float  # V, largest in size
    vin_at: float  # s
    reference: dict
    run: dict
    time_points: int
    iterations: int


# BENCH OUTPUT

def read_figures(path, names=FIGURES):
    """The bench's 'name = value' lines; every name asked for must be there exactly once."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"bench output not found: {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise ValueError(f"{path}:{number}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} has no number: {line!r}") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{path}:{number}: {name} is {value.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} prints no {', '.join(missing)}")
    return found


def read_counts(path):
    """Time points and Newton iterations of the transient, from an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"ngspice log not found: {path}")
    text = path.read_text(errors="replace")
    counts = []
    for label in ("Transient timepoints", "Transient iterations"):
        found = re.findall(rf"^{label} = (\d+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path} gives {len(found)} '{label}' lines, expected one")
        counts.append(int(found[0]))
    return tuple(counts)


def read_window(path):
    """Span of the eye window and the energy window that the run's figures were taken over."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"figures record not found: {path}")
    record = json.loads(path.read_text())
    try:
        spans = [tuple(float(value) for value in record[key]) for key in ("window_s", "energy_window_s")]
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path} holds no window_s and energy_window_s pairs") from None
    if any(len(span) != 2 or not span[1] > span[0] for span in spans):
        raise ValueError(f"{path}: a window is empty or malformed: {spans}")
    return min(span[0] for span in spans), max(span[1] for span in spans)


# EDGES

def crossings(t, v, threshold):
    """Times of the crossings of threshold, and whether each one rises."""
    above = v > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index]), ~above[index]


def edge_shift(name, reference, run, threshold, window, margin=MARGIN, max_shift=MAX_SHIFT):
    """Worst shift of the run's edges against the reference's, matched edge by edge in the window.

    Each reference edge in the window takes the nearest run edge. A missing, extra or
    reversed edge, or one further off than max_shift, raises.
    """
    start, stop = window
    ref_times, ref_rising = crossings(*reference, threshold)
    run_times, run_rising = crossings(*run, threshold)
    inside = (ref_times >= start) & (ref_times <= stop)
    ref_times, ref_rising = ref_times[inside], ref_rising[inside]
    near = (run_times >= start - margin) & (run_times <= stop + margin)
    run_times, run_rising = run_times[near], run_rising[near]
    if ref_times.size == 0:
        raise ValueError(f"{name} has no edge in the window of the reference run")
    if run_times.size == 0:
        raise ValueError(f"{name} has no edge in the window of the compared run")

    nearest = np.argmin(np.abs(run_times[None, :] - ref_times[:, None]), axis=1)
    shifts = run_times[nearest] - ref_times
    worst = int(np.argmax(np.abs(shifts)))
    if abs(shifts[worst]) > max_shift:
        raise ValueError(f"{name}: the edge at {ref_times[worst] * 1e9:.4f} ns has no counterpart within "
                         f"{max_shift * 1e12:.0f} ps (nearest {shifts[worst] * 1e12:+.1f} ps)")
    if np.unique(nearest).size != nearest.size:
        raise ValueError(f"{name}: two reference edges meet the same edge of the compared run")
    reversed_edge = np.flatnonzero(run_rising[nearest] != ref_rising)
    if reversed_edge.size:
        raise ValueError(f"{name}: the edge at {ref_times[reversed_edge[0]] * 1e9:.4f} ns goes the other way")
    # An edge that moved across a window end is no extra edge, so look for those well inside.
    extra = np.setdiff1d(np.flatnonzero((run_times >= start + max_shift) & (run_times <= stop - max_shift)), nearest)
    if extra.size:
        raise ValueError(f"{name}: the compared run has an extra edge at {run_times[extra[0]] * 1e9:.4f} ns")
    return EdgeShift(name, float(shifts[worst]), float(ref_times[worst]), int(ref_times.size))


def worst_edge_shift(names, reference, run, threshold, window):
    shifts = [edge_shift(name, (reference["time"], reference[name]), (run["time"], run[name]), threshold, window)
              for name in names]
    return max(shifts, key=lambda shift: abs(shift.shift))


# DIFFERENTIAL INPUT

def largest_difference(reference, run, window):
    """Largest |run - reference| on the union of both time grids inside the window."""
    (t_ref, v_ref), (t_run, v_run) = reference, run
    start, stop = window
    for t in (t_ref, t_run):
        if not t[0] <= start < stop <= t[-1]:
            raise ValueError(f"window {start:.6g}..{stop:.6g} s is not inside the data {t[0]:.6g}..{t[-1]:.6g} s")
    grid = np.union1d(t_ref[(t_ref >= start) & (t_ref <= stop)], t_run[(t_run >= start) & (t_run <= stop)])
    grid = np.union1d(grid, [start, stop])
    difference = np.interp(grid, t_run, v_run) - np.interp(grid, t_ref, v_ref)
    worst = int(np.argmax(np.abs(difference)))
    return float(difference[worst]), float(grid[worst])


# RUNS

def compare(reference_folder, run_folder, vdd):
    reference_folder, run_folder = Path(reference_folder), Path(run_folder)
    window = read_window(reference_folder / "figures.json")
    reference = read_raw(reference_folder / "lane.raw")
    run = read_raw(run_folder / "lane.raw")
    threshold = vdd / 2
    clocks = worst_edge_shift(CLOCKS, reference, run, threshold, window)
    data = worst_edge_shift(DATA, reference, run, threshold, window)
    vin, vin_at = largest_difference((reference["time"], reference["vin"]), (run["time"], run["vin"]), window)
    return Comparison(window, clocks, data, vin, vin_at,
                      read_figures(reference_folder / "lane.out"), read_figures(run_folder / "lane.out"),
                      *read_counts(run_folder / "ngspice.log"))


def table_rows(name, comparison):
    figures = comparison.run
    return [name,
            f"{figures['cpu_seconds']:.0f}",
            f"{figures['cpu_s_per_bit']:.2f}",
            f"{comparison.clocks.shift * 1e12:+.2f} ({comparison.clocks.signal})",
            f"{comparison.data.shift * 1e12:+.2f} ({comparison.data.signal})",
            f"{comparison.vin_difference * 1e3:+.2f}",
            f"{figures['prbs_errors']:.0f} of {figures['prbs_bits']:.0f}",
            f"{figures['eye_width_ui']:.4f}",
            f"{figures['eye_height_mv']:.2f}",
            f"{figures['energy_pj_per_bit']:.4f}",
            f"{figures['demux_latency_ps']:.1f}",
            f"{comparison.time_points:,}",
            f"{comparison.iterations:,}"]


HEADINGS = ["Run", "CPU s", "CPU s/bit", "Clock edge (ps)", "d16 edge (ps)", "vin (mV)", "PRBS errors",
            "Eye width (UI)", "Eye height (mV)", "Energy (pJ/bit)", "Latency (ps)", "Time points", "Iterations"]
COUNT_COLUMNS = 2  # printed as a second table, to keep the lines short


def simple_table(headings, rows):
    rows = [headings] + rows
    widths = [max(len(row[column]) for row in rows) for column in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def rst_table(rows):
    """Figures and shifts in one reStructuredText table, time points and iterations in a second."""
    split = len(HEADINGS) - COUNT_COLUMNS
    figures = simple_table(HEADINGS[:split], [row[:split] for row in rows])
    counts = simple_table(HEADINGS[:1] + HEADINGS[split:], [row[:1] + row[split:] for row in rows])
    return figures + "\n" + counts


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.compare_runs",
                                     description="Lane runs against a reference run of the same deck")
    parser.add_argument("reference", help="run folder with lane.raw, lane.out and figures.json")
    parser.add_argument("runs", nargs="+", help="run folders to compare")
    parser.add_argument("--vdd", type=float, required=True, help="V")
    arguments = parser.parse_args(argv)
    try:
        reference = Path(arguments.reference)
        rows = [table_rows(reference.name, compare(reference, reference, arguments.vdd))]
        for folder in map(Path, arguments.runs):
            rows.append(table_rows(folder.name, compare(reference, folder, arguments.vdd)))
    except (ValueError, OSError) as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1
    print(rst_table(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
