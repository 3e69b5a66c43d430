import numpy as np

from measure.eye import measure_eye
from measure.plots import draw_eye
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
