import json
from pathlib import Path

import numpy as np
import pytest

from measure import lane_sources
from measure.lane_sources import LANES, UI, model_start, ph0_at_code_zero, write
from model import pi as pi_model
from model.link import Channel, Link
from model.params import load
from model.stimulus import Transmitter
from tb import run_lane_codes as R

PARAMS = Path(__file__).parent / "cases" / "model_tt_params.json"
PERIOD = 2 * UI


# TIMING OF THE MODEL AGAINST THE LANE
def test_ph0_and_model_start_known_answer():
    # ck0's 50% rise is half of the 33.3 ps ramp after its start
    assert ph0_at_code_zero(153.84e-12) == pytest.approx(170.507e-12, abs=0.01e-12)
    assert model_start(153.84e-12) == pytest.approx(54.493e-12, abs=0.01e-12)
    assert ph0_at_code_zero(240e-12) == pytest.approx(6.667e-12, abs=0.01e-12)
    # a longer clock path meets the data later, so the model's transmitter starts earlier
    assert model_start(163.84e-12) == pytest.approx(44.493e-12, abs=0.01e-12)
    assert model_start(209.61e-12) == pytest.approx(248.723e-12, abs=0.01e-12)


def test_model_start_puts_ph0_where_the_lane_has_it():
    params = load(PARAMS)
    phase0 = 153.84e-12
    start = model_start(phase0)
    transmitter = Transmitter(ui=UI, slots=64, start=8 * UI + start, rj_ui=0.0)
    link = Link(params, transmitter, pi_table=pi_model.ideal(UI))

    # Sample 4 of a word is PI 0's true edge (ph0) plus the sampling delay, in the model's time.
    for code in (0, 37, 104):
        true_edge = link.sample_times(1, 4, [code] * 4, [code] * 4)[()] - params.sampler.sampling_delay
        model = (true_edge - transmitter.start) % PERIOD
        lane = (ph0_at_code_zero(phase0) + code / 64 * UI - LANES[0][3]) % PERIOD
        assert model == pytest.approx(lane, abs=1e-15)


def test_neighbours_follow_the_reference():
    params = load(PARAMS)
    shift = 96                                   # grid points, 3 UI
    moved = Channel(params, reference=shift * UI / 32)
    still = Channel(params)
    assert moved.crosstalk_at(5000 + shift, 400) == pytest.approx(still.crosstalk_at(5000, 400), abs=1e-12)
    assert not np.allclose(moved.crosstalk_at(5000, 400), still.crosstalk_at(5000, 400), atol=1e-4)


# EIGHT TRIMS IN THE SOURCES
def test_eight_trims(tmp_path):
    trims = [64, 0, 127, 63, 65, 64, 1, 100]
    write(tmp_path, 2e-9, code=104, trim=trims)
    lines = (tmp_path / "sources.sp").read_text().splitlines()
    assert "Vs1_trim6 s1_trim6 0 0" in lines and "Vs1_trim0 s1_trim0 0 0" in lines
    assert "Vs2_trim6 s2_trim6 0 {vdd}" in lines and "Vs2_trim0 s2_trim0 0 {vdd}" in lines
    assert "Vs3_trim6 s3_trim6 0 0" in lines and "Vs3_trim5 s3_trim5 0 {vdd}" in lines
    assert "Vs7_trim6 s7_trim6 0 {vdd}" in lines and "Vs7_trim5 s7_trim5 0 {vdd}" in lines
    assert "Vs7_trim2 s7_trim2 0 {vdd}" in lines and "Vs7_trim0 s7_trim0 0 0" in lines
    # code 104 is quadrant 3 (ck270 and ck0), weight 8 counted down from 31
    assert "Vpi0_sel1 pi0_sel1 0 {vdd}" in lines and "Vpi0_sel0 pi0_sel0 0 0" in lines
    assert "Vpi0_wt4 pi0_wt4 0 {vdd}" in lines and "Vpi0_wt3 pi0_wt3 0 0" in lines
    assert "Vpi1_sel1 pi1_sel1 0 {vdd}" in lines and "Vpi2_sel1 pi2_sel1 0 0" in lines
    json.loads((tmp_path / "tx.json").read_text())


def test_trims_must_be_one_or_eight_codes(tmp_path):
    for trims in ([64] * 7, [64] * 9, [64] * 7 + [128], [64] * 7 + [True], 64.0):
        with pytest.raises(ValueError):
            write(tmp_path, 2e-9, code=0, trim=trims)
    assert lane_sources.main(["write", str(tmp_path), "--tstop-ns", "2", "--code", "0", "--trim", "64", "64",
                              "--sources", "pwl"]) == 1
    assert lane_sources.main(["write", str(tmp_path), "--tstop-ns", "2", "--code", "130", "--trim", "64",
                              "--sources", "pwl"]) == 1
    assert lane_sources.main(["write", str(tmp_path), "--tstop-ns", "2", "--code", "3", "--trim",
                              *[str(code) for code in range(60, 68)], "--sources", "pwl"]) == 0
    assert "Vs7_trim0 s7_trim0 0 {vdd}" in (tmp_path / "sources.sp").read_text().splitlines()


# CODES FROM THE LOGIC
def good_record():
    return {"state": "TRACK", "cal_done": 1, "cal_fail": 0, "tracking_words": 256, "code_spread": 3,
            "pi_code": 120, "pi_codes": [120, 8, 24, 40], "trims": [63, 63, 64, 64, 64, 64, 64, 64]}


def test_codes_are_judged():
    assert R.judge(good_record(), 256, 8) == []
    faults = {"state": "ACQUIRE", "cal_fail": 1, "tracking_words": 200, "code_spread": 9,
              "pi_codes": [120, 8, 24, 41], "trims": [64] * 7}
    for key, value in faults.items():
        record = good_record()
        record[key] = value
        problems = R.judge(record, 256, 8)
        assert len(problems) == 1, (key, problems)
    record = good_record()
    record["code_spread"] = 8
    assert R.judge(record, 256, 8) == []


def test_pi_delay_is_read_with_care(tmp_path):
    path = tmp_path / "pi.json"
    path.write_text(json.dumps({"phase0_s": 153.84e-12, "phase_s": [0.0]}))
    assert R.read_phase0(path) == pytest.approx(153.84e-12)
    for garbled in ({"phase_s": [0.0]}, {"phase0_s": -1e-12}, {"phase0_s": 300e-12}, {"phase0_s": "1e-10"}, [1]):
        path.write_text(json.dumps(garbled))
        with pytest.raises(ValueError):
            R.read_phase0(path)
    with pytest.raises(FileNotFoundError):
        R.read_phase0(tmp_path / "none.json")
