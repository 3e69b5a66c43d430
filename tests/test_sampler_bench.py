import json
import math
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import sampler_bench as S
from measure.blocks import MeasurementError

CELLS = Path(__file__).parent.parent / "cells"
PORTS = " ".join(S.SAMPLER_PORTS)


def synthetic_sampler(fins):
    lines = [f".subckt sampler {PORTS}", ".param aj=2.1e-16"]
    lines += [f"Nd{index} outp inp vss vss nmos_lvt nfin={nfin} asej={{{nfin}*aj}}" for index, nfin in enumerate(fins)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# SEEDED DRAWS

def test_same_seed_gives_the_same_draw_and_another_seed_another():
    devices = S.sampler_subcircuit((CELLS / "sampler.sp").read_text())["devices"]
    first = S.draw_offsets(devices, S.seed_of(3))
    assert S.draw_offsets(devices, S.seed_of(3)) == first
    assert S.draw_offsets(devices, S.seed_of(4)) != first


def test_sigma_falls_as_one_over_root_fins():
    fins = [1] * 200 + [16] * 200
    devices = S.sampler_subcircuit(synthetic_sampler(fins))["devices"]
    values = np.array([S.draw_offsets(devices, S.seed_of(draw)) for draw in range(20)])
    one, sixteen = values[:, :200].std(), values[:, 200:].std()
    assert 0.5 * S.SIGMA_ONE_FIN < one < 2 * S.SIGMA_ONE_FIN
    assert 0.5 * S.SIGMA_ONE_FIN / 4 < sixteen < 2 * S.SIGMA_ONE_FIN / 4
    assert 2 < one / sixteen < 8


def test_every_finfet_of_the_sampler_gets_its_draw(tmp_path):
    text = (CELLS / "sampler.sp").read_text()
    record = S.write_draws(text, [0, 1], tmp_path)
    deck = (tmp_path / "draws.sp").read_text()
    devices = [line for line in deck.splitlines() if line[:1].lower() == "n"]
    assert len(devices) == 2 * len(S.sampler_subcircuit(text)["devices"])
    assert all("delvtrand=" in line for line in devices)
    assert ".subckt sampler_d0 " in deck and ".subckt sampler_d1 " in deck
    values = record["draws"][0]["delvtrand_v"]
    assert {"Ntrim6", "Ninv_p", "Nsr_pp1", "Nin_p", "Ntail"} <= set(values)
    assert values["Ntrim6"]["nfin"] == 64
    line = next(line for line in devices if line.startswith("Nin_p"))
    assert float(line.split("delvtrand=")[1]) == pytest.approx(values["Nin_p"]["value"], rel=1e-6)


def test_a_sampler_with_its_own_delvtrand_or_no_fin_count_is_refused():
    with pytest.raises(MeasurementError):
        S.sampler_subcircuit(synthetic_sampler([2]).replace("nfin=2", "nfin=2 delvtrand=0.01"))
    with pytest.raises(MeasurementError):
        S.sampler_subcircuit(synthetic_sampler([2]).replace("nfin=2 ", ""))
    with pytest.raises(MeasurementError):
        S.sampler_subcircuit(synthetic_sampler([2]).replace("outp outn", "outn outp", 1))


# CALIBRATION SAMPLES

def test_samples_word_places_each_sampler_where_offset_cal_counts_it():
    patterns = [[0, 0]] * 8
    patterns[1] = [1, 1]
    word = S.samples_word(patterns, 0)
    assert word == sum(1 << (5 + 8 * m) for m in range(4))
    patterns = [[0, 0]] * 8
    patterns[6] = [1, 0]
    assert S.samples_word(patterns, 0) == (1 << 2) | (1 << 18)


def test_idle_pattern_counts():
    assert S.ones_of(S.settled([0, 1, 1])) == 256
    assert S.ones_of(S.settled([1, 0, 1])) == 128
    assert S.ones_of(S.settled([1, 0, 0])) == 0
    with pytest.raises(MeasurementError):
        S.settled([1, 1])
    with pytest.raises(MeasurementError):
        S.settled([1, 2, 1])


# TRIP-POINT READER

def staircase(trip, start, step, count):
    """Levels of an ascending staircase and a noiseless sampler's decisions on them."""
    levels = [start + step * index for index in range(count)]
    return levels, [int(level > trip) for level in levels]


def test_staircase_up_gives_the_known_trip():
    sweep = S.new_sweep("residual", 70, "up")
    levels, outcomes = staircase(1.1e-3, -2e-3, 0.25e-3, 17)
    S.update_sweep(sweep, levels, outcomes)
    assert (sweep["low"], sweep["high"]) == pytest.approx((1.0e-3, 1.25e-3))
    assert S.trip(sweep) == pytest.approx(1.125e-3)


def test_staircase_down_gives_the_known_trip():
    sweep = S.new_sweep("residual", 70, "down")
    levels, outcomes = staircase(-0.6e-3, -2e-3, 0.25e-3, 17)
    S.update_sweep(sweep, levels[::-1], outcomes[::-1])
    assert S.trip(sweep) == pytest.approx(-0.625e-3)


def run_search(sweeps, trips, hysteresis=0.0):
    """The bench's rounds against a sampler model whose trip moves by the hysteresis after a 1."""
    rounds = 0
    while True:
        schedule, plan = S.round_schedule(sweeps, 64)
        if not plan:
            return rounds
        rounds += 1
        assert rounds <= S.MAX_ROUNDS
        last, outcomes = 0, []
        for level, code in schedule:
            threshold = trips[code] - (hysteresis / 2 if last else -hysteresis / 2)
            last = int(level > threshold)
            outcomes.append(last)
        S.record_round(sweeps, plan, outcomes)


@pytest.mark.parametrize("trip", [-37.3e-3, -3.9e-3, 0.07e-3, 2.2e-3, 9.4e-3, 61.0e-3])
def test_search_finds_trips_within_its_resolution(trip):
    sweeps = {f"residual/{direction}": S.new_sweep("residual", 70, direction) for direction in ("up", "down")}
    sweeps["raw/up"] = S.new_sweep("raw", 64, "up")
    hysteresis = 0.5e-3
    run_search(sweeps, {70: trip, 64: trip * 3}, hysteresis)
    assert S.trip(sweeps["residual/up"]) == pytest.approx(trip + hysteresis / 2, abs=0.125e-3 + 1e-12)
    assert S.trip(sweeps["residual/down"]) == pytest.approx(trip - hysteresis / 2, abs=0.125e-3 + 1e-12)
    assert S.trip(sweeps["raw/up"]) == pytest.approx(3 * trip + hysteresis / 2, abs=0.25e-3 + 1e-12)
    result = S.sampler_result({**sweeps, "code0/up": finished_at(-0.1), "code127/up": finished_at(0.1)})
    assert result["hysteresis_v"] == pytest.approx(-hysteresis, abs=0.25e-3)
    assert abs(result["residual_v"]) == pytest.approx(abs(trip) + hysteresis / 2, abs=0.125e-3 + 1e-12)


def finished_at(value):
    sweep = S.new_sweep("code0", 0, "up")
    sweep["low"], sweep["high"] = value - 1e-3, value + 1e-3
    return sweep


def test_levels_stay_inside_the_bracket_in_sweep_order():
    sweep = S.new_sweep("residual", 70, "down")
    sweep["low"], sweep["high"] = -1e-3, 0.0
    levels = S.plan_levels(sweep)
    assert levels == pytest.approx([-0.25e-3, -0.5e-3, -0.75e-3])
    sweep["low"] = -0.25e-3
    assert S.plan_levels(sweep) == []


def test_reader_refuses_bad_sweeps():
    sweep = S.new_sweep("residual", 70, "up")
    with pytest.raises(MeasurementError):
        S.update_sweep(sweep, [0.0, -1e-3], [0, 1])
    with pytest.raises(MeasurementError):
        S.update_sweep(sweep, [0.0, 1e-3], [0, 2])
    with pytest.raises(MeasurementError):
        S.update_sweep(sweep, [0.0, 1e-3], [0])
    with pytest.raises(MeasurementError):
        S.trip(sweep)
    sweeps = {"residual/up": S.new_sweep("residual", 70, "up")}
    schedule, plan = S.round_schedule(sweeps, 70)
    with pytest.raises(MeasurementError):
        S.record_round(sweeps, plan, [1] + [1] * (len(schedule) - 1))


def test_a_one_below_a_zero_is_refused():
    sweep = S.new_sweep("residual", 70, "up")
    sweep["low"], sweep["high"] = 0.0, 1e-3
    with pytest.raises(MeasurementError):
        S.update_sweep(sweep, [-0.5e-3], [1])


def test_step_check_reports_the_larger_move():
    def state(up, down):
        sweeps = {"fine/up": S.new_sweep("fine", 70, "up"), "fine/down": S.new_sweep("fine", 70, "down")}
        for key, value in (("fine/up", up), ("fine/down", down)):
            sweeps[key]["low"], sweeps[key]["high"] = value - 0.03125e-3, value + 0.03125e-3
        return {"sweeps": [sweeps]}
    assert S.step_shift(state(1.0e-3, 0.5e-3), state(1.125e-3, 0.25e-3)) == pytest.approx(0.25e-3)
    assert S.step_shift(state(1.125e-3, 0.25e-3), state(1.0e-3, 0.5e-3)) == pytest.approx(0.25e-3)


# WORST OF THE DRAWS

def test_worst_absolute_in_both_orders():
    assert S.worst_absolute([1.5e-3, -4.0e-3, 3.0e-3]) == (-4.0e-3, 1)
    assert S.worst_absolute([3.0e-3, -4.0e-3, 1.5e-3]) == (-4.0e-3, 1)
    assert S.worst_absolute([4.0e-3, -1.0e-3]) == (4.0e-3, 0)
    assert S.worst_absolute([-1.0e-3, 4.0e-3]) == (4.0e-3, 1)
    with pytest.raises(MeasurementError):
        S.worst_absolute([])
    with pytest.raises(MeasurementError):
        S.worst_absolute([1.0, math.nan])


def result(draw, residual, raw, step=1.8e-3, fail=0):
    return {"draw": draw, "residual_v": residual, "raw_v": raw, "hysteresis_v": 0.25e-3, "step_v": step,
            "range_low_v": -0.11, "range_high_v": 0.115, "fail": fail}


@pytest.mark.parametrize("order", [1, -1])
def test_corner_figures_pick_the_worst_draw(order):
    results = [result(0, -0.5e-3, 12e-3), result(1, 3.25e-3, -30e-3, fail=1), result(2, -2e-3, 5e-3, step=1.2e-3)]
    calibration = [{"fail": item["fail"], "done": 1} for item in results]
    figures = S.corner_figures(results[::order], calibration[::order])
    assert figures["residual_offset_mv"] == pytest.approx(3.25)
    assert figures["residual_worst_draw"] == 1
    assert figures["raw_offset_mv"] == pytest.approx(30)
    assert figures["trim_step_min_mv"] == pytest.approx(1.2)
    assert figures["cal_fail"] == 1
    assert figures["draws"] == 3


# MISSING OR GARBLED OUTPUT

def fake_ngspice(folder, body):
    path = Path(folder) / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("body", [
    "echo 'Total analysis time (seconds) = 1.0'\nexit 0\n",
    "echo 'run_tend = 1e-09'\necho 'Total analysis time (seconds) = 1.0'\necho x > run.raw\nexit 0\n",
    "echo 'Total analysis time (seconds) = 1.0'\necho x > run.raw\nexit 0\n",
    "echo 'run_tend = 2e-09'\necho 'Total analysis time (seconds) = 1.0'\necho x > run.raw\nexit 1\n",
    "echo 'Error: no such vector outp0'\necho 'run_tend = 2e-09'\necho 'Total analysis time (seconds) = 1.0'\n"
    "echo x > run.raw\n",
])
def test_a_run_that_aborts_fails(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "run.sp").write_text("title\n.end\n")
    with pytest.raises(MeasurementError):
        S.simulate(tmp_path / "run.sp", tmp_path / "run.raw", 2e-9)


COMPLETE = "echo 'run_tend = 2e-09'\necho 'Total analysis time (seconds) = 1.5'\necho x > run.raw\n"
BURN = f"{sys.executable} -c 'import time\nwhile time.process_time() < 0.3: pass'\n"


def test_a_complete_run_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, COMPLETE)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "run.sp").write_text("title\n.end\n")
    cpu, wall = S.simulate(tmp_path / "run.sp", tmp_path / "run.raw", 2e-9)
    assert wall == 1.5
    assert cpu < 0.2


def test_the_cpu_time_is_user_and_system_time_of_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, BURN + "sleep 0.4\n" + COMPLETE)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "run.sp").write_text("title\n.end\n")
    cpu, wall = S.simulate(tmp_path / "run.sp", tmp_path / "run.raw", 2e-9)
    assert 0.3 <= cpu < 0.45
    assert wall == 1.5


def test_runs_add_cpu_and_wall_time(tmp_path, capsys):
    records = [{"run": "sweep_r1", "finfets": 400, "tstop_s": 2e-9, "cpu_s": 10.0, "analysis_wall_s": 14.0},
               {"run": "sweep_r2", "finfets": 300, "tstop_s": 1e-9, "cpu_s": 5.5, "analysis_wall_s": 6.0}]
    (tmp_path / "runs.jsonl").write_text("".join(json.dumps(record) + "\n" for record in records))
    assert S.main(["runs", str(tmp_path / "runs.jsonl")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "finfets = 400" in lines
    assert "finfet_ns = 1100.0" in lines
    assert "ngspice_cpu_seconds = 15.50" in lines
    assert "ngspice_wall_seconds = 20.00" in lines


@pytest.mark.parametrize("text", [
    '{"run": "sweep_r1", "finfets": 400, "tstop_s": 2e-9, "analysis_s": 14.0}\n',
    '{"run": "sweep_r1", "finfets": 400, "tstop_s": 2e-9, "cpu_s": 10.0,\n',
])
def test_an_old_or_garbled_run_record_fails(tmp_path, text):
    (tmp_path / "runs.jsonl").write_text(text)
    assert S.main(["runs", str(tmp_path / "runs.jsonl")]) == 1


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        S.load(tmp_path / "cal.json")
    (tmp_path / "cal.json").write_text("{\"samplers\": [")
    with pytest.raises(MeasurementError):
        S.load(tmp_path / "cal.json")
    (tmp_path / "cal.json").write_text(json.dumps({"samplers": []}))
    with pytest.raises(MeasurementError):
        S.calibrated_codes(tmp_path)
    assert S.main(["figures", str(tmp_path / "group0"), "--noise", str(tmp_path), "--temp", "25",
                   "--check", str(tmp_path), str(tmp_path), "--table", str(tmp_path / "table.json")]) == 1
    assert S.main(["runs", str(tmp_path / "runs.jsonl")]) == 1
    (tmp_path / "runs.jsonl").write_text("")
    assert S.main(["runs", str(tmp_path / "runs.jsonl")]) == 1


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "sweep.raw").write_text("Title: x\nNo. Variables: two\n")
    from measure.raw import read_raw
    with pytest.raises(ValueError):
        read_raw(tmp_path / "sweep.raw")


def test_decisions_need_every_clock_edge():
    t = np.linspace(0, 2e-9, 2001)
    raw = {"time": t, "clk0": np.zeros_like(t), "outp0": np.full_like(t, 0.7), "outn0": np.zeros_like(t)}
    with pytest.raises(MeasurementError):
        S.sampler_decisions(raw, 1, 3, 0.7)


def test_summary_marks_a_missing_corner(tmp_path):
    rows = S.summary([tmp_path / "tt_0v70_25c"])
    assert rows == [{"corner": "tt_0v70_25c", "failed": True}]


# DELVTRAND SIGN

def test_positive_delvtrand_lowers_the_threshold_magnitude_of_both_types(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
    assert (kit / "osdi" / "bsimcmg.osdi").is_file(), f"no BSIM-CMG model under {kit}"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit}/osdi/bsimcmg.osdi\n")
    deck = (Path(__file__).parent / "cases" / "delvtrand_sign.sp").read_text()
    (tmp_path / "sign.sp").write_text(deck.replace("@MODELS@", str(kit / "ngspice" / "7nm_TT.pm")))
    done = subprocess.run(["ngspice", "-b", "sign.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    values = dict(re.findall(r"^@(\w+\[\w+\]) = (\S+)$", done.stdout, re.MULTILINE))
    assert len(values) == 8, done.stdout[-2000:]
    value = {name: float(number) for name, number in values.items()}
    assert value["nn1[vth]"] - value["nn0[vth]"] == pytest.approx(-0.05, abs=1e-3)
    assert value["np1[vth]"] - value["np0[vth]"] == pytest.approx(0.05, abs=1e-3)
    assert value["np0[vth]"] < 0
    assert value["nn1[ids]"] > 1.3 * value["nn0[ids]"] > 0
    assert abs(value["np1[ids]"]) > 1.3 * abs(value["np0[ids]"]) > 0
