import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model.params import ParamsError, from_record, load

CASE = Path(__file__).parent / "cases" / "model_params_synthetic.json"

# SYNTHETIC CHANNEL
UI = 125e-12
DT = 1e-12
RAMP = 20e-12 / 0.6          # 20-80% of 20 ps as a linear ramp
GAIN = 0.45
DELAY = 90e-12
POLE = 25e-12


def ramp_step(t):
    """A ramp of RAMP from 0 to 1 starting at t = 0, through a single pole."""
    t = np.asarray(t, dtype=float)
    rising = (t - POLE * (1 - np.exp(-np.clip(t, 0, None) / POLE))) / RAMP
    settled = 1 - POLE / RAMP * (np.exp(-(t - RAMP) / POLE) - np.exp(-t / POLE))
    return np.where(t <= 0, 0.0, np.where(t <= RAMP, rising, settled))


def synthetic_pulse(t):
    return 0.4 * GAIN * (ramp_step(t - DELAY + RAMP / 2) - ramp_step(t - DELAY - UI + RAMP / 2))


def synthetic_record():
    t = np.arange(3001) * DT
    victim = synthetic_pulse(t)
    fext = -0.1 * (victim - synthetic_pulse(t - 15e-12))
    near = 0.035 * synthetic_pulse(t + 70e-12)
    codes = list(range(33))
    return {
        "note": ("Synthetic, not a measurement: a single-pole channel (gain 0.45, 25 ps pole, 90 ps delay) on a "
                 "one-UI 0.4 V pulse with 20 ps 20-80% edges, far-end crosstalk of -0.1 times the pulse less itself "
                 "15 ps later, near-end crosstalk of 0.035 times the pulse 70 ps earlier, an ideal PI table and "
                 "typical sampler figures. Written for the model's tests."),
        "corner": "synthetic",
        "source": "analytic single-pole channel and typical block figures (synthetic, not a measurement)",
        "ui_s": UI,
        "pulse": {
            "dt_s": DT,
            "amplitude_v": 0.4,
            "victim_v": [round(float(value), 9) for value in victim],
            "fext_v": [round(float(value), 9) for value in fext],
            "next_v": [round(float(value), 9) for value in near],
        },
        "sampler": {
            "offset_v": 0.0,
            "sampling_delay_s": 10e-12,
            "aperture_s": 10e-12,
            "clk_to_q_s": 40e-12,
            "noise_v_rms": 2.5e-3,
            "trim_step_v": 1.8e-3,
        },
        "pi": {
            "codes": codes,
            "phase_s": [code / 64 * UI for code in codes],
            "complement_s": [0.0] * 33,
        },
    }


def record():
    return json.loads(CASE.read_text())


def test_case_file_is_the_formula():
    written = record()
    expected = synthetic_record()
    for name in ("victim_v", "fext_v", "next_v"):
        assert np.allclose(written["pulse"][name], expected["pulse"][name], atol=1e-9, rtol=0)
    assert written["sampler"] == expected["sampler"]
    assert "not a measurement" in written["note"]


def test_reads_the_synthetic_case():
    params = load(CASE)
    assert params.ui == pytest.approx(125e-12)
    assert params.pulse.victim.size == 3001
    assert params.pulse.victim.max() == pytest.approx(0.18, rel=0.02)
    assert params.sampler.trim_step == pytest.approx(1.8e-3)
    assert params.sampler.noise == pytest.approx(2.5e-3)
    assert params.pi.phase[32] == pytest.approx(0.5 * 125e-12)


@pytest.mark.parametrize("section, key", [
    (None, "ui_s"), (None, "pulse"), ("pulse", "victim_v"), ("pulse", "dt_s"),
    ("sampler", "noise_v_rms"), ("sampler", "sampling_delay_s"), ("pi", "phase_s"), ("pi", "codes"),
])
def test_missing_key_fails(section, key):
    broken = record()
    del (broken if section is None else broken[section])[key]
    with pytest.raises(ParamsError, match=key):
        from_record(broken)


def test_optional_keys_may_be_missing():
    trimmed = record()
    del trimmed["sampler"]["trim_step_v"]
    del trimmed["pi"]["complement_s"]
    params = from_record(trimmed)
    assert params.sampler.trim_step is None and params.pi.complement is None


@pytest.mark.parametrize("section, key", [("sampler", "offset_v"), ("sampler", "aperture_s"), (None, "ui_s")])
def test_nan_number_fails(section, key):
    broken = record()
    (broken if section is None else broken[section])[key] = float("nan")
    with pytest.raises(ParamsError, match=key):
        from_record(broken)


def test_nan_in_an_array_fails(tmp_path):
    text = CASE.read_text().replace('"fext_v": [', '"fext_v": [NaN, ', 1)
    path = tmp_path / "params.json"
    path.write_text(text)
    broken = json.loads(text)
    assert np.isnan(broken["pulse"]["fext_v"][0])
    with pytest.raises(ParamsError, match="fext_v"):
        load(path)


@pytest.mark.parametrize("key", ["victim_v", "next_v"])
def test_empty_array_fails(key):
    broken = record()
    broken["pulse"][key] = []
    with pytest.raises(ParamsError, match=key):
        from_record(broken)


def test_garbled_inputs_fail(tmp_path):
    short = record()
    short["pulse"] = copy.deepcopy(short["pulse"])
    for key in ("victim_v", "fext_v", "next_v"):
        short["pulse"][key] = short["pulse"][key][:2000]
    with pytest.raises(ParamsError, match="shorter than 3 ns"):
        from_record(short)

    uneven = record()
    uneven["pulse"]["next_v"] = uneven["pulse"]["next_v"][:-1]
    with pytest.raises(ParamsError, match="differ in length"):
        from_record(uneven)

    codes = record()
    codes["pi"]["codes"] = list(range(32))
    with pytest.raises(ParamsError, match="codes"):
        from_record(codes)

    text = record()
    text["sampler"]["noise_v_rms"] = "2.5 mV"
    with pytest.raises(ParamsError, match="noise_v_rms"):
        from_record(text)

    path = tmp_path / "params.json"
    path.write_text(CASE.read_text()[:-200])
    with pytest.raises(ParamsError, match="not JSON"):
        load(path)
    with pytest.raises(ParamsError, match="no such file"):
        load(tmp_path / "absent.json")
