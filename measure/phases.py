import argparse
import json
import sys
from pathlib import Path

import numpy as np

from measure.raw import read_raw

PHASES = 8
SPACING_UI = 0.25
FEWEST_EDGES = 4
PERIOD_TOLERANCE = 0.05      # of the period, edge to edge
SPREAD_LIMIT = 0.1           # of the period, rms about the mean phase


def rising_edges(t, wave, threshold):
    below = wave < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def circular_mean(times, period):
    """Mean of instants modulo period, in 0..period, and their rms distance from it."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / period)))
    mean = (angle / (2 * np.pi) * period) % period
    distance = (times - mean + period / 2) % period - period / 2
    return mean, float(np.sqrt(np.mean(distance ** 2)))


def edge_phase(t, wave, threshold, start, stop, period, name):
    """Mean rising-edge instant of one clock over start..stop, modulo its period."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if wave.shape != t.shape or t.size < 2:
        raise ValueError(f"{name} must match the time vector in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(wave))):
        raise ValueError(f"{name} holds NaN or infinite values")
    edges = rising_edges(t, wave, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < FEWEST_EDGES:
        raise ValueError(f"{name} has {edges.size} rising edges in the window, fewer than {FEWEST_EDGES}")
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - period) > PERIOD_TOLERANCE * period):
        raise ValueError(f"{name} has rising edges {gaps.min() * 1e12:.1f} to {gaps.max() * 1e12:.1f} ps apart, "
                         f"not every {period * 1e12:.1f} ps")
    mean, spread = circular_mean(edges, period)
    if spread > SPREAD_LIMIT * period:
        raise ValueError(f"{name} edges wander by {spread * 1e12:.1f} ps rms")
    return mean


def phase_positions(t, waves, threshold, start, stop, ui):
    """Rising edge of each of ph0..ph7 after ph0, in UI (0 to 2), over start..stop.

    Returns the positions and ph0's own mean edge modulo the clock period (2 UI), in s.
    """
    if len(waves) != PHASES:
        raise ValueError(f"{PHASES} phases are needed, got {len(waves)}")
    period = 2 * ui
    means = np.array([edge_phase(t, wave, threshold, start, stop, period, f"ph{j}")
                      for j, wave in enumerate(waves)])
    positions = ((means - means[0]) % period) / ui
    return positions, float(means[0])


def spacing_error(positions):
    """Worst distance of adjacent phases from 0.25 UI apart, ph7 to ph0 of the next cycle included."""
    positions = np.asarray(positions, dtype=float)
    if positions.shape != (PHASES,):
        raise ValueError(f"{PHASES} positions are needed, got {positions.shape}")
    spacing = np.diff(np.append(positions, positions[0] + PHASES * SPACING_UI))
    worst = int(np.argmax(np.abs(spacing - SPACING_UI)))
    return float(abs(spacing[worst] - SPACING_UI)), worst


def from_centre(edge, centres, ui):
    """An edge against the nearest eye centre, in UI, from -0.5 to 0.5."""
    centres = np.asarray(centres, dtype=float)
    if centres.size == 0:
        raise ValueError("no eye centre")
    centre, spread = circular_mean(centres, ui)
    if spread > 1e-3 * ui:
        raise ValueError("the eye centres are not one UI apart")
    return float(((edge - centre) / ui + 0.5) % 1.0 - 0.5)


def read_eye(path):
    """Window, centres and UI of the transistor eye from the figures of lane_post."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"lane figures not found: {path}")
    record = json.loads(path.read_text())
    needed = {"window_s", "eye_centres_s", "ui_s"}
    if not isinstance(record, dict) or needed - set(record):
        raise ValueError(f"{path}: missing {sorted(needed - set(record if isinstance(record, dict) else {}))}")
    window = [float(value) for value in record["window_s"]]
    centres = np.array(record["eye_centres_s"], dtype=float)
    ui = float(record["ui_s"])
    if len(window) != 2 or not window[1] > window[0] or not ui > 0 or centres.size == 0:
        raise ValueError(f"{path}: window {window}, UI {ui} and {centres.size} centres make no eye")
    return window, centres, ui


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.phases",
                                     description="Positions of the eight sampling phases in a lane run")
    parser.add_argument("raw")
    parser.add_argument("figures", help="figures.json of lane_post, for the eye window and centres")
    parser.add_argument("--vdd", type=float, required=True, help="V")
    arguments = parser.parse_args(argv)
    try:
        window, centres, ui = read_eye(arguments.figures)
        raw = read_raw(arguments.raw)
        waves = [raw[f"ph{j}"] for j in range(PHASES)]
        positions, ph0 = phase_positions(raw["time"], waves, arguments.vdd / 2, *window, ui)
        worst, pair = spacing_error(positions)
        centred = from_centre(ph0, centres, ui)
    except (ValueError, OSError, KeyError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    print(f"phases over {window[0] * 1e9:.4f} .. {window[1] * 1e9:.4f} ns; ph0 at {ph0 * 1e12:.2f} ps in each "
          f"4 GHz cycle; worst spacing from ph{pair} to ph{(pair + 1) % PHASES}", file=sys.stderr)
    for j, position in enumerate(positions):
        print(f"phase_{j}_ui = {position:.4f}")
    print(f"phase_spacing_error_ui = {worst:.4f}")
    print(f"ph0_from_eye_centre_ui = {centred:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
