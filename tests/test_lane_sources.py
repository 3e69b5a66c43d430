import json
import shutil

import numpy as np
import pytest

from measure import lane_sources, patterns
from measure.lane_sources import pi_code_bits, stimulus, trim_bits, write
from measure.patterns import evaluate, held
from measure.prbs import prbs

VDD = 0.7


def test_pi_code_corners():
    assert pi_code_bits(0) == [0, 0, 0, 0, 0, 0, 0]
    assert pi_code_bits(31) == [0, 0, 1, 1, 1, 1, 1]
    assert pi_code_bits(32) == [0, 1, 1, 1, 1, 1, 1]
    assert pi_code_bits(63) == [0, 1, 0, 0, 0, 0, 0]
    assert pi_code_bits(64) == [1, 1, 0, 0, 0, 0, 0]
    assert pi_code_bits(127) == [1, 0, 0, 0, 0, 0, 0]


def test_pi_code_range():
    with pytest.raises(ValueError):
        pi_code_bits(128)
    with pytest.raises(ValueError):
        pi_code_bits(-1)


def test_trim_is_offset_binary():
    assert trim_bits(64) == [1, 0, 0, 0, 0, 0, 0]
    assert trim_bits(63) == [0, 1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        trim_bits(200)


def test_written_sources(tmp_path):
    write(tmp_path, 2e-9, code=0, trim=64)
    deck = (tmp_path / "sources.sp").read_text()
    for name in ["Vtx_vp", "Vtx_vn", "Vtx_ap", "Vtx_bp", "Vck0", "Vck270", "Vpi3_wt0", "Vs7_trim6"]:
        assert f"\n{name} " in deck
    assert "Rtx_b_p tx_b_p far_bp 50" in deck
    assert "Rterm_bp near_bp term_cm 50" in deck
    assert "Vs0_trim6 s0_trim6 0 {vdd}" in deck
    assert "Vs0_trim5 s0_trim5 0 0" in deck
    tx = json.loads((tmp_path / "tx.json").read_text())
    assert tx["ui"] == pytest.approx(125e-12)
    assert tx["bits"] == [int(bit) for bit in prbs(7, len(tx["bits"]), 0x7F)]
    assert len(tx["bits"]) == 18


def ngspice_pulse(t, low, high, delay, rise, fall, width, period):
    """PULSE as ngspice evaluates it."""
    t = np.asarray(t, dtype=float) - delay
    t = np.where(t > period, t - period * np.floor(t / period), t)
    return np.select([t <= 0, t < rise, t <= rise + width, t < rise + width + fall],
                     [low, low + (high - low) * t / rise, high, high + (low - high) * (t - rise - width) / fall],
                     low)


def test_behavioural_sources(tmp_path):
    for form in ("pwl", "behavioural"):
        (tmp_path / form).mkdir()
        write(tmp_path / form, 2e-9, code=0, trim=64, form=form)
    pwl, behavioural = ((tmp_path / form / "sources.sp").read_text() for form in ("pwl", "behavioural"))
    for name in ["tx_vp", "tx_vn", "tx_ap", "tx_bn", "ck0", "ck270"]:
        assert f"\nV{name} " in pwl and f"\nB{name} " in behavioural
        assert f"\nV{name} " not in behavioural
    kept = [line for line in pwl.splitlines() if line[:1] in ("R", "C") or line.startswith(("Vpi", "Vs", "Vterm"))]
    assert len(kept) == 12 + 8 + 4 + 28 + 56 + 1
    assert all(line in behavioural.splitlines() for line in kept)
    assert (tmp_path / "pwl" / "tx.json").read_text() == (tmp_path / "behavioural" / "tx.json").read_text()

    # DATA LEGS, CORNER FOR CORNER
    pwl_nodes, behavioural_nodes = (stimulus(tmp_path / form, VDD, 2e-9) for form in ("pwl", "behavioural"))
    for node in ["tx_v_p", "tx_v_n", "tx_a_p", "tx_a_n", "tx_b_p", "tx_b_n"]:
        assert behavioural_nodes[node] == held(pwl_nodes[node]) == pwl_nodes[node]

    # CLOCKS AGAINST PULSE
    ramp = 20e-12 / 0.6
    for phase, low, high, delay in ((0, 0, VDD, 0), (90, 0, VDD, 62.5e-12), (180, VDD, 0, 0), (270, VDD, 0, 62.5e-12)):
        points = behavioural_nodes[f"ck{phase}_s"]
        times = np.array([time for time, _ in points])
        t = np.concatenate([times[(times >= 0) & (times <= 2e-9)], np.linspace(0, 2e-9, 4001)])
        expected = ngspice_pulse(t, low, high, delay, 3.33333e-11, 3.33333e-11, 9.16667e-11, 250e-12)
        assert evaluate(points, t) == pytest.approx(expected, abs=1e-9)
        assert evaluate(points, delay + ramp / 2 + 250e-12) == pytest.approx(VDD / 2, abs=1e-6)
        assert evaluate(points, delay + 100e-12) == pytest.approx(high)
        assert evaluate(points, delay + 200e-12) == pytest.approx(low)
        assert times[-1] > 2e-9


def test_source_check_runs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    lines = lane_sources.check(tmp_path, 2e-9, 0, 64, VDD, 4)
    assert lines[0].startswith("10 stimulus nodes")
    assert lines[1].startswith("pwl: 10 nodes") and lines[2].startswith("behavioural: 10 nodes")
    assert (tmp_path / "behavioural" / "check.raw").is_file()


def test_source_check_catches_extrapolation(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not installed"
    monkeypatch.setattr(patterns, "held", lambda points: list(points))
    monkeypatch.setattr(lane_sources, "held", lambda points: list(points))
    with pytest.raises(ValueError, match="behavioural sources leave their corners by 1.31 V on ck90_s"):
        lane_sources.check(tmp_path, 2e-9, 0, 64, VDD, 4)


def test_source_check_catches_other_corners(tmp_path, monkeypatch):
    def late(low, high, delay, *timing):
        return patterns.pulse_points(low, high, delay + 1e-12, *timing)

    monkeypatch.setattr(lane_sources, "pulse_points", late)
    with pytest.raises(ValueError, match="different corners on ck0_s, ck90_s, ck180_s, ck270_s"):
        lane_sources.check(tmp_path, 2e-9, 0, 64, VDD, 4)


def test_source_forms_are_checked(tmp_path):
    with pytest.raises(ValueError, match="neither"):
        write(tmp_path, 2e-9, 0, 64, form="pulse")
    assert lane_sources.main(["check", str(tmp_path / "none"), "--tstop-ns", "2", "--code", "0", "--trim", "200",
                              "--vdd", "0.7", "--step-ps", "4"]) == 1
