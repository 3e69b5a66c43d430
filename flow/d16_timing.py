import argparse
import sys

import numpy as np

from measure.lane_post import clock_edges
from measure.raw import read_raw

DEMUX_WIDTH = 16


def crossings(t, signal, threshold):
    above = signal > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def d16_delays(t, clock, d16, threshold, settle):
    """Delay of every d16 crossing after settle from the clk_word edge before it.

    Returns a dict with the delays after rising and after falling edges, in seconds.
    """
    # The edges start with a falling one and alternate, as clock_edges checks.
    edges = clock_edges(t, clock, threshold, settle)
    rising = np.arange(edges.size) % 2 == 1
    delays = {"rising": [], "falling": []}
    for n, signal in enumerate(d16):
        times = crossings(t, signal, threshold)
        times = times[(times > edges[0]) & (times < edges[-1])]
        before = np.searchsorted(edges, times, side="right") - 1
        for time, k in zip(times, before):
            delays["rising" if rising[k] else "falling"].append(time - edges[k])
    if not delays["rising"] or not delays["falling"]:
        raise ValueError("d16 does not move after both clk_word edges")
    return {edge: np.array(values) for edge, values in delays.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="d16 change times after the clk_word edges of a lane run")
    parser.add_argument("raw")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--settle", type=float, default=1.5e-9, help="s")
    arguments = parser.parse_args(argv)

    raw = read_raw(arguments.raw)
    d16 = [raw[f"d16_{n}"] for n in range(DEMUX_WIDTH)]
    delays = d16_delays(raw["time"], raw["clk_word"], d16, arguments.vdd / 2, arguments.settle)
    for edge, values in delays.items():
        print(f"d16_after_{edge}_min_ps = {values.min() * 1e12:.1f}")
        print(f"d16_after_{edge}_max_ps = {values.max() * 1e12:.1f}")
        print(f"d16_after_{edge}_changes = {values.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
