"""The logic's word trace from a closed-loop lane run, each word timed on the transistor clk_word."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.raw import read_raw

PREFIX = "loop_trace"
COLUMNS = ("word", "rst_n", "wake", "state", "sel_wt0", "sel_wt1", "sel_wt2", "sel_wt3", "phase_acc", "integral",
           "preset", "estimate_done", "small_offset", "k1", "k2", "centred", "phase", "count", "data", "samples",
           "prbs_lock", "prbs_errors")
HEX_COLUMNS = ("samples",)


def rows_of(log_text):
    """The wrapper's trace lines from an ngspice log, as lists of integers in COLUMNS order."""
    rows = []
    for number, line in enumerate(log_text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != PREFIX:
            continue
        if len(fields) != len(COLUMNS) + 1:
            raise ValueError(f"log line {number}: {len(fields) - 1} trace fields, not {len(COLUMNS)}")
        try:
            row = [int(value, 16 if name in HEX_COLUMNS else 10) for name, value in zip(COLUMNS, fields[1:])]
        except ValueError:
            raise ValueError(f"log line {number}: a trace field is not a number: {line.strip()!r}") from None
        if row[0] != len(rows):
            raise ValueError(f"log line {number}: word {row[0]} follows {len(rows) - 1}")
        rows.append(row)
    if not rows:
        raise ValueError("the log holds no trace line")
    return rows


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1]) if rising is None else \
        np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def timed(rows, time, clock, vdd):
    """Each row with the rising clk_word edge before the fall that printed it.

    A row prints on every fall the logic sees; the bridge can pass one more at the start than the
    analog wave crosses, so a surplus first row is dropped. Rows with no rise before them are dropped.
    """
    falls = crossings(time, clock, vdd / 2, rising=False)
    rises = crossings(time, clock, vdd / 2, rising=True)
    if len(rows) == falls.size + 1:
        rows = rows[1:]
    if len(rows) != falls.size:
        raise ValueError(f"{len(rows)} trace rows against {falls.size} falls of clk_word")
    result = []
    for row, fall in zip(rows, falls):
        before = rises[rises < fall]
        if before.size:
            result.append((before[-1], row))
    if not result:
        raise ValueError("no trace row follows a rising edge of clk_word")
    return result


def write(path, timed_rows):
    lines = [" ".join(("time_ps",) + COLUMNS)]
    for edge, row in timed_rows:
        values = [f"{value:08x}" if name in HEX_COLUMNS else str(value) for name, value in zip(COLUMNS, row)]
        lines.append(" ".join([f"{edge * 1e12:.1f}"] + values))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop_trace", description=__doc__)
    parser.add_argument("log", help="ngspice log with the wrapper's trace lines")
    parser.add_argument("raw", help="the run's raw file with clk_word")
    parser.add_argument("out")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        rows = rows_of(Path(arguments.log).read_text())
        raw = read_raw(arguments.raw)
        result = timed(rows, raw["time"], raw["clk_word"], arguments.vdd)
    except (OSError, ValueError, KeyError) as error:
        print(f"loop_trace: {error}", file=sys.stderr)
        return 1
    write(arguments.out, result)
    states = [row[COLUMNS.index("state")] for _, row in result]
    print(f"trace: {len(result)} words from {result[0][0] * 1e9:.3f} to {result[-1][0] * 1e9:.3f} ns, "
          f"states {' '.join(str(state) for state in sorted(set(states)))}", file=sys.stderr)
    print(f"trace_words = {len(result)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
