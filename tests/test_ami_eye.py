import json
from pathlib import Path

import numpy as np
import pytest

from measure import ami_eye
from measure.ami_eye import clock_eye, extended, lane_ami_eye, paired
from measure.eye import measure_eye
from measure.model_eye import model_wave
from measure.prbs import prbs
from model.params import load

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_tt_params.json"
UI = 125e-12
T0 = 100e-12
WINDOW = (3.70e-9, 19.58e-9)
STEP = 1e-12


def square_wave(bits, rise_ui=0.2):
    """Bit n over [n, n + 1) UI at +-0.2 V, with linear edges of rise_ui centred on the boundaries."""
    t = np.arange(0, bits.size * UI, STEP)
    levels = 0.4 * bits.astype(float) - 0.2
    edges = np.arange(1, bits.size) * UI
    wave = np.full(t.size, levels[0])
    for n, edge in enumerate(edges):
        ramp = np.clip((t - edge) / (rise_ui * UI) + 0.5, 0, 1)
        wave += (levels[n + 1] - levels[n]) * ramp
    return t, wave


@pytest.fixture(scope="module")
def square():
    bits = prbs(7, 127 * 2, 0x7F)
    t, wave = square_wave(bits)
    index = np.arange(10, bits.size - 10)
    return t, wave, bits, index


# KNOWN ANSWERS
def test_steady_instants_give_the_full_width(square):
    t, wave, bits, index = square
    width, height, best = clock_eye(t, wave, UI, (index + 0.5) * UI, bits[index])
    assert width == pytest.approx(1.0, abs=2e-3)
    assert height == pytest.approx(0.4, abs=1e-3)
    assert best == pytest.approx(0.0, abs=0.1 * UI)


def test_alternating_instants_close_the_eye_by_their_spread(square):
    t, wave, bits, index = square
    for spread in (0.05, 0.2):
        shift = np.where(index % 2, spread / 2, -spread / 2)
        width, _, _ = clock_eye(t, wave, UI, (index + 0.5 + shift) * UI, bits[index])
        assert width == pytest.approx(1.0 - spread, abs=3e-3)

    # A constant offset moves the folded eye but leaves its width.
    width, _, best = clock_eye(t, wave, UI, (index + 0.8) * UI, bits[index])
    assert width == pytest.approx(1.0, abs=2e-3)
    assert best == pytest.approx(-0.3 * UI, abs=0.05 * UI)


def test_inverted_labels_close_the_eye(square):
    t, wave, bits, index = square
    width, height, _ = clock_eye(t, wave, UI, (index + 0.5) * UI, 1 - bits[index])
    assert width == 0.0
    assert height < 0


def test_same_definition_as_the_transistor_eye():
    params = load(PARAMS)
    bits = prbs(7, 178, 0x7F)
    t, wave = model_wave(params, bits, T0, WINDOW[1] + 2 * UI)
    reference = measure_eye(t, wave, UI, bits, *WINDOW)
    width, height, best = clock_eye(t, wave, UI, reference.centres, reference.labels)
    assert width == reference.width_ui
    assert height == reference.height
    assert best == reference.best_offset


# PAIRING AND THE RUN-IN
def test_instants_pair_with_centres_within_half_a_ui():
    centres = np.arange(5) * UI
    instants = centres + np.array([0.1, -0.2, 0.3, 0.0, -0.4]) * UI
    assert np.array_equal(paired(instants, centres, UI), instants)
    with pytest.raises(ValueError, match="no sampling instant"):
        paired(np.delete(instants, 2), centres, UI)
    with pytest.raises(ValueError, match="no sampling instant"):
        paired(instants + 0.6 * UI, centres, UI)


def test_lead_bits_continue_the_period_backwards():
    lane = prbs(7, 178, 0x7F)
    longer = extended(7, 0x7F, 178, 300)
    assert np.array_equal(longer[300:], lane)
    assert np.array_equal(longer[300 - 127:300], prbs(7, 127, 0x7F))
    assert np.array_equal(extended(9, 0x1A5, 50, 0), prbs(9, 50, 0x1A5))


def test_wave_needs_the_lanes_own_pattern():
    params = load(PARAMS)
    bits = prbs(7, 178, 0x7F)
    with pytest.raises(ValueError, match="not PRBS7"):
        ami_eye.ami_wave(params, 1 - bits, T0, 127, 5e-9)
    with pytest.raises(ValueError, match="starts at"):
        ami_eye.ami_wave(params, bits, T0 + 10e-12, 127, 5e-9)


# GARBLED INPUTS
def test_garbled_waves_and_labels_fail(square):
    t, wave, bits, index = square
    instants = (index + 0.5) * UI
    labels = bits[index]
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        clock_eye(t, broken, UI, instants, labels)
    with pytest.raises(ValueError):
        clock_eye(t, wave, UI, instants, labels[:-1])
    with pytest.raises(ValueError):
        clock_eye(t, wave, UI, np.append(instants, t[-1]), np.append(labels, 1))
    with pytest.raises(ValueError):
        clock_eye(t, wave, UI, instants, np.zeros_like(labels))
    with pytest.raises(ValueError):
        clock_eye(t[::-1], wave, UI, instants, labels)


# THE LANE'S BITS
@pytest.fixture(scope="module")
def lane_case(tmp_path_factory):
    params = load(PARAMS)
    bits = prbs(7, 178, 0x7F)
    t, wave = model_wave(params, bits, T0, WINDOW[1] + 2 * UI)
    reference = measure_eye(t, wave, UI, bits, *WINDOW)
    figures = {"eye_width_ui": reference.width_ui, "eye_lag": reference.lag, "eye_bits": int(reference.centres.size),
               "eye_centres_s": reference.centres.tolist(), "window_s": list(WINDOW)}
    folder = tmp_path_factory.mktemp("ami_eye")
    (folder / "figures.json").write_text(json.dumps(figures))
    (folder / "tx.json").write_text(json.dumps({"ui": UI, "t0": T0, "bits": bits.tolist()}))
    return params, bits, figures, folder


def test_ami_eye_over_the_lanes_bits(lane_case):
    if not ami_eye.LIBRARY.is_file():
        pytest.fail(f"{ami_eye.LIBRARY} is not built; run make ami")
    params, bits, figures, _ = lane_case
    eye = lane_ami_eye(params, bits, T0, figures)
    assert eye["bits"] == 127
    assert eye["errors"] == 0
    assert abs(eye["offset_mean_ui"]) < 0.1
    assert eye["offset_pp_ui"] < 0.1
    assert 0.85 * figures["eye_width_ui"] < eye["width_ui"] < figures["eye_width_ui"] + 1e-3


def test_command_prints_the_figure_and_fails_on_missing_input(lane_case, capsys):
    _, _, _, folder = lane_case
    status = ami_eye.main([str(PARAMS), str(folder / "figures.json"), str(folder / "tx.json")])
    out = capsys.readouterr().out
    assert status == 0
    assert "ami_eye_error_pct = " in out
    assert ami_eye.main([str(PARAMS), str(folder / "nothing.json"), str(folder / "tx.json")]) == 1
    assert ami_eye.main([str(PARAMS), str(folder / "figures.json"), str(folder / "tx.json"),
                         "--library", str(folder / "nokit.so")]) == 1
    record = json.loads((folder / "figures.json").read_text())
    del record["eye_centres_s"]
    (folder / "partial.json").write_text(json.dumps(record))
    assert ami_eye.main([str(PARAMS), str(folder / "partial.json"), str(folder / "tx.json")]) == 1
