import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ibis import corner, generate

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5     # V/K
LOW, HIGH, STEP = -0.75, 1.5, 0.025


def wrdata(path, scale, columns):
    names = list(columns)
    lines = [" ".join([scale] + names)]
    for row in range(len(columns[names[0]])):
        lines.append(" ".join(f"{columns[name][row]:.9e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def series_sweep(resistance, common_mode=0.45):
    difference = np.arange(-0.6, 0.6001, 0.05)
    leakage = 1e-10 * (common_mode + difference / 2)
    return {"v-sweep": difference,
            "i_padp": difference / resistance + leakage,
            "i_padn": -difference / resistance + 1e-10 * (common_mode - difference / 2)}


def clamp_grid():
    voltage = corner.grid(LOW, HIGH, STEP)
    return voltage, voltage * 1e-10


# IDEAL FRONT END THROUGH THE BENCH
# The bench's own decks and measurement on a front end of ideal parts: 50 ohm a side, 150 fF a pad,
# 1 fF at each of the eight sampler inputs, and one diode a rail with Is = 1e-15 A at 25 C.

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert shutil.which("tclsh"), "tclsh is not installed"
    folder = tmp_path_factory.mktemp("ibis_ideal")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_HEADER=str(CASES / "ibis_ideal_header.sp"),
                       SIGNOFF_NETLIST=str(CASES / "ibis_ideal_cells.sp"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt_0v70_25c", SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25")
    subprocess.run(["tclsh", "ibis/bench.tcl"], cwd=ROOT, env=environment, check=True,
                   stdout=subprocess.DEVNULL, timeout=120)
    return json.loads((folder / "corner.json").read_text())


def test_ideal_termination(ideal):
    assert ideal["r_series"] == pytest.approx(100, rel=1e-6)


def test_ideal_capacitance(ideal):
    assert ideal["c_comp"] == pytest.approx(158e-15, rel=1e-3)


def test_ideal_impedance_at_4ghz(ideal):
    omega = 2 * math.pi * 4e9
    expected = 1 / (1 / 100 + 1j * omega * 158e-15 / 2)
    assert complex(*ideal["zdiff"]) == pytest.approx(expected, rel=1e-3)


def test_ideal_clamps_by_rail_and_sign(ideal):
    thermal = BOLTZMANN_OVER_CHARGE * 298.15
    diode = 1e-15 * (math.exp(0.5 / thermal) - 1)
    voltage = np.asarray(ideal["clamps"]["voltage"])
    at = int(np.argmin(np.abs(voltage + 0.5)))
    # A pin 0.5 V below ground draws current out through the GND clamp. At 0.5 V above the supply
    # (table voltage -0.5 V) it pushes current in through the POWER clamp.
    assert ideal["clamps"]["gnd_clamp"][at] == pytest.approx(-diode, rel=0.01)
    assert ideal["clamps"]["power_clamp"][at] == pytest.approx(diode, rel=0.01)
    quiet = int(np.argmin(np.abs(voltage - 0.35)))
    assert abs(ideal["clamps"]["gnd_clamp"][quiet]) < 1e-12
    assert abs(ideal["clamps"]["power_clamp"][quiet]) < 1e-12


# MEASUREMENT ON SYNTHETIC RUNS

@pytest.mark.parametrize("capacitance", [150e-15, 300e-15, 75e-15])
def test_capacitance_fit(capacitance):
    frequency = np.logspace(8, 10, 41)
    impedance = 1 / (1 / 100 + 1j * 2 * math.pi * frequency * capacitance / 2)
    assert corner.input_capacitance(frequency, impedance) == pytest.approx(capacitance, rel=1e-6)


def test_capacitance_of_inductive_pins_fails():
    frequency = np.logspace(8, 10, 41)
    impedance = 100 + 1j * 2 * math.pi * frequency * 1e-9
    with pytest.raises(ValueError):
        corner.input_capacitance(frequency, impedance)


@pytest.mark.parametrize("resistance", [100, 200, 50])
def test_series_resistance_less_clamps(resistance):
    voltage, current = clamp_grid()
    measured, nonlinearity = corner.series_resistance(series_sweep(resistance), voltage, current, 0.45)
    assert measured == pytest.approx(resistance, rel=1e-9)
    assert nonlinearity < 1e-6


def test_series_resistance_with_pads_swapped_fails():
    voltage, current = clamp_grid()
    sweep = series_sweep(100)
    sweep["i_padp"], sweep["i_padn"] = sweep["i_padn"], sweep["i_padp"]
    with pytest.raises(ValueError, match="backwards"):
        corner.series_resistance(sweep, voltage, current, 0.45)


def test_series_sweep_cut_short_fails():
    voltage, current = clamp_grid()
    sweep = {name: values[:-3] for name, values in series_sweep(100).items()}
    with pytest.raises(ValueError, match="even steps about 0 V"):
        corner.series_resistance(sweep, voltage, current, 0.45)


def test_band_short_of_the_check_frequency_fails():
    frequency = np.logspace(8, 9, 11)
    impedance = 1 / (1 / 100 + 1j * 2 * math.pi * frequency * 150e-15 / 2)
    with pytest.raises(ValueError, match="straddle"):
        corner.input_capacitance(frequency, impedance)


def test_series_sweep_off_the_clamp_grid_fails():
    voltage, current = clamp_grid()
    with pytest.raises(ValueError, match="off the clamp grid"):
        corner.series_resistance(series_sweep(100, common_mode=0.46), voltage, current, 0.46)


def test_clamp_split_needs_rails_to_balance():
    voltage, _ = clamp_grid()
    sweep = {"v-sweep": voltage, "i_padp": voltage * 1e-6, "i_padn": voltage * 1e-6,
             "i_gnd": voltage * 2e-6, "i_power": voltage * 0}
    gnd, power, _ = corner.clamp_split(sweep, "sweep")
    assert gnd == pytest.approx(voltage * 1e-6)
    sweep["i_power"] = voltage * 2e-6
    with pytest.raises(ValueError, match="disagree"):
        corner.clamp_split(sweep, "sweep")


def test_power_clamp_table_read_against_the_supply():
    voltage = corner.grid(LOW, HIGH, STEP)
    vdd = 0.7
    pin = vdd - voltage[::-1]
    power_current = np.where(pin > vdd, (pin - vdd) * 1e-3, 0.0)
    zero = np.zeros_like(voltage)
    gnd_sweep = {"v-sweep": voltage, "i_padp": zero, "i_padn": zero, "i_gnd": zero, "i_power": zero}
    power_sweep = {"v-sweep": pin, "i_padp": power_current, "i_padn": power_current,
                   "i_gnd": 0 * pin, "i_power": 2 * power_current}
    tables = corner.clamp_tables(gnd_sweep, power_sweep, vdd, LOW, HIGH, STEP)
    at = int(np.argmin(np.abs(voltage + 0.5)))
    assert tables["power_clamp"][at] == pytest.approx(0.5e-3)
    assert tables["power_clamp"][int(np.argmin(np.abs(voltage - 0.5)))] == 0


# GARBLED OR MISSING RUNS

def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        corner.read_columns(tmp_path / "series.txt", "v-sweep", ["i_padp"])


@pytest.mark.parametrize("text", [
    "v-sweep i_padp\n0 1\n0.1 nan\n",
    "v-sweep i_padp\n0 1\n0.1 one\n",
    "v-sweep i_padp\n0 1\n0.1\n",
    "frequency i_padp\n0 1\n0.1 2\n",
    "v-sweep i_padn\n0 1\n0.1 2\n",
    "v-sweep i_padp\n0 1\n",
])
def test_garbled_run_fails(tmp_path, text):
    path = tmp_path / "series.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        corner.read_columns(path, "v-sweep", ["i_padp"])


def test_short_clamp_sweep_fails():
    voltage = corner.grid(LOW, HIGH, STEP)[:-1]
    zero = np.zeros_like(voltage)
    sweep = {"v-sweep": voltage, "i_padp": zero, "i_padn": zero, "i_gnd": zero, "i_power": zero}
    with pytest.raises(ValueError, match="does not hold"):
        corner.clamp_tables(sweep, sweep, 0.7, LOW, HIGH, STEP)


def test_generator_needs_every_corner(tmp_path, ideal):
    for name in ("tt_0v70_25c", "ss_0v665_100c"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "corner.json").write_text(json.dumps(dict(ideal, corner=name)))
    with pytest.raises(FileNotFoundError, match="ff_0v735_0c"):
        generate.load_corners(tmp_path)
