from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

from measure.eye import measure_eye
from measure.lane_sources import LANES
from measure.prbs import prbs
from model.pulses import pattern_wave

Q_1E12 = float(norm.isf(1e-12))   # 7.03
Q_1E6 = float(norm.isf(1e-6))     # 4.75

# BUDGET ALLOCATIONS (architecture, Budgets)
KICKBACK_V = 1e-3
OFFSET_AFTER_TRIM_V = 15e-3       # until the sampler bench measures the residual
SKEW_UI = 0.03
PLACEMENT_UI = {"tracking": 0.0, "jitter_tolerance": 0.15, "acquisition": 0.25}
TIMING_BER = {"tracking": 1e-12, "jitter_tolerance": 1e-6, "acquisition": 1e-6}
PLANNED_VOLTAGE_MV = {"main_cursor": 180, "isi": 20, "crosstalk": 19, "kickback": 1, "half_eye": 140,
                      "offset_after_trim": 15, "noise_1e12": 18, "margin": 107}
PLANNED_TIMING_UI = {
    "tracking": {"placement": 0.0, "dither": 0.03, "spacing_or_inl": 0.10, "skew": 0.03, "random_jitter": 0.13,
                 "left": 0.16},
    "jitter_tolerance": {"placement": 0.15, "dither": 0.0, "spacing_or_inl": 0.05, "skew": 0.03,
                         "random_jitter": 0.09, "left": 0.13},
    "acquisition": {"placement": 0.25, "dither": 0.0, "spacing_or_inl": 0.05, "skew": 0.03, "random_jitter": 0.09,
                    "left": 0.03},
}
PLANNED_EYE_UI = {"data_dependent_jitter": 0.07, "crosstalk_jitter": 0.03, "eye": 0.90, "half_eye": 0.45}

LANE_SETTLE_UI = 24              # bits before the compared window, so that every cursor is in
LANE_BITS = 127


def per_ui(pulse, dt, ui):
    """The pulse on a grid of a whole number of points a UI, in rows of one UI."""
    pulse = np.asarray(pulse, dtype=float)
    points = int(round(ui / dt))
    if abs(points * dt - ui) > 1e-6 * ui:
        span = (pulse.size - 1) * dt
        grid = np.arange(int(np.floor(span / (ui / points))) + 1) * ui / points
        pulse = np.interp(grid, np.arange(pulse.size) * dt, pulse)
    rows = int(np.ceil(pulse.size / points))
    padded = np.zeros(rows * points)
    padded[:pulse.size] = pulse
    return padded, padded.reshape(rows, points), ui / points


def worst_crosstalk(pulse, dt, ui):
    """Largest sum of |cursors| of a neighbour over its phase against the victim's sampling instant."""
    _, rows, _ = per_ui(pulse, dt, ui)
    return float(np.abs(rows).sum(axis=0).max())


@dataclass
class PeakDistortion:
    main: float            # V, victim pulse at the sampling phase with the largest opening
    isi: float             # V, the sum of |other cursors| there
    crosstalk: float       # V, each neighbour's worst sum of |cursors|, summed
    height: float          # V peak to peak, 2 (main - isi - crosstalk); negative when closed
    width_ui: float        # inner opening at 0 V with crosstalk
    width_isi_ui: float    # without crosstalk
    centre: float          # s after a bit's leading edge at the transmitter: middle of the opening at 0 V
    best_phase: float      # s, instant of the largest opening


def _opening_width(opening, step, best):
    """Span around `best` where the opening is positive, with linear crossings, in s, and its middle."""
    if opening[best] <= 0:
        return 0.0, best * step
    left = best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    right = best
    while right < opening.size - 1 and opening[right + 1] > 0:
        right += 1
    start = left * step if left == 0 else (left - opening[left] / (opening[left] - opening[left - 1])) * step
    stop = (right * step if right == opening.size - 1
            else (right + opening[right] / (opening[right] - opening[right + 1])) * step)
    return stop - start, (start + stop) / 2


def peak_distortion(victim, neighbours, dt, ui):
    """Worst-case eye of NRZ symbols of +-1 pulse through the victim, with each neighbour at its worst phase."""
    pulse, rows, step = per_ui(victim, dt, ui)
    cursors = np.abs(rows).sum(axis=0)
    isi = np.tile(cursors, rows.shape[0]) - np.abs(pulse)
    crosstalk = sum(worst_crosstalk(neighbour, dt, ui) for neighbour in neighbours)

    opening_isi = pulse - isi
    opening = opening_isi - crosstalk
    best = int(np.argmax(opening))
    width, centre = _opening_width(opening, step, best)
    best_isi = int(np.argmax(opening_isi))
    width_isi, _ = _opening_width(opening_isi, step, best_isi)
    return PeakDistortion(main=float(pulse[best]), isi=float(isi[best]), crosstalk=crosstalk,
                          height=float(2 * opening[best]), width_ui=width / ui, width_isi_ui=width_isi / ui,
                          centre=centre, best_phase=best * step)


def of_params(params):
    pulse = params.pulse
    return peak_distortion(pulse.victim, [pulse.fext, pulse.next], pulse.dt, params.ui)


# EYE OF THE LANE'S PATTERN
def lane_pattern_eye(params, centre):
    """Eye of the pulses superposed over the lane's PRBS7 victim and both neighbours.

    Each source has the lane bench's pattern, seed and start, and holds its first bit before
    its start. The eye is read over 127 victim bits after every cursor has filled.
    """
    pulse = params.pulse
    ui = params.ui
    responses = {"v": pulse.victim, "a": pulse.fext, "b": pulse.next}
    count = LANE_SETTLE_UI + LANE_BITS + 8 + int(np.ceil(pulse.victim.size * pulse.dt / ui))
    sources, victim_bits, victim_start = [], None, None
    for name, order, seed, start, _ in LANES:
        bits = prbs(order, count, seed)
        sources.append((responses[name], bits, start))
        if name == "v":
            victim_bits, victim_start = bits, start
    stop = victim_start + (count - 1) * ui
    t, wave = pattern_wave(sources, pulse.dt, ui, stop)
    first = victim_start + centre + (LANE_SETTLE_UI - 0.5) * ui
    eye = measure_eye(t, wave, ui, victim_bits, first, first + LANE_BITS * ui)
    return eye, t, wave


# BUDGETS
def voltage_budget(distortion, noise_v):
    main = distortion.main * 1e3
    isi = distortion.isi * 1e3
    crosstalk = distortion.crosstalk * 1e3
    kickback = KICKBACK_V * 1e3
    half_eye = main - isi - crosstalk - kickback
    offset = OFFSET_AFTER_TRIM_V * 1e3
    noise = Q_1E12 * noise_v * 1e3
    return {
        "main_cursor": main, "isi": isi, "crosstalk": crosstalk, "kickback": kickback, "half_eye": half_eye,
        "offset_after_trim": offset, "noise_1e12": noise, "margin": half_eye - offset - noise,
        "allocations": {"kickback": "the budget's 1 mV allocation; no bench measures it",
                        "offset_after_trim": "the budget's 15 mV allocation until the sampler bench measures the "
                                             "residual offset after trim"},
    }


def timing_budget(distortion, dither_ui, offset_ui, spacing_ui, rj_ui):
    """Timing rows in UI: the eye from the pulses, less placement, dither, spacing, skew and random jitter.

    While tracking, the placement is the loop's own mean offset from the eye centre and the dither
    its peak excursion about that mean, both from the loop simulation.
    """
    eye = distortion.width_ui
    rows = {}
    for case, ber in TIMING_BER.items():
        q = Q_1E12 if ber == 1e-12 else Q_1E6
        tracking = case == "tracking"
        row = {"placement": offset_ui if tracking else PLACEMENT_UI[case], "dither": dither_ui if tracking else 0.0,
               "spacing_or_inl": spacing_ui, "skew": SKEW_UI, "random_jitter": q * rj_ui}
        row["left"] = eye / 2 - sum(row.values())
        rows[case] = row
    return {
        "data_dependent_jitter": 1 - distortion.width_isi_ui,
        "crosstalk_jitter": distortion.width_isi_ui - distortion.width_ui,
        "eye": eye, "half_eye": eye / 2, "rows": rows,
        "allocations": {"placement": "the budget's placements for jitter tolerance and acquisition (0.15, 0.25 UI); "
                                     "the loop simulation's mean offset while tracking",
                        "spacing_or_inl": "the worst adjacent-phase spacing error of the PI table in every row",
                        "skew": "the budget's 0.03 UI allocation; the model has no sampler skew"},
    }
