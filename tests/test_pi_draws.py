import json
import math
import random
from pathlib import Path

import numpy as np
import pytest

from measure import lane_sources
from measure import pi_draws as P
from measure.blocks import MeasurementError

CELLS = Path(__file__).parent.parent / "cells"
UI = P.UI
PERIOD = P.PERIOD
PS = 1e-12
VDD = 0.665
STEP = 1e-12
DELAY = 61e-12


# HELPERS

def netlist():
    return "".join((CELLS / f"{cell}.sp").read_text() for cell in ("clk_rx", "pi", "phase_buf", "sampler", "clk_div"))


def slice_text():
    return (CELLS / "rx_slice.sp").read_text()


def synthetic_cell(name, fins, extra=""):
    lines = [f".subckt {name} in out vdd vss", ".param aj=2.1e-16"]
    lines += [f"Nd{index} out in vss vss nmos_lvt nfin={nfin} asej={{{nfin}*aj}}{extra}"
              for index, nfin in enumerate(fins)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def short_plan(codes=P.CODES_OF_PI0):
    return P.make_plan("ss_0v665_100c", codes, run_in=2e-9, window=2.5e-9, span=1e-9)


def clock(t, first_rise, edge=20e-12, period=PERIOD):
    """A clock whose 50% rise falls at first_rise + n periods, with linear edges."""
    phase = (t - first_rise + edge / 2) % period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rising - falling)


def chip_waves(plan, shifts=None, swap=None):
    """ph0..ph7 that step to the phase of each window's codes 0.2 ns after its start, as the latch loads,
    shifted by shifts[(window, j)]."""
    shifts = shifts or {}
    t = np.arange(0, plan["tstop_s"] + STEP / 2, STEP)
    ideal = P.ideal_edges(plan["codes"])
    starts = [0.0] + [change + 0.2e-9 for change in plan["changes_s"]] + [np.inf]
    waves = {"time": t}
    for j in range(P.PHASES):
        wave = np.zeros_like(t)
        for window in range(len(plan["codes"])):
            rise = plan["reference_s"] + DELAY + ideal[window, j] + shifts.get((window, j), 0.0)
            inside = (t >= starts[window]) & (t < starts[window + 1])
            wave[inside] = clock(t[inside], rise)
        waves[f"ph{j}"] = wave
    if swap:
        first, second = swap
        waves[f"ph{first}"], waves[f"ph{second}"] = waves[f"ph{second}"], waves[f"ph{first}"]
    return waves


def write_ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(points):
        lines.append(f" {row}\t{float(vectors[names[0]][row])!r}")
        lines += [f"\t{float(vectors[name][row])!r}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def ideal_rows(delay=DELAY):
    return (P.ideal_edges(P.CODES_OF_PI0) + delay) % PERIOD


# DRAWS

def test_same_seed_gives_the_same_chip_and_another_draw_another(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    record, finfets = P.write_chips(netlist(), slice_text(), 2, first)
    again, _ = P.write_chips(netlist(), slice_text(), 2, second)
    assert record == again
    assert (first / "draw1_circuit.sp").read_text() == (second / "draw1_circuit.sp").read_text()
    one, two = record["chips"][1]["delvtrand_v"], record["chips"][2]["delvtrand_v"]
    assert list(one) == list(two)
    assert [value["value"] for value in one.values()] != [value["value"] for value in two.values()]
    assert [chip["seed"] for chip in record["chips"]] == [None, 9001, 9002]
    assert record["chips"][0]["delvtrand_v"] == {}
    assert finfets > 500


def test_draws_follow_the_seed_in_netlist_order():
    cells = P.library(synthetic_cell("buffer", [1, 4, 2]))
    texts, values = [], {}
    P.draw_cell(cells, "buffer", "buffer_x", "x", random.Random(P.seed_of(5)), texts, values)
    generator = random.Random(9005)
    expected = [generator.gauss(0.0, 0.020 / math.sqrt(fins)) for fins in (1, 4, 2)]
    assert [values[f"x.Nd{index}"]["value"] for index in range(3)] == expected
    lines = [line for line in texts[0].splitlines() if line.startswith("Nd")]
    assert [float(line.split("delvtrand=")[1]) for line in lines] == pytest.approx(expected, rel=1e-6)


def test_sigma_falls_as_one_over_root_fins():
    cells = P.library(synthetic_cell("buffer", [1] * 200 + [16] * 200))
    one, sixteen = [], []
    for draw in range(1, 21):
        values = {}
        P.draw_cell(cells, "buffer", "buffer_x", "x", random.Random(P.seed_of(draw)), [], values)
        drawn = [values[f"x.Nd{index}"]["value"] for index in range(400)]
        one += drawn[:200]
        sixteen += drawn[200:]
    assert np.std(one) == pytest.approx(0.020, rel=0.06)
    assert np.std(sixteen) == pytest.approx(0.005, rel=0.06)


def test_a_cell_that_already_sets_delvtrand_is_refused():
    cells = P.library(synthetic_cell("buffer", [1, 2], extra=" delvtrand=0.01"))
    with pytest.raises(MeasurementError, match="delvtrand"):
        P.draw_cell(cells, "buffer", "buffer_x", "x", random.Random(1), [], {})


def test_every_drawn_instance_gets_its_own_subcircuit(tmp_path):
    text = netlist()
    record, _ = P.write_chips(text, slice_text(), 1, tmp_path)
    circuit = (tmp_path / "draw1_circuit.sp").read_text()
    defined = [line.split()[1] for line in circuit.splitlines() if line.startswith(".subckt")]
    instances = [line.split() for line in circuit.splitlines() if line.startswith("x")]
    assert len(defined) == len(set(defined)) == 24
    called = {words[0]: words[-1] for words in instances}
    drawn = [name for name, cell in called.items() if cell in defined]
    assert len(drawn) == 24 and len(set(called[name] for name in drawn)) == 24
    assert called["xpi2"] == "pi_draw1_xpi2" and called["xck_dummy6"] == "phase_buf_draw1_xck_dummy6"
    assert called["xs3"] == "sampler" and called["xdiv"] == "clk_div"
    cells = P.library(text)
    finfets = {cell: sum(1 for line in cells[cell]["body"] if line[0].lower() == "n") for cell in P.DRAWN_CELLS}
    expected = 4 * finfets["clk_rx"] + 4 * finfets["pi"] + 16 * finfets["phase_buf"]
    assert circuit.count("delvtrand=") == len(record["chips"][1]["delvtrand_v"]) == expected
    nominal = (tmp_path / "nominal_circuit.sp").read_text()
    assert "delvtrand" not in nominal and ".subckt" not in nominal
    assert "xpi0 c0 c90 c180 c270 clk_word_pi pi0_sel1" in nominal


def test_children_of_a_drawn_cell_are_drawn_under_their_own_names():
    text = synthetic_cell("half", [1, 2]) + (".subckt buffer in out vdd vss\nxa in mid vdd vss half\n"
                                             "xb mid out vdd vss half\n.ends buffer\n")
    texts, values = [], {}
    P.draw_cell(P.library(text), "buffer", "buffer_d1_x0", "x0", random.Random(1), texts, values)
    names = [block.split()[1] for block in texts]
    assert names == ["buffer_d1_x0_xa", "buffer_d1_x0_xb", "buffer_d1_x0"]
    assert "xa in mid vdd vss buffer_d1_x0_xa" in texts[-1]
    assert list(values) == ["x0.xa.Nd0", "x0.xa.Nd1", "x0.xb.Nd0", "x0.xb.Nd1"]


def test_trims_and_ground_are_tied_as_in_the_pi_bench(tmp_path):
    P.write_chips(netlist(), slice_text(), 1, tmp_path)
    lines = (tmp_path / "nominal_circuit.sp").read_text().splitlines()
    sampler = next(line for line in lines if line.startswith("xs5 ")).split()
    assert sampler == ["xs5", "inp", "inn", "ph5", "trim_high"] + ["trim_low"] * 6 + ["d5", "dn5", "vdd_samp", "0", "sampler"]


def test_a_slice_short_of_a_phase_buffer_is_refused(tmp_path):
    text = "\n".join(line for line in slice_text().splitlines() if not line.startswith("xck_dummy5"))
    with pytest.raises(MeasurementError, match="15 instances of phase_buf"):
        P.write_chips(netlist(), text, 1, tmp_path)


# CODE PINS

def bits(levels):
    return [levels[port] for port in P.BUS_PORTS]


def test_pin_levels_by_hand():
    assert bits(P.pin_levels(4, 0)) == [0, 0, 0, 0, 1, 0, 0]
    assert bits(P.pin_levels(36, 0)) == [0, 1, 1, 1, 0, 1, 1]            # wt = 00100 ^ 11111
    assert bits(P.pin_levels(68, 0)) == [1, 1, 0, 0, 1, 0, 0]
    assert bits(P.pin_levels(100, 0)) == [1, 0, 1, 1, 0, 1, 1]
    assert bits(P.pin_levels(100, 3)) == [0, 0, 1, 0, 1, 0, 0]           # 148 wraps to 20


def test_a_quadrant_crossing_moves_one_select_alone():
    assert bits(P.pin_levels(15, 1)) == [0, 0, 1, 1, 1, 1, 1]            # PI 1 at 31
    assert bits(P.pin_levels(16, 1)) == [0, 1, 1, 1, 1, 1, 1]            # PI 1 at 32
    assert bits(P.pin_levels(127, 0)) == [1, 0, 0, 0, 0, 0, 0]
    assert bits(P.pin_levels(0, 0)) == [0, 0, 0, 0, 0, 0, 0]


def test_pin_levels_agree_with_the_lane_sources_over_every_code():
    for code in range(128):
        for pi in range(4):
            assert bits(P.pin_levels(code, pi)) == lane_sources.pi_code_bits((code + 16 * pi) % 128)
    with pytest.raises(MeasurementError):
        P.pin_levels(128, 0)
    with pytest.raises(MeasurementError):
        P.pin_levels(3, 4)


def test_code_sources_change_at_the_window_starts(tmp_path):
    plan = P.make_plan("ss_0v665_100c", run_in=6e-9, window=2e-9, span=1e-9)
    instances = P.slice_instances(slice_text(), P.library(netlist()))
    text = P.sources(plan, instances)
    assert text.count("Rck") == 4 and "Bck0 ck0_s 0 V = pwl(time" in text
    block = text[text.index("Bpi1_sel1 "):text.index("Rpi1_sel1 ")]
    assert "1e-08, 0,  1.0025e-08, {vdd}" in block                       # PI 1 turns to 84 in the third window
    assert "Rpi3_wt0 pi3_wt0_source pi3_wt0 {1k*res_scale}" in text
    assert "Cpi3_wt0 pi3_wt0 0 {2f*cap_scale}" in text
    assert text.count("\nB") == 4 + 28


# EDGES

def test_edges_read_the_codes_and_a_shift_of_one_phase():
    plan = short_plan()
    edges, drift = P.chip_edges(chip_waves(plan), plan, VDD)
    assert edges == pytest.approx(ideal_rows(), abs=0.02 * PS)
    assert drift < 0.02 * PS
    late, _ = P.chip_edges(chip_waves(plan, {(2, 5): 3.0 * PS}), plan, VDD)
    moved = P.wrap(late - edges)
    assert moved[2, 5] == pytest.approx(3.0 * PS, abs=0.02 * PS)
    moved[2, 5] = 0.0
    assert np.max(np.abs(moved)) < 0.02 * PS
    early, _ = P.chip_edges(chip_waves(plan, {(0, 1): -4.0 * PS}), plan, VDD)
    assert P.wrap(early - edges)[0, 1] == pytest.approx(-4.0 * PS, abs=0.02 * PS)


def test_edges_wrap_within_one_period():
    plan = short_plan()
    edges, _ = P.chip_edges(chip_waves(plan, {(window, j): 180 * PS for window in range(4) for j in range(8)}),
                            plan, VDD)
    assert np.all((edges >= 0) & (edges < PERIOD))
    assert edges == pytest.approx(ideal_rows(DELAY + 180 * PS), abs=0.02 * PS)


def test_nominal_check_passes_the_codes_and_catches_a_swapped_order():
    plan = short_plan()
    edges, _ = P.chip_edges(chip_waves(plan), plan, VDD)
    assert P.check_codes(edges, plan["codes"]) < 1e-3
    P.check_steps(edges, plan["codes"])
    swapped, _ = P.chip_edges(chip_waves(plan, swap=(1, 2)), plan, VDD)
    with pytest.raises(MeasurementError, match="ph[12] in window"):
        P.check_codes(swapped, plan["codes"])
    complement, _ = P.chip_edges(chip_waves(plan, swap=(3, 7)), plan, VDD)
    with pytest.raises(MeasurementError, match="did not load"):
        P.check_codes(complement, plan["codes"])


def test_a_code_that_did_not_load_is_caught():
    plan = short_plan()
    edges, _ = P.chip_edges(chip_waves(plan), plan, VDD)
    stuck = edges.copy()
    stuck[2, [1, 5]] = stuck[1, [1, 5]]                                  # PI 1 keeps window 1's code
    with pytest.raises(MeasurementError, match="did not load"):
        P.check_codes(stuck, plan["codes"])
    with pytest.raises(MeasurementError, match="ph1 moves"):
        P.check_steps(stuck, plan["codes"])
    drawn = edges.copy()
    drawn[:, 6] += 0.15 * UI                                             # mismatch, the same in every window
    P.check_steps(drawn, plan["codes"])


def test_edge_checks_refuse_few_edges_a_wrong_period_wander_and_nan():
    plan = short_plan()
    start, stop = plan["spans_s"][0]
    t = np.arange(0, plan["tstop_s"], STEP)
    good = clock(t, 30 * PS)
    assert P.edge_instant(t, good, VDD / 2, start, stop, 0.0, "ph0")[0] == pytest.approx(30 * PS, abs=0.02 * PS)
    flat = np.where(t < start + 0.4e-9, good, 0.0)
    with pytest.raises(MeasurementError, match="fewer than"):
        P.edge_instant(t, flat, VDD / 2, start, stop, 0.0, "ph0")
    fast = VDD * ((t % (0.8 * PERIOD)) < 0.4 * PERIOD)
    with pytest.raises(MeasurementError, match="apart"):
        P.edge_instant(t, fast, VDD / 2, start, stop, 0.0, "ph0")
    drifting = clock(t - 0.6 * PS * np.floor(t / PERIOD), 30 * PS)
    with pytest.raises(MeasurementError, match="not settled"):
        P.edge_instant(t, drifting, VDD / 2, start, stop, 0.0, "ph0")
    jumpy = np.where((t > start + 0.4e-9) & (t < start + 0.65e-9), clock(t, 36 * PS), good)
    with pytest.raises(MeasurementError, match="wanders"):
        P.edge_instant(t, jumpy, VDD / 2, start, stop, 0.0, "ph0")
    broken = good.copy()
    broken[len(t) // 2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        P.edge_instant(t, broken, VDD / 2, start, stop, 0.0, "ph0")
    with pytest.raises(MeasurementError, match="covers"):
        P.edge_instant(t[t < stop - 0.1e-9], good[t < stop - 0.1e-9], VDD / 2, start, stop, 0.0, "ph0")


def test_a_pattern_of_one_word_period_is_averaged_and_no_drift():
    plan = short_plan()
    start, stop = plan["spans_s"][0]
    t = np.arange(0, plan["tstop_s"], STEP)
    pattern = np.array([0.9, 0.0, 0.5, 0.2]) * PS
    repeating = clock(t - pattern[(np.floor(t / PERIOD) % 4).astype(int)], 30 * PS)
    mean, drift = P.edge_instant(t, repeating, VDD / 2, start, stop, 0.0, "ph4")
    assert mean == pytest.approx(30.4 * PS, abs=0.02 * PS)
    assert abs(drift) < 0.02 * PS


def test_a_fifth_edge_in_the_span_is_left_out():
    plan = short_plan()
    start, stop = plan["spans_s"][0]
    t = np.arange(0, plan["tstop_s"], STEP)
    fast = clock(t, start + 1 * PS, period=PERIOD - 1 * PS)
    phases = P.edge_phases(t, fast, VDD / 2, start, stop, 0.0, "ph0")
    expected = (start + 1 * PS + np.arange(1, 5) * (PERIOD - 1 * PS)) % PERIOD
    assert phases == pytest.approx(expected, abs=0.02 * PS)


def test_a_drifting_phase_reports_its_move():
    plan = short_plan()
    start, stop = plan["spans_s"][0]
    t = np.arange(0, plan["tstop_s"], STEP)
    for sign in (1, -1):
        drifting = clock(t - sign * 0.2 * PS * np.floor(t / PERIOD), 30 * PS)
        mean, drift = P.edge_instant(t, drifting, VDD / 2, start, stop, 0.0, "ph0")
        assert drift == pytest.approx(sign * 0.8 * PS, abs=0.02 * PS)


def test_a_missing_phase_fails():
    plan = short_plan()
    waves = chip_waves(plan)
    del waves["ph7"]
    with pytest.raises(KeyError):
        P.chip_edges(waves, plan, VDD)


# SPACING AND COMPLEMENT ERRORS

def shifted(shifts):
    edges = ideal_rows()
    for (window, j), value in shifts.items():
        edges[window, j] = (edges[window, j] + value * UI) % PERIOD
    return edges


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_spacing_error_takes_the_worse_of_two_phases(first, second):
    edges = shifted({(1, 1): first, (3, 6): -second})
    assert P.spacing_error(edges) == pytest.approx(max(first, second))
    assert P.complement_error(edges) == pytest.approx(max(first, second))


@pytest.mark.parametrize("early, late", [(0.01, 0.03), (0.03, 0.01)])
def test_errors_take_the_worst_window(early, late):
    edges = shifted({(0, 7): early, (2, 7): late})
    assert P.spacing_error(edges) == pytest.approx(max(early, late))
    assert P.complement_error(edges) == pytest.approx(max(early, late))


def test_spacing_closes_the_cycle_and_ignores_a_common_delay():
    edges = shifted({(window, j): 0.04 for window in range(4) for j in range(1, 8)})
    assert P.spacing_error(edges) == pytest.approx(0.04)                 # ph0 to ph1 and ph7 to ph0
    assert P.complement_error(edges) == pytest.approx(0.04)              # ph4 against ph0
    for delay in (0.0, 100 * PS, 240 * PS):
        moved = (edges + delay) % PERIOD
        assert P.spacing_error(moved) == pytest.approx(0.04)
        assert P.complement_error(moved) == pytest.approx(0.04)


def test_complement_error_is_signed_against_one_ui():
    edges = shifted({(1, 5): -0.3})
    assert P.complement_error(edges) == pytest.approx(0.3)
    assert P.spacing_error(edges) == pytest.approx(0.3)


def test_errors_refuse_garbled_rows():
    with pytest.raises(MeasurementError):
        P.spacing_error(np.zeros((4, 7)))
    edges = ideal_rows()
    edges[1, 2] = np.nan
    with pytest.raises(MeasurementError):
        P.complement_error(edges)


def test_summary_leaves_the_nominal_chip_out_of_the_worst():
    nominal = {"name": "nominal", "seed": None, "edges_s": shifted({(0, 2): 0.2})}
    first = {"name": "draw1", "seed": 9001, "edges_s": shifted({(0, 2): 0.03})}
    second = {"name": "draw2", "seed": 9002, "edges_s": shifted({(3, 4): 0.05})}
    for chips in ([nominal, first, second], [nominal, second, first]):
        lines = dict(line.split(" = ") for line in P.summary(chips))
        assert float(lines["nominal_spacing_error_ui"]) == pytest.approx(0.2)
        assert float(lines["draw1_spacing_error_ui"]) == pytest.approx(0.03)
        assert float(lines["draw2_complement_error_ui"]) == pytest.approx(0.05)
        assert float(lines["spacing_error_ui"]) == pytest.approx(0.05)
        assert float(lines["complement_error_ui"]) == pytest.approx(0.05)
        assert lines["draws"] == "2"
    with pytest.raises(MeasurementError):
        P.summary([first, second])
    with pytest.raises(MeasurementError):
        P.summary([nominal])


# COMMAND

def chip_folder(tmp_path, drop=None, nan=False):
    plan = short_plan()
    (tmp_path / "plan.json").write_text(json.dumps(plan))
    (tmp_path / "mismatch.json").write_text(json.dumps({"sigma_one_fin_v": 0.02, "chips": [
        {"name": "nominal", "seed": None, "delvtrand_v": {}}, {"name": "draw1", "seed": 9001, "delvtrand_v": {}}]}))
    for name, shifts in (("nominal", {}), ("draw1", {(1, 3): 5 * PS})):
        waves = chip_waves(plan, shifts)
        if drop and name == "draw1":
            del waves[drop]
        if nan and name == "draw1":
            waves["ph2"][len(waves["time"]) // 2] = np.nan
        write_ascii_raw(tmp_path / f"{name}.raw", waves)
    return [str(tmp_path / name) for name in ("plan.json", "mismatch.json", "draws.json", "nominal.raw", "draw1.raw")]


def test_figures_write_draws_json_in_its_format(tmp_path, capsys):
    assert P.main(["figures", *chip_folder(tmp_path), "--vdd", str(VDD)]) == 0
    record = json.loads((tmp_path / "draws.json").read_text())
    assert list(record) == ["ui_s", "corner", "sigma_one_fin_v", "codes", "draws"]
    assert record["ui_s"] == 1.25e-10 and record["corner"] == "ss_0v665_100c" and record["codes"] == [4, 36, 68, 100]
    assert [(chip["name"], chip["seed"]) for chip in record["draws"]] == [("nominal", None), ("draw1", 9001)]
    assert all(list(chip) == ["name", "seed", "edges_s"] for chip in record["draws"])
    edges = np.array(record["draws"][1]["edges_s"])
    assert edges.shape == (4, 8)
    assert P.wrap(edges - np.array(record["draws"][0]["edges_s"]))[1, 3] == pytest.approx(5 * PS, abs=0.02 * PS)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(lines["draw1_spacing_error_ui"]) == pytest.approx(0.04, abs=2e-4)
    assert lines["draws"] == "1"
    assert float(lines["settling_drift_ps"]) < 0.02


@pytest.mark.parametrize("garble", [{"drop": "ph7"}, {"nan": True}])
def test_figures_fail_on_a_garbled_raw(tmp_path, garble):
    assert P.main(["figures", *chip_folder(tmp_path, **garble), "--vdd", str(VDD)]) == 1
    assert not (tmp_path / "draws.json").exists()


def test_figures_fail_on_a_missing_raw(tmp_path):
    arguments = chip_folder(tmp_path)
    (tmp_path / "draw1.raw").unlink()
    assert P.main(["figures", *arguments, "--vdd", str(VDD)]) == 1
