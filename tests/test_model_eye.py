import json
from pathlib import Path

import numpy as np
import pytest

from measure import model_eye
from measure.eye import measure_eye
from measure.lane_sources import ph0_at_code_zero
from measure.model_eye import eye_error_pct, model_ph0, model_wave
from measure.prbs import prbs
from model.params import load
from model.pda import lane_pattern_eye, of_params

PARAMS = Path(__file__).parent / "cases" / "model_tt_params.json"
UI = 125e-12
T0 = 100e-12
WINDOW = (3.70e-9, 19.58e-9)


@pytest.fixture(scope="module")
def params():
    return load(PARAMS)


@pytest.fixture(scope="module")
def bits():
    return prbs(7, 178, 0x7F)


def test_eye_error_known_answer():
    assert eye_error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert eye_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert eye_error_pct(0.8, 0.9) == pytest.approx(100 / 9)
    assert eye_error_pct(0.9, 0.8) == pytest.approx(12.5)
    assert eye_error_pct(0.5, 0.5) == 0.0


def test_eye_error_needs_an_open_transistor_eye():
    for lane in (0.0, -0.1, float("nan")):
        with pytest.raises(ValueError):
            eye_error_pct(0.9, lane)
    with pytest.raises(ValueError):
        eye_error_pct(float("nan"), 0.9)


def test_model_eye_over_the_given_bits(params, bits):
    t, wave = model_wave(params, bits, T0, WINDOW[1] + 2 * UI)
    reference = measure_eye(t, wave, UI, bits, *WINDOW)
    eye = model_eye.model_eye(params, bits, T0, WINDOW, reference.lag, reference.centres.size)
    assert eye.width_ui == pytest.approx(reference.width_ui)
    assert eye.centres.size == 127
    with pytest.raises(ValueError, match="not over the same bits|transistor eye holds"):
        model_eye.model_eye(params, bits, T0, WINDOW, reference.lag + 1, reference.centres.size)
    with pytest.raises(ValueError):
        model_eye.model_eye(params, bits, T0, WINDOW, reference.lag, reference.centres.size - 1)


def test_model_eye_matches_the_model_benchs_lane_pattern(params, bits):
    centre = of_params(params).centre
    bench, _, _ = lane_pattern_eye(params, centre)
    window = (bench.centres[0] - UI / 2, bench.centres[-1] + UI / 2)
    eye = model_eye.model_eye(params, bits, T0, window, bench.lag, bench.centres.size)
    assert eye.width_ui == pytest.approx(bench.width_ui, abs=2e-3)
    assert eye.height == pytest.approx(bench.height, abs=1e-3)


def test_model_eye_moves_with_the_transmitter(params, bits):
    t, wave = model_wave(params, bits, T0, WINDOW[1] + 2 * UI)
    reference = measure_eye(t, wave, UI, bits, *WINDOW)
    later = (WINDOW[0] + 10e-12, WINDOW[1] + 10e-12)
    eye = model_eye.model_eye(params, bits, T0 + 10e-12, later, reference.lag, reference.centres.size)
    assert eye.centres[0] - reference.centres[0] == pytest.approx(10e-12, abs=1e-12)


def test_model_ph0_known_answer(params):
    phase0 = 153.84e-12
    assert model_ph0(params, phase0, 0) == pytest.approx(ph0_at_code_zero(phase0))
    assert ph0_at_code_zero(phase0) == pytest.approx(170.507e-12, abs=0.01e-12)
    phase = params.pi.phase
    assert model_ph0(params, phase0, 20) == pytest.approx(ph0_at_code_zero(phase0) + phase[20])
    assert model_ph0(params, phase0, 52) == pytest.approx(ph0_at_code_zero(phase0) + UI / 2 + phase[20])
    with pytest.raises(ValueError):
        model_ph0(params, phase0, 128)


def test_command_on_missing_or_garbled_input(tmp_path, params, bits, capsys):
    tx = tmp_path / "tx.json"
    tx.write_text(json.dumps({"ui": UI, "t0": T0, "bits": [int(bit) for bit in bits]}))
    pi = tmp_path / "pi.json"
    pi.write_text(json.dumps({"phase0_s": 153.84e-12}))
    t, wave = model_wave(params, bits, T0, WINDOW[1] + 2 * UI)
    reference = measure_eye(t, wave, UI, bits, *WINDOW)
    figures = tmp_path / "figures.json"
    record = {"eye_width_ui": reference.width_ui * 1.1, "eye_lag": reference.lag,
              "eye_bits": int(reference.centres.size), "window_s": list(WINDOW)}
    figures.write_text(json.dumps(record))
    arguments = [str(PARAMS), str(figures), str(tx), "--pi", str(pi), "--code", "104"]
    assert model_eye.main(arguments) == 0
    out = capsys.readouterr().out
    error = float(next(line for line in out.splitlines() if line.startswith("model_eye_error_pct")).split("=")[1])
    assert error == pytest.approx(100 * 0.1 / 1.1, abs=1e-3)

    figures.write_text(json.dumps({key: value for key, value in record.items() if key != "eye_lag"}))
    assert model_eye.main(arguments) == 1
    assert "eye_lag" in capsys.readouterr().err
    figures.write_text(json.dumps(record))
    pi.write_text("{}")
    assert model_eye.main(arguments) == 1
    assert "phase0_s" in capsys.readouterr().err
    assert model_eye.main([str(tmp_path / "none.json")] + arguments[1:]) == 1
    tx.write_text(json.dumps({"ui": UI, "bits": [1, 0]}))
    assert model_eye.main(arguments) == 1
