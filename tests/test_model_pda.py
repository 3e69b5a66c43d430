import numpy as np
import pytest

from model import pda

UI = 125e-12
DT = 1e-12
MAIN = 0.2
POST = 0.02


def trapezoid_pulse(main=MAIN, post=POST, pre=0.0):
    """A main cursor that rises over 0.25 UI, holds for 0.5 UI and falls over 0.25 UI, starting 2 UI in,
    with a flat pre-cursor and post-cursor a UI either side."""
    t = np.arange(int(8 * UI / DT) + 1) * DT
    phase = t / UI - 2
    pulse = np.where((phase >= 0) & (phase < 0.25), main * phase / 0.25, 0.0)
    pulse = np.where((phase >= 0.25) & (phase < 0.75), main, pulse)
    pulse = np.where((phase >= 0.75) & (phase < 1), main * (1 - phase) / 0.25, pulse)
    pulse = np.where((phase >= 1) & (phase < 2), post, pulse)
    pulse = np.where((phase >= -1) & (phase < 0), pre, pulse)
    return pulse


def neighbour_pulse(peak):
    """Cursors of peak, -peak/2 and peak/4 a UI apart at one phase, zero between."""
    pulse = np.zeros(int(8 * UI / DT) + 1)
    start = int(3 * UI / DT) + 40
    for k, value in enumerate((peak, -peak / 2, peak / 4)):
        pulse[start + k * 125:start + k * 125 + 5] = value
    return pulse


def test_known_cursors():
    result = pda.peak_distortion(trapezoid_pulse(), [], DT, UI)
    assert result.main == pytest.approx(MAIN)
    assert result.isi == pytest.approx(POST)
    assert result.crosstalk == 0
    assert result.height == pytest.approx(2 * (MAIN - POST))
    # the opening crosses zero where the ramps reach the post-cursor
    assert result.width_ui == pytest.approx(1 - 0.5 * POST / MAIN, abs=2e-3)
    assert result.centre == pytest.approx(2.5 * UI, abs=1.5e-12)


def test_pre_cursor_counts_too():
    result = pda.peak_distortion(trapezoid_pulse(pre=-0.01), [], DT, UI)
    assert result.isi == pytest.approx(POST + 0.01)
    assert result.height == pytest.approx(2 * (MAIN - POST - 0.01))


def test_crosstalk_at_its_worst_phase():
    neighbour = neighbour_pulse(0.008)
    assert pda.worst_crosstalk(neighbour, DT, UI) == pytest.approx(0.008 * 1.75)
    result = pda.peak_distortion(trapezoid_pulse(), [neighbour, neighbour_pulse(0.004)], DT, UI)
    assert result.crosstalk == pytest.approx(0.014 + 0.007)
    assert result.height == pytest.approx(2 * (MAIN - POST - 0.021))
    assert result.width_ui == pytest.approx(1 - 0.5 * (POST + 0.021) / MAIN, abs=2e-3)
    assert result.width_isi_ui == pytest.approx(1 - 0.5 * POST / MAIN, abs=2e-3)


def test_closed_eye():
    result = pda.peak_distortion(trapezoid_pulse(), [neighbour_pulse(0.12)], DT, UI)
    assert result.crosstalk == pytest.approx(0.21)
    assert result.height == pytest.approx(2 * (MAIN - POST - 0.21)) and result.height < 0
    assert result.width_ui == 0


def test_coarse_grid_is_resampled():
    fine = pda.peak_distortion(trapezoid_pulse(), [], DT, UI)
    coarse_dt = 1.3e-12
    t = np.arange(int(8 * UI / coarse_dt)) * coarse_dt
    coarse = np.interp(t, np.arange(trapezoid_pulse().size) * DT, trapezoid_pulse())
    result = pda.peak_distortion(coarse, [], coarse_dt, UI)
    assert result.height == pytest.approx(fine.height, rel=1e-3)
    assert result.width_ui == pytest.approx(fine.width_ui, abs=0.02)


def test_voltage_budget():
    distortion = pda.peak_distortion(trapezoid_pulse(), [neighbour_pulse(0.008)], DT, UI)
    budget = pda.voltage_budget(distortion, 2.5e-3)
    assert budget["noise_1e12"] == pytest.approx(17.58, abs=0.01)
    assert budget["offset_after_trim"] == 15 and budget["kickback"] == 1
    assert budget["half_eye"] == pytest.approx(200 - 20 - 14 - 1)
    assert budget["margin"] == pytest.approx(165 - 15 - 17.58, abs=0.01)
    assert "sampler bench" in budget["allocations"]["offset_after_trim"]


def test_timing_budget_matches_the_planned_rows():
    # The planned eye of 0.90 UI with the planned rows leaves 0.16, 0.13 and 0.03 UI.
    distortion = pda.PeakDistortion(main=0.18, isi=0.02, crosstalk=0.019, height=0.28, width_ui=0.90,
                                    width_isi_ui=0.93, centre=0.0, best_phase=0.0)
    rows = pda.timing_budget(distortion, dither_ui=0.03, offset_ui=0.0, spacing_ui=0.05, rj_ui=0.018)["rows"]
    assert rows["tracking"]["random_jitter"] == pytest.approx(0.127, abs=1e-3)
    assert rows["jitter_tolerance"]["random_jitter"] == pytest.approx(0.086, abs=1e-3)
    assert rows["tracking"]["left"] == pytest.approx(0.45 - 0.03 - 0.05 - 0.03 - 0.127, abs=1e-3)
    assert rows["jitter_tolerance"]["left"] == pytest.approx(0.45 - 0.15 - 0.05 - 0.03 - 0.086, abs=1e-3)
    assert rows["acquisition"]["left"] == pytest.approx(0.45 - 0.25 - 0.05 - 0.03 - 0.086, abs=1e-3)


def test_tracking_row_takes_the_loop_offset():
    distortion = pda.PeakDistortion(main=0.18, isi=0.02, crosstalk=0.019, height=0.28, width_ui=0.90,
                                    width_isi_ui=0.93, centre=0.0, best_phase=0.0)
    rows = pda.timing_budget(distortion, dither_ui=0.02, offset_ui=0.01, spacing_ui=0.0, rj_ui=0.0)["rows"]
    assert rows["tracking"]["placement"] == 0.01 and rows["tracking"]["left"] == pytest.approx(0.45 - 0.06)
    assert rows["acquisition"]["placement"] == 0.25 and rows["acquisition"]["dither"] == 0
