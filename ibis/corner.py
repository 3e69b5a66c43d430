import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

CHECK_FREQUENCY = 4e9
GRID_TOLERANCE = 1e-6            # V, against the float steps of a dc sweep
NONLINEARITY_LIMIT_PCT = 1.0     # above this an R Series no longer stands for the termination


# RUN FILES

def read_columns(path, scale, names, rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames set, scale first."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"run output not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise ValueError(f"{path}: fewer than {rows} rows")
    header = [word.lower() for word in lines[0]]
    if header[0] != scale:
        raise ValueError(f"{path}: first column is {lines[0][0]!r}, not {scale}")
    if any(len(line) != len(header) for line in lines[1:]):
        raise ValueError(f"{path}: rows do not match the {len(header)} named columns")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable value ({error})") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite values")
    columns = {scale: table[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name!r}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def grid(low, high, step):
    count = int(round((high - low) / step)) + 1
    return low + step * np.arange(count)


def on_grid(values, expected, what):
    values = np.asarray(values, dtype=float)
    if values.shape != expected.shape or np.max(np.abs(values - expected)) > GRID_TOLERANCE:
        raise ValueError(f"{what}: the sweep does not hold the {expected.size} points "
                         f"from {expected[0]:g} to {expected[-1]:g} V")
    return expected


# CLAMPS
# Both pads sit on one source, so the rails carry two pins' clamp currents. The pin currents must add up
# to the rail currents, or some path is left out of the split.

def clamp_split(sweep, what):
    pins = sweep["i_padp"] + sweep["i_padn"]
    rails = sweep["i_gnd"] + sweep["i_power"]
    scale = max(np.max(np.abs(pins)), 1e-9)
    if np.max(np.abs(pins - rails)) > 1e-6 * scale + 1e-12:
        raise ValueError(f"{what}: pad currents and rail currents disagree")
    if np.max(np.abs(sweep["i_padp"] - sweep["i_padn"])) > 1e-6 * scale + 1e-12:
        raise ValueError(f"{what}: the two pads draw different clamp currents")
    return sweep["i_gnd"] / 2, sweep["i_power"] / 2, sweep["i_padp"]


def clamp_tables(gnd_sweep, power_sweep, vdd, low, high, step):
    voltages = grid(low, high, step)
    pin = on_grid(gnd_sweep["v-sweep"], voltages, "GND clamp sweep")
    gnd_current, _, pin_current = clamp_split(gnd_sweep, "GND clamp sweep")

    # The POWER clamp table is read against the supply, so its pin sweep runs from vdd - high up.
    on_grid(power_sweep["v-sweep"], vdd - voltages[::-1], "POWER clamp sweep")
    _, power_current, _ = clamp_split(power_sweep, "POWER clamp sweep")
    return {
        "voltage": voltages.tolist(),
        "gnd_clamp": gnd_current.tolist(),
        "power_clamp": power_current[::-1].tolist(),
        "pin_current": pin_current.tolist(),
        "pin_voltage": pin.tolist(),
    }


# TERMINATION
# The termination current at each step is the pad current less that pad's own clamps at its voltage,
# taken from the GND clamp sweep, whose grid holds every pad voltage of this sweep.

def series_resistance(sweep, pin_voltage, pin_current, common_mode):
    difference = np.asarray(sweep["v-sweep"], dtype=float)
    pin_voltage = np.asarray(pin_voltage, dtype=float)

    def clamps_at(voltages):
        index = []
        for voltage in voltages:
            match = np.flatnonzero(np.abs(pin_voltage - voltage) <= GRID_TOLERANCE)
            if match.size != 1:
                raise ValueError(f"pad voltage {voltage:g} V of the termination sweep is off the clamp grid")
            index.append(match[0])
        return np.asarray(pin_current)[index]

    steps = np.diff(difference)
    if difference.size < 5 or np.any(steps <= 0) or np.ptp(steps) > GRID_TOLERANCE \
            or abs(difference[0] + difference[-1]) > GRID_TOLERANCE:
        raise ValueError("the termination sweep must hold five or more even steps about 0 V")

    into_p = sweep["i_padp"] - clamps_at(common_mode + difference / 2)
    into_n = sweep["i_padn"] - clamps_at(common_mode - difference / 2)
    current = (into_p - into_n) / 2
    slope, offset = np.polyfit(difference, current, 1)
    if slope <= 0:
        raise ValueError(f"the termination conducts backwards (slope {slope:g} S)")
    residual = current - (slope * difference + offset)
    nonlinearity = 100 * np.max(np.abs(residual)) / np.max(np.abs(current))
    return 1 / slope, nonlinearity


# IMPEDANCE

def input_capacitance(frequency, impedance):
    """Shunt capacitance of one pin, fitted to the differential admittance over the band.

    With the centre tap quiet, each pin's shunt sits in series with the other pin's across the pair, so
    the imaginary part of the differential admittance is omega C over 2.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 2 or np.any(frequency <= 0):
        raise ValueError("the band needs two or more positive frequencies")
    if frequency[0] >= CHECK_FREQUENCY or frequency[-1] <= CHECK_FREQUENCY:
        raise ValueError(f"the band {frequency[0]:g} to {frequency[-1]:g} Hz does not straddle {CHECK_FREQUENCY:g} Hz")
    omega = 2 * np.pi * frequency
    susceptance = np.imag(1 / impedance)
    capacitance = 2 * np.sum(omega * susceptance) / np.sum(omega ** 2)
    if capacitance <= 0:
        raise ValueError(f"the pins show no capacitance ({capacitance:g} F)")
    return capacitance


def impedance_at(columns, frequency):
    at = np.flatnonzero(np.abs(columns["frequency"] - frequency) <= 1e-6 * frequency)
    if at.size != 1:
        raise ValueError(f"no single point at {frequency:g} Hz")
    return complex(columns["z_real"][at[0]], columns["z_imag"][at[0]])


# CORNER

def measure(folder, corner, vdd, temp, step, low, high, common_mode):
    folder = Path(folder)
    currents = ["i_padp", "i_padn", "i_gnd", "i_power"]
    gnd_sweep = read_columns(folder / "clamp_gnd.txt", "v-sweep", currents)
    power_sweep = read_columns(folder / "clamp_power.txt", "v-sweep", currents)
    clamps = clamp_tables(gnd_sweep, power_sweep, vdd, low, high, step)

    series = read_columns(folder / "series.txt", "v-sweep", ["i_padp", "i_padn"])
    resistance, nonlinearity = series_resistance(series, clamps["pin_voltage"], clamps["pin_current"], common_mode)
    if nonlinearity > NONLINEARITY_LIMIT_PCT:
        raise ValueError(f"the termination departs {nonlinearity:.2f}% from a straight line")

    band = read_columns(folder / "impedance_band.txt", "frequency", ["z_real", "z_imag"])
    capacitance = input_capacitance(band["frequency"], band["z_real"] + 1j * band["z_imag"])
    check = read_columns(folder / "impedance_check.txt", "frequency", ["z_real", "z_imag"], rows=1)
    zdiff = impedance_at(check, CHECK_FREQUENCY)

    return {
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "common_mode": common_mode,
        "r_series": resistance,
        "series_nonlinearity_pct": nonlinearity,
        "c_comp": capacitance,
        "band_hz": [float(band["frequency"][0]), float(band["frequency"][-1])],
        "check_hz": CHECK_FREQUENCY,
        "zdiff": [zdiff.real, zdiff.imag],
        "clamps": {name: clamps[name] for name in ("voltage", "gnd_clamp", "power_clamp")},
    }


def figures(result):
    zdiff = complex(*result["zdiff"])
    voltage = np.asarray(result["clamps"]["voltage"])
    below = int(np.argmin(np.abs(voltage + 0.5)))
    return [
        ("r_series_ohm", f"{result['r_series']:.4f}"),
        ("series_nonlinearity_pct", f"{result['series_nonlinearity_pct']:.2e}"),
        ("c_comp_ff", f"{result['c_comp'] * 1e15:.2f}"),
        ("zdiff_4ghz_ohm", f"{abs(zdiff):.3f}"),
        ("zdiff_4ghz_deg", f"{math.degrees(math.atan2(zdiff.imag, zdiff.real)):.3f}"),
        ("gnd_clamp_ma_at_minus_0v5", f"{result['clamps']['gnd_clamp'][below] * 1e3:.4f}"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibis.corner")
    parser.add_argument("folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--step", type=float, required=True)
    parser.add_argument("--low", type=float, required=True)
    parser.add_argument("--high", type=float, required=True)
    parser.add_argument("--common-mode", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        result = measure(args.folder, args.corner, args.vdd, args.temp, args.step, args.low, args.high,
                         args.common_mode)
    except (OSError, ValueError) as error:
        print(f"ibis.corner: {error}", file=sys.stderr)
        return 1
    (Path(args.folder) / "corner.json").write_text(json.dumps(result, indent=1) + "\n")
    for name, value in figures(result):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
