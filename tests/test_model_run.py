import json
import re
from pathlib import Path

import pytest

from model import figures, run

CASE = Path(__file__).parent / "cases" / "model_params_synthetic.json"
LINE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.e+-]+|none)$")


@pytest.fixture
def small(monkeypatch):
    """The same experiments, cut down so that a run takes seconds."""
    for name, value in {"LOCK_OFFSETS": (-5000, 5000), "LOCK_SEEDS": (1,), "LOCK_UI": 400,
                        "UNEVEN_OFFSETS": (5000,), "ESTIMATE_OFFSETS": (5000,), "ESTIMATE_WORDS": 600,
                        "DITHER_OFFSETS": (5000,), "DITHER_WORDS": 300, "DITHER_SETTLE_WORDS": 150,
                        "JTOL_LADDER_BITS": 3000, "JTOL_BITS": 6000, "JTOL_SETTLE_UI": 1200,
                        "JTOL_OFFSETS": (5000,), "BURSTS": 2, "BURST_OFFSETS": (5000,)}.items():
        monkeypatch.setattr(figures, name, value)
    monkeypatch.setattr(run, "JTOL_TOP_UIPP", 0.35)


def test_prints_every_figure(small, tmp_path, capsys):
    assert run.main([str(CASE), "--out", str(tmp_path), "--plots", "--ideal-pi-dither"]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed line {line!r}"
        printed[match.group(1)] = match.group(2)
    for name in ("first_good_word_ui", "jtol_100mhz_uipp", "lock_dither_ui", "lock_dither_ideal_pi_ui",
                 "estimate_error_pct", "estimates_absent", "integral_error_ppm", "first_good_word_uneven_ui", "estimate_error_uneven_pct",
                 "burst_placement_ui", "burst_placement_allowed_ui", "burst_placement_margin_ui",
                 "voltage_margin_mv", "pda_eye_height_mv", "pda_eye_width_ui", "model_eye_width_ui",
                 "model_eye_height_mv", "timing_margin_tracking_ui", "timing_margin_acquisition_ui",
                 "rj_ui_rms", "jtol_bits", "first_good_word_bits", "model_cpu_s"):
        assert name in printed
    assert float(printed["rj_ui_rms"]) == 0.018
    assert float(printed["pda_eye_width_ui"]) == pytest.approx(0.96, abs=0.01)

    record = json.loads((tmp_path / "figures.json").read_text())
    assert record["figures"]["first_good_word_ui"] == int(printed["first_good_word_ui"])
    assert [run["label"] for run in record["runs"]["dither_ideal_pi"]] == ["dither with an ideal PI, +5000 ppm"]
    assert "offset_after_trim" in record["budgets"]["voltage_mv"]["allocations"]
    assert (tmp_path / "training.png").stat().st_size > 0 and (tmp_path / "margin.png").stat().st_size > 0


def test_missing_or_garbled_params_fail(tmp_path, capsys):
    assert run.main([str(tmp_path / "absent.json"), "--out", str(tmp_path)]) == 2
    broken = json.loads(CASE.read_text())
    del broken["sampler"]["noise_v_rms"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(broken))
    assert run.main([str(path), "--out", str(tmp_path)]) == 2
    assert "noise_v_rms" in capsys.readouterr().err
