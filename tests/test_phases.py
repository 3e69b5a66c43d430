import json

import numpy as np
import pytest

from measure import phases
from measure.phases import from_centre, phase_positions, spacing_error

UI = 125e-12
PERIOD = 2 * UI
VDD = 0.7
STEP = 0.5e-12


def clock(t, first_rise, edge=20e-12):
    """A 4 GHz clock whose 50% rise falls at first_rise + n periods, with linear edges."""
    phase = (t - first_rise + edge / 2) % PERIOD
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return VDD * (rising - falling)


def eight(offsets_ps, start=37e-12, stop=3e-9):
    t = np.arange(0, stop, STEP)
    waves = [clock(t, start + j * UI / 4 + offset * 1e-12) for j, offset in enumerate(offsets_ps)]
    return t, waves


def test_positions_known_answer():
    offsets = [0, -9.2, 0, 5.0, 0, 3.1, 0, -1.0]
    t, waves = eight(offsets)
    positions, ph0 = phase_positions(t, waves, VDD / 2, 0.3e-9, 2.9e-9, UI)
    expected = np.arange(8) * 0.25 + np.array(offsets) * 1e-12 / UI
    assert positions == pytest.approx(expected, abs=2e-4)
    assert ph0 == pytest.approx(37e-12, abs=0.05e-12)
    # PI 1 early by 9.2 ps is 0.0736 UI, and sits before 0.25 UI, not after it
    assert positions[1] == pytest.approx(0.25 - 0.0736, abs=2e-4)


def test_positions_wrap_past_two_ui():
    t, waves = eight([0, 0, 0, 0, 0, 0, 0, 0], start=230e-12)
    positions, ph0 = phase_positions(t, waves, VDD / 2, 0.3e-9, 2.9e-9, UI)
    assert positions == pytest.approx(np.arange(8) * 0.25, abs=2e-4)
    assert ph0 == pytest.approx(230e-12, abs=0.05e-12)


def test_spacing_error_picks_the_worst_in_either_order():
    even = np.arange(8) * 0.25
    late = even.copy()
    late[3] += 0.03                        # ph2 to ph3 0.28, ph3 to ph4 0.22
    worse = even.copy()
    worse[6] -= 0.05                       # ph5 to ph6 0.20, ph6 to ph7 0.30
    both = late + worse - even
    assert spacing_error(both)[0] == pytest.approx(0.05)
    assert spacing_error(both)[1] in (5, 6)
    swapped = even.copy()
    swapped[3] -= 0.05
    swapped[6] += 0.03
    assert spacing_error(swapped)[0] == pytest.approx(0.05)
    assert spacing_error(swapped)[1] in (2, 3)


def test_spacing_error_closes_the_cycle():
    positions = np.arange(8) * 0.25
    positions[0] = 0.0
    positions[1:] += 0.04                  # ph7 to ph0 of the next cycle is 0.21 UI
    error, pair = spacing_error(positions)
    assert error == pytest.approx(0.04)
    assert pair in (0, 7)


def test_from_centre_sign_and_scale():
    centres = 3e-9 + np.arange(20) * UI
    assert from_centre(3e-9 + 7 * UI + 10e-12, centres, UI) == pytest.approx(0.08)
    assert from_centre(3e-9 - 10e-12, centres, UI) == pytest.approx(-0.08)
    assert from_centre(3e-9 + 60e-12 + 2 * UI, centres, UI) == pytest.approx(0.48)
    with pytest.raises(ValueError):
        from_centre(0.0, [], UI)
    with pytest.raises(ValueError):
        from_centre(0.0, [0, 100e-12], UI)


def test_missing_or_garbled_clocks_fail():
    t, waves = eight([0] * 8)
    with pytest.raises(ValueError, match="8 phases"):
        phase_positions(t, waves[:7], VDD / 2, 0.3e-9, 2.9e-9, UI)
    broken = list(waves)
    broken[4] = waves[4].copy()
    broken[4][100] = np.nan
    with pytest.raises(ValueError, match="ph4"):
        phase_positions(t, broken, VDD / 2, 0.3e-9, 2.9e-9, UI)
    stuck = list(waves)
    stuck[2] = np.zeros_like(t)
    with pytest.raises(ValueError, match="ph2 has 0 rising edges"):
        phase_positions(t, stuck, VDD / 2, 0.3e-9, 2.9e-9, UI)
    glitch = list(waves)
    glitch[5] = np.where((t > 1.23e-9) & (t < 1.25e-9), 0.0, waves[5])
    with pytest.raises(ValueError, match="ph5"):
        phase_positions(t, glitch, VDD / 2, 0.3e-9, 2.9e-9, UI)
    with pytest.raises(ValueError, match="length"):
        phase_positions(t, [wave[:-1] for wave in waves], VDD / 2, 0.3e-9, 2.9e-9, UI)


def test_command_fails_on_missing_input(tmp_path, capsys):
    figures = tmp_path / "figures.json"
    assert phases.main([str(tmp_path / "lane.raw"), str(figures), "--vdd", "0.7"]) == 1
    figures.write_text(json.dumps({"window_s": [1e-9, 2e-9], "ui_s": UI}))
    assert phases.main([str(tmp_path / "lane.raw"), str(figures), "--vdd", "0.7"]) == 1
    assert "eye_centres_s" in capsys.readouterr().err
    figures.write_text("not json")
    with pytest.raises(ValueError):
        phases.read_eye(figures)
