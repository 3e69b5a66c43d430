import json

import numpy as np
import pytest

from measure import compare_runs
from measure.compare_runs import CLOCKS, DATA
from measure.raw import RawVectors

VDD = 0.7
RAMP = 10e-12
WINDOW = (2e-9, 8e-9)
STOP = 10e-9


def wave(t, edges, level=0):
    """Rail-to-rail steps with linear 10 ps ramps centred on the edges."""
    v = np.full_like(t, VDD * level)
    for edge in edges:
        step = np.clip((t - edge) / RAMP + 0.5, 0, 1)
        v += (VDD if level == 0 else -VDD) * step
        level = 1 - level
    return v


def clock_edges(period, delay):
    return np.arange(delay, STOP - 0.1e-9, period / 2)


def data_edges(seed):
    bits = np.random.default_rng(seed).integers(0, 2, 20)
    return np.flatnonzero(np.diff(bits)) * 500e-12 + 0.73e-9


def lane_vectors(t, moved=None, vin_bump=0.0):
    """Clocks, d16 and vin of a lane; moved maps a signal to {edge index: shift in s}."""
    moved = moved or {}
    vectors = {"time": t}
    edges = {}
    for j, name in enumerate(CLOCKS[:-1]):
        edges[name] = clock_edges(250e-12, 0.4e-9 + j * 31.25e-12)
    edges["clk_word"] = clock_edges(1e-9, 0.45e-9)
    for n, name in enumerate(DATA):
        edges[name] = data_edges(n)
    for name, times in edges.items():
        times = times.copy()
        for index, shift in moved.get(name, {}).items():
            times[index] += shift
        vectors[f"v({name})"] = wave(t, times)
    vectors["vin"] = 0.15 * np.sin(2 * np.pi * 4e9 * t) + vin_bump * np.exp(-((t - 5.2e-9) / 20e-12) ** 2)
    return RawVectors("lane", "Transient Analysis", vectors)


REFERENCE_GRID = np.arange(0, STOP, 1e-12)
RUN_GRID = np.arange(0.4e-12, STOP, 3e-12)


def test_known_shifts():
    reference = lane_vectors(REFERENCE_GRID)
    run = lane_vectors(RUN_GRID, moved={"ph3": {20: 0.7e-12}, "ph6": {20: -0.4e-12}, "d16_5": {3: -1.3e-12}},
                       vin_bump=2e-3)
    clocks = compare_runs.worst_edge_shift(CLOCKS, reference, run, VDD / 2, WINDOW)
    data = compare_runs.worst_edge_shift(DATA, reference, run, VDD / 2, WINDOW)
    assert (clocks.signal, clocks.shift) == ("ph3", pytest.approx(0.7e-12, abs=0.02e-12))
    assert clocks.at == pytest.approx(0.4e-9 + 3 * 31.25e-12 + 20 * 125e-12, abs=1e-15)
    assert (data.signal, data.shift) == ("d16_5", pytest.approx(-1.3e-12, abs=0.02e-12))
    vin, at = compare_runs.largest_difference((REFERENCE_GRID, reference["vin"]), (RUN_GRID, run["vin"]), WINDOW)
    assert vin == pytest.approx(2e-3, abs=0.15e-3)
    assert at == pytest.approx(5.2e-9, abs=2e-12)


def test_worst_in_both_orders():
    reference = lane_vectors(REFERENCE_GRID)
    first = lane_vectors(RUN_GRID, moved={"ph1": {24: 0.3e-12}, "ph6": {30: -0.9e-12}})
    second = lane_vectors(RUN_GRID, moved={"ph1": {24: -0.9e-12}, "ph6": {30: 0.3e-12}})
    worst = compare_runs.worst_edge_shift(CLOCKS, reference, first, VDD / 2, WINDOW)
    assert (worst.signal, worst.shift) == ("ph6", pytest.approx(-0.9e-12, abs=0.02e-12))
    worst = compare_runs.worst_edge_shift(CLOCKS, reference, second, VDD / 2, WINDOW)
    assert (worst.signal, worst.shift) == ("ph1", pytest.approx(-0.9e-12, abs=0.02e-12))

    # REFERENCE AND RUN SWAPPED
    backward = compare_runs.worst_edge_shift(CLOCKS, first, reference, VDD / 2, WINDOW)
    assert (backward.signal, backward.shift) == ("ph6", pytest.approx(0.9e-12, abs=0.02e-12))
    vin, _ = compare_runs.largest_difference((RUN_GRID, lane_vectors(RUN_GRID, vin_bump=-3e-3)["vin"]),
                                             (REFERENCE_GRID, reference["vin"]), WINDOW)
    assert vin == pytest.approx(3e-3, abs=0.05e-3)


def test_changed_edges_fail():
    t = REFERENCE_GRID
    edges = [3e-9, 4e-9, 5e-9, 6e-9]
    reference = {"time": t, "d16_2": wave(t, edges)}
    cases = [(edges, [3e-9, 5e-9, 6e-9], "no counterpart"),
             (edges, [3e-9, 4e-9, 4.5e-9, 4.6e-9, 5e-9, 6e-9], "extra edge"),
             ([3e-9, 4e-9, 4.02e-9, 5e-9, 6e-9], [3e-9, 4.01e-9, 5e-9, 6e-9], "same edge")]
    for reference_edges, run_edges, message in cases:
        with pytest.raises(ValueError, match=message):
            compare_runs.worst_edge_shift(["d16_2"], {"time": t, "d16_2": wave(t, reference_edges)},
                                          {"time": t, "d16_2": wave(t, run_edges)}, VDD / 2, WINDOW)
    inverted = {"time": t, "d16_2": wave(t, [3e-9, 4e-9, 5e-9, 6e-9], level=1)}
    with pytest.raises(ValueError, match="other way"):
        compare_runs.worst_edge_shift(["d16_2"], reference, inverted, VDD / 2, WINDOW)
    flat = {"time": t, "d16_2": np.zeros_like(t)}
    with pytest.raises(ValueError, match="no edge"):
        compare_runs.worst_edge_shift(["d16_2"], reference, flat, VDD / 2, WINDOW)


def write_raw(path, vectors):
    names = [name for name in vectors if name != "time"]
    t = vectors["time"]
    lines = ["Title: lane", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {t.size}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names, 1)]
    lines.append("Values:")
    columns = np.column_stack([t] + [vectors[name] for name in names])
    for k, row in enumerate(columns):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


OUTPUT = """eye window 2.0000 .. 8.0000 ns, 48 bits
prbs_errors = {errors}
prbs_bits = 127
eye_width_ui = 0.9660
eye_height_mv = {height}
energy_pj_per_bit = 0.1500
power_fe_mw = -1.6e-07
demux_latency_ps = 946.0
rx_slice_finfets = 1000
simulated_ui = 176
cpu_seconds = {cpu}
cpu_s_per_bit = {per_bit}
"""


LOG = """Total analysis time (seconds) = 600.1

Transient timepoints = {points}

Transient iterations = {iterations}
Note: Simulation executed from .control section
"""


def write_run(folder, vectors, errors=0, height="306.00", cpu=600.0, points=9149, iterations=36075):
    folder.mkdir()
    grid = vectors["time"]
    keep = {"time": grid[::2]}
    keep.update({name: vectors[name][::2] for name in vectors if name != "time"})
    write_raw(folder / "lane.raw", keep)
    (folder / "lane.out").write_text(OUTPUT.format(errors=errors, height=height, cpu=cpu, per_bit=cpu / 176))
    (folder / "figures.json").write_text(json.dumps({"window_s": [2.1e-9, 7.9e-9], "energy_window_s": [2e-9, 8e-9]}))
    (folder / "ngspice.log").write_text(LOG.format(points=points, iterations=iterations))


def test_run_folders(tmp_path, capsys):
    grid = np.arange(0, STOP, 1e-12)
    reference = lane_vectors(grid)
    write_run(tmp_path / "sparse_1ps", {name: reference[name] for name in reference})
    run = lane_vectors(grid + 0.5e-12, moved={"clk_word": {5: 1.1e-12}, "d16_9": {2: 0.5e-12}}, vin_bump=-1e-3)
    write_run(tmp_path / "klu_3ps", {name: run[name] for name in run}, errors=1, cpu=300.0, points=11313,
              iterations=42680)

    comparison = compare_runs.compare(tmp_path / "sparse_1ps", tmp_path / "klu_3ps", VDD)
    assert comparison.window == (2e-9, 8e-9)
    assert (comparison.clocks.signal, comparison.clocks.shift) == ("clk_word", pytest.approx(1.1e-12, abs=0.05e-12))
    assert (comparison.data.signal, comparison.data.shift) == ("d16_9", pytest.approx(0.5e-12, abs=0.05e-12))
    assert comparison.vin_difference == pytest.approx(-1e-3, abs=0.1e-3)
    assert comparison.run["prbs_errors"] == 1
    assert comparison.reference["cpu_s_per_bit"] == pytest.approx(600 / 176)
    assert (comparison.time_points, comparison.iterations) == (11313, 42680)

    assert compare_runs.main([str(tmp_path / "sparse_1ps"), str(tmp_path / "klu_3ps"), "--vdd", "0.7"]) == 0
    table = capsys.readouterr().out
    assert "+1.10 (clk_word)" in table and "1 of 127" in table and "1.70" in table
    counts = table.split("\n\n")[1].splitlines()
    assert counts[1].split() == ["Run", "Time", "points", "Iterations"]
    assert counts[3].split() == ["sparse_1ps", "9,149", "36,075"]
    assert counts[4].split() == ["klu_3ps", "11,313", "42,680"]


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    grid = np.arange(0, STOP, 2e-12)
    reference = lane_vectors(grid)
    vectors = {name: reference[name] for name in reference}
    write_run(tmp_path / "reference", vectors)
    write_run(tmp_path / "garbled", vectors, height="3O6.00")
    write_run(tmp_path / "short", {name: value for name, value in vectors.items() if name != "v(ph7)"})
    write_run(tmp_path / "empty", vectors)
    (tmp_path / "empty" / "lane.raw").write_text("")
    write_run(tmp_path / "aborted", vectors)
    (tmp_path / "aborted" / "ngspice.log").write_text("Total analysis time (seconds) = 12.0\n")
    write_run(tmp_path / "unlogged", vectors)
    (tmp_path / "unlogged" / "ngspice.log").unlink()
    for name, message in (("garbled", "eye_height_mv has no number"), ("short", "ph7"),
                          ("absent", "not found"), ("empty", "lane.raw"), ("aborted", "timepoints"),
                          ("unlogged", "ngspice log")):
        with pytest.raises((ValueError, OSError), match=message):
            compare_runs.compare(tmp_path / "reference", tmp_path / name, VDD)
        assert compare_runs.main([str(tmp_path / "reference"), str(tmp_path / name), "--vdd", "0.7"]) == 1
        assert "compare_runs:" in capsys.readouterr().err


def test_counts(tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text(LOG.format(points=5511, iterations=14800))
    assert compare_runs.read_counts(path) == (5511, 14800)
    path.write_text(LOG.format(points=5511, iterations="1.48e4"))
    with pytest.raises(ValueError, match="iterations"):
        compare_runs.read_counts(path)
    path.write_text(LOG.format(points=5511, iterations=14800) * 2)
    with pytest.raises(ValueError, match="2 'Transient timepoints'"):
        compare_runs.read_counts(path)


def test_bench_output_checks(tmp_path):
    path = tmp_path / "lane.out"
    path.write_text(OUTPUT.format(errors=0, height="306.00", cpu=600, per_bit=3.4).replace("demux_latency_ps", "latency"))
    with pytest.raises(ValueError, match="demux_latency_ps"):
        compare_runs.read_figures(path)
    path.write_text(OUTPUT.format(errors=0, height="306.00", cpu=600, per_bit=3.4) + "prbs_errors = 0\n")
    with pytest.raises(ValueError, match="twice"):
        compare_runs.read_figures(path)
    path.write_text(OUTPUT.format(errors=0, height="nan", cpu=600, per_bit=3.4))
    with pytest.raises(ValueError, match="eye_height_mv"):
        compare_runs.read_figures(path)
    (tmp_path / "figures.json").write_text(json.dumps({"window_s": [3e-9, 2e-9], "energy_window_s": [2e-9, 8e-9]}))
    with pytest.raises(ValueError, match="empty"):
        compare_runs.read_window(tmp_path / "figures.json")
