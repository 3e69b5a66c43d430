import numpy as np
import pytest

from flow import d16_timing

VDD = 0.7
PERIOD = 1e-9
STEP = 1e-12
RAMP = 20e-12


def square(t, times, start_high):
    """A rail-to-rail wave with linear ramps centred on each toggle time."""
    level = np.full(t.size, VDD if start_high else 0.0)
    high = start_high
    for time in times:
        high = not high
        ramp = np.clip((t - time) / RAMP + 0.5, 0.0, 1.0)
        target = VDD * ramp if high else VDD * (1 - ramp)
        level = np.where(t >= time - RAMP / 2, target, level)
    return level


def bench(after_rising, after_falling, words=8):
    t = np.arange(0, words * PERIOD, STEP)
    # clk_word starts high, falls at 0.3 ns and toggles every half period
    clock_times = 0.3e-9 + np.arange(2 * words - 1) * PERIOD / 2
    clock = square(t, clock_times, start_high=True)
    d16 = []
    for n in range(16):
        toggles = []
        for k, edge in enumerate(clock_times[:-1]):
            delay = after_falling[n] if k % 2 == 0 else after_rising[n]
            toggles.append(edge + delay)
        d16.append(square(t, toggles, start_high=False))
    return t, clock, d16


def test_known_delays():
    after_rising = np.linspace(230e-12, 260e-12, 16)
    after_falling = np.full(16, 280e-12)
    t, clock, d16 = bench(after_rising, after_falling)
    delays = d16_timing.d16_delays(t, clock, d16, VDD / 2, 0.1e-9)
    assert delays["rising"].min() == pytest.approx(230e-12, abs=0.5e-12)
    assert delays["rising"].max() == pytest.approx(260e-12, abs=0.5e-12)
    assert delays["falling"].min() == pytest.approx(280e-12, abs=0.5e-12)
    assert delays["falling"].max() == pytest.approx(280e-12, abs=0.5e-12)


def test_edges_are_not_swapped():
    t, clock, d16 = bench(np.full(16, 300e-12), np.full(16, 200e-12))
    delays = d16_timing.d16_delays(t, clock, d16, VDD / 2, 0.1e-9)
    assert delays["rising"].max() == pytest.approx(300e-12, abs=0.5e-12)
    assert delays["falling"].max() == pytest.approx(200e-12, abs=0.5e-12)


def test_still_d16_fails():
    t, clock, d16 = bench(np.full(16, 250e-12), np.full(16, 250e-12))
    still = [np.zeros(t.size) for _ in d16]
    with pytest.raises(ValueError):
        d16_timing.d16_delays(t, clock, still, VDD / 2, 0.1e-9)


def test_still_clock_fails():
    t, clock, d16 = bench(np.full(16, 250e-12), np.full(16, 250e-12))
    with pytest.raises(ValueError):
        d16_timing.d16_delays(t, np.zeros(t.size), d16, VDD / 2, 0.1e-9)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        d16_timing.main([str(tmp_path / "lane.raw"), "--vdd", "0.7"])
