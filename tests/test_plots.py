import numpy as np
import pytest

from measure.eye import measure_eye
from measure.plots import draw_eye, draw_lane_loop_training, unwrapped_codes
from measure.plots import main as plots_main
from measure.prbs import prbs

UI = 125e-12


def test_open_and_closed_eyes(tmp_path):
    bits = prbs(7, 200, seed=0x3C)
    t = np.arange(200 * 8) * UI / 8
    level = np.repeat(2.0 * bits - 1, 8) * 0.1
    v = np.convolve(level, np.ones(3) / 3, mode="same")
    for name, signal in (("open.png", v), ("closed.png", -v)):
        eye = measure_eye(t, signal, UI, bits, 20 * UI, 150 * UI)
        draw_eye(eye, tmp_path / name)
        assert (tmp_path / name).stat().st_size > 1000


def words(x, codes, phase, state):
    count = len(x)
    return {"row": np.arange(count, dtype=float), "ui_after_wake": np.asarray(x, dtype=float),
            "state": np.asarray(state, dtype=float), "code0": np.asarray(codes, dtype=float),
            "code1": np.zeros(count), "code2": np.zeros(count), "code3": np.zeros(count),
            "integral": np.zeros(count), "phase": np.asarray(phase, dtype=float), "placement_ui": np.zeros(count)}


def test_codes_unwrap_the_shorter_way_round():
    assert list(unwrapped_codes([126, 127, 1, 3, 2, 127])) == [126, 127, 129, 131, 130, 127]


def test_lane_loop_training_plot(tmp_path):
    x = np.arange(-40, 200, 8)
    codes = (np.arange(x.size) * 3) % 128
    transistor = words(x, codes, np.arange(x.size) % 4, np.where(x < 40, 4, 5))
    model = words(x + 1, codes[::-1], np.zeros(x.size), np.where(x < 48, 4, 5))
    draw_lane_loop_training(transistor, model, tmp_path / "training.png")
    assert (tmp_path / "training.png").stat().st_size > 1000
    with pytest.raises(ValueError, match="before wake"):
        draw_lane_loop_training(words(x - 400, codes, codes % 4, codes % 7), model, tmp_path / "early.png")


def test_lane_loop_training_command_needs_both_word_files(tmp_path, capsys):
    assert plots_main(["lane-loop-training", str(tmp_path), "--out", str(tmp_path / "training.png")]) == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "training.png").exists()
