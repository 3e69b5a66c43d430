import math
from pathlib import Path

import numpy as np

POINTS_PER_DECADE = 400


def read_spectrum(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames set.

    The first column is frequency. Every name asked for must head a column.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"noise spectrum not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines for a spectrum")
    header = [word.lower() for word in lines[0]]
    if header[0] != "frequency":
        raise ValueError(f"{path}: first column is {lines[0][0]!r}, not frequency")
    if any(len(line) != len(header) for line in lines[1:]):
        raise ValueError(f"{path}: rows do not match the {len(header)} named columns")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable value ({error})") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: spectrum holds NaN or infinite values")
    columns = {"frequency": table[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name!r}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def _check(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be flat arrays of the same length, at least two points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise ValueError("spectrum holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise ValueError("a noise density cannot be negative")
    return frequency, density


def _fine(frequency, density):
    """Power density (V^2/Hz) on a dense log grid, interpolated log-log."""
    decades = math.log10(frequency[-1] / frequency[0])
    count = max(int(decades * POINTS_PER_DECADE), 2)
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), count)
    power = np.maximum(density, 1e-300) ** 2
    fine = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))
    return grid, fine


def total_rms(frequency, density):
    """rms of a density in V/sqrt(Hz) over the swept band."""
    frequency, density = _check(frequency, density)
    grid, power = _fine(frequency, density)
    return math.sqrt(np.trapezoid(power, grid))


def window_rms(frequency, density, window):
    """rms of the average over a rectangular window of a density in V/sqrt(Hz).

    The average over T weights the spectrum by sinc^2(pi f T). The band must
    reach well past 1/T. Above the last point the density is held at its last
    value and sin^2 is taken at its mean of 1/2.
    """
    frequency, density = _check(frequency, density)
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    if frequency[-1] < 20 / window or frequency[0] > 0.01 / window:
        raise ValueError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                         f"0.01/T to 20/T for a window of {window:.3g} s")
    grid, power = _fine(frequency, density)
    weight = np.sinc(grid * window) ** 2          # numpy sinc is sin(pi x)/(pi x)
    inside = np.trapezoid(power * weight, grid)
    tail = power[-1] / (2 * math.pi ** 2 * window ** 2 * grid[-1])
    return math.sqrt(inside + tail)
