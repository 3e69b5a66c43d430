import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.energy import ABSORB_FLOOR, delivered_current, energy_per_bit, mean_power
from measure.raw import read_raw

UI = 125e-12
DECK = Path(__file__).parent / "cases" / "rc_raw.sp"


@pytest.fixture(scope="module")
def resistor_load(tmp_path_factory):
    folder = tmp_path_factory.mktemp("load")
    assert shutil.which("ngspice"), "ngspice is not installed"
    subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    assert (folder / "rc_binary.raw").is_file(), "ngspice wrote no raw file"
    return read_raw(folder / "rc_binary.raw")


def ramp_current(count=400):
    t = np.sort(np.concatenate(([0.0, 1e-9], np.random.default_rng(3).uniform(0, 1e-9, count))))
    return t, 1e-3 * (1 + t / 1e-9)


def test_resistor_load(resistor_load):
    t = resistor_load["time"]
    current = delivered_current(resistor_load["i(vdd)"])
    energy = energy_per_bit(t, {"vdd": (0.7, current)}, 100e-12, 600e-12, UI)
    assert energy.power_mw["vdd"] == pytest.approx(0.7**2 / 700 * 1e3, rel=1e-9)
    assert energy.pj_per_bit == pytest.approx(0.7**2 / 700 * UI * 1e12, rel=1e-9)
    assert energy.bits == pytest.approx(4.0)


def test_swapped_sign_is_caught(resistor_load):
    t = resistor_load["time"]
    with pytest.raises(ValueError, match="absorbs"):
        energy_per_bit(t, {"vdd": (0.7, resistor_load["i(vdd)"])}, 100e-12, 600e-12, UI)


def test_window_inside_samples():
    t, current = ramp_current()
    power = mean_power(t, 0.7, current, 0.2e-9, 0.7e-9)
    assert power == pytest.approx(0.7 * 1.45e-3, rel=1e-9)


def test_unequal_supplies_both_orders():
    t, ramp = ramp_current()
    steady = np.full_like(t, 2e-3)
    forward = energy_per_bit(t, {"core": (0.7, steady), "clock": (0.65, ramp)}, 0, 1e-9, UI)
    backward = energy_per_bit(t, {"clock": (0.65, ramp), "core": (0.7, steady)}, 0, 1e-9, UI)
    assert forward.power_mw["core"] == pytest.approx(1.4)
    assert forward.power_mw["clock"] == pytest.approx(0.65 * 1.5)
    assert backward.power_mw == pytest.approx(forward.power_mw)
    assert forward.pj_per_bit == pytest.approx((1.4 + 0.975) * 1e-3 * UI * 1e12)
    assert backward.pj_per_bit == pytest.approx(forward.pj_per_bit)

    swapped = energy_per_bit(t, {"core": (0.7, ramp), "clock": (0.65, steady)}, 0, 1e-9, UI)
    assert swapped.power_mw["core"] == pytest.approx(0.7 * 1.5)
    assert swapped.power_mw["clock"] == pytest.approx(1.3)


def test_supply_voltage_waveform():
    t, ramp = ramp_current()
    voltage = np.full_like(t, 0.7)
    assert energy_per_bit(t, {"vdd": (voltage, ramp)}, 0, 1e-9, UI).power_mw["vdd"] == pytest.approx(1.05)


def test_bad_window_and_data_raise():
    t, current = ramp_current()
    for start, stop in ((-1e-12, 0.5e-9), (0.5e-9, 1.1e-9), (0.6e-9, 0.5e-9), (2e-9, 3e-9)):
        with pytest.raises(ValueError, match="window"):
            energy_per_bit(t, {"vdd": (0.7, current)}, start, stop, UI)
    with pytest.raises(ValueError):
        energy_per_bit(t, {}, 0, 1e-9, UI)
    with pytest.raises(ValueError):
        energy_per_bit(t, {"vdd": (0.7, current[:-1])}, 0, 1e-9, UI)
    broken = current.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        energy_per_bit(t, {"vdd": (0.7, broken)}, 0, 1e-9, UI)


# NEGLIGIBLE ABSORPTION

def rippled_supply(capacitance, t_a, t_b):
    """A supply with 2 mV of ripple into a capacitor, and the exact mean power over t_a..t_b."""
    t = np.linspace(0, 1e-9, 20001)
    omega = 2 * np.pi * 3.1e9
    voltage = 0.7 + 2e-3 * np.sin(omega * t)
    current = capacitance * 2e-3 * omega * np.cos(omega * t)
    ends = 0.7 + 2e-3 * np.sin(omega * np.array([t_a, t_b]))
    exact = capacitance * (ends[1] ** 2 - ends[0] ** 2) / 2 / (t_b - t_a)
    return t, voltage, current, exact


def test_displacement_within_the_floor():
    core = 1e-3  # W
    for t_a, t_b in ((0.1e-9, 0.85e-9), (0.25e-9, 0.95e-9)):
        t, voltage, current, exact = rippled_supply(20e-15, t_a, t_b)
        assert 0 < abs(exact) < ABSORB_FLOOR * core
        supplies = {"fe": (voltage, current), "core": (0.7, np.full_like(t, core / 0.7))}
        energy = energy_per_bit(t, supplies, t_a, t_b, UI)
        assert energy.power_mw["fe"] == pytest.approx(exact * 1e3, rel=1e-3)
        assert energy.floor_mw == pytest.approx(ABSORB_FLOOR * (core + max(exact, 0)) * 1e3, rel=1e-6)
        assert energy.absorbing == (["fe"] if exact < 0 else [])
        assert energy.pj_per_bit == pytest.approx((core + exact) * UI * 1e12, rel=1e-9)


def test_absorption_beyond_the_floor_fails():
    t_a, t_b = 0.1e-9, 0.85e-9
    _, _, _, unit = rippled_supply(1e-15, t_a, t_b)
    assert unit < 0
    core = 1e-3
    capacitance = 1.2 * ABSORB_FLOOR * core / -unit * 1e-15
    t, voltage, current, exact = rippled_supply(capacitance, t_a, t_b)
    assert exact == pytest.approx(-1.2 * ABSORB_FLOOR * core, rel=1e-9)
    for supplies in ({"fe": (voltage, current), "core": (0.7, np.full_like(t, core / 0.7))},
                     {"core": (0.7, np.full_like(t, core / 0.7)), "fe": (voltage, current)}):
        with pytest.raises(ValueError, match="supply fe absorbs"):
            energy_per_bit(t, supplies, t_a, t_b, UI)

    # JUST INSIDE THE FLOOR
    t, voltage, current, exact = rippled_supply(capacitance * 0.8 / 1.2, t_a, t_b)
    energy = energy_per_bit(t, {"fe": (voltage, current), "core": (0.7, np.full_like(t, core / 0.7))},
                            t_a, t_b, UI)
    assert energy.absorbing == ["fe"]
