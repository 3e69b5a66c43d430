from dataclasses import dataclass

import numpy as np

PHASE_STEP = 0.1e-12


@dataclass
class Eye:
    width_ui: float
    height: float  # V, negative when closed
    ui: float
    centres: np.ndarray  # s, one per labelled bit
    labels: np.ndarray  # transmitted bit at each centre
    lag: int  # index in the transmitted bits of the first centre's bit
    agreement: float  # fraction of centres whose sign matches its label
    offsets: np.ndarray  # s, phase grid around the centres
    traces: np.ndarray  # V, one row per centre over the grid
    lowest_one: np.ndarray
    highest_zero: np.ndarray
    opening: np.ndarray
    best_offset: float  # s, phase of the largest opening
    left: float  # s, edges of the opening at 0 V
    right: float


def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and voltage must be flat and equal in length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("waveform is empty")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise ValueError("time must increase")
    return t, v


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("transmitted bits must be a non-empty flat sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("transmitted bits must be 0 or 1")
    return bits.astype(np.uint8)


def zero_crossings(t, v):
    positive = v > 0
    index = np.flatnonzero(positive[1:] != positive[:-1])
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def data_phase(crossings, ui):
    """Circular mean of the crossing times modulo one UI, in 0..ui."""
    if crossings.size == 0:
        raise ValueError("no zero crossing in the window")
    angle = np.angle(np.mean(np.exp(2j * np.pi * crossings / ui)))
    return (angle / (2 * np.pi) * ui) % ui


def align_labels(signs, bits):
    """Lag of the transmitted bits that agrees best with the signs at the centres."""
    if bits.size < signs.size:
        raise ValueError(f"{signs.size} eye centres but only {bits.size} transmitted bits")
    windows = np.lib.stride_tricks.sliding_window_view(bits, signs.size)
    agreement = np.count_nonzero(windows == signs, axis=1)
    lag = int(np.argmax(agreement))
    return lag, agreement[lag] / signs.size


def _zero_between(offsets, margin, outside, inside):
    step = offsets[inside] - offsets[outside]
    return offsets[outside] - margin[outside] * step / (margin[inside] - margin[outside])


def fold(t, v, instants, labels, ui, step=PHASE_STEP):
    """Traces of the wave about each instant, their inner opening over phase, its best phase and its edges at 0 V."""
    # OPENING OVER PHASE
    half = int(round(ui / step))
    offsets = np.arange(-half, half + 1) * step
    traces = np.interp(instants[:, None] + offsets[None, :], t, v)
    lowest_one = traces[labels == 1].min(axis=0)
    highest_zero = traces[labels == 0].max(axis=0)
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))

    # A flat top would put argmax on its left end, so take its middle as the best phase.
    plateau_end = best
    while plateau_end + 1 < opening.size and opening[plateau_end + 1] == opening[best]:
        plateau_end += 1
    best = (best + plateau_end) // 2

    # WIDTH AT 0 V
    margin = np.minimum(lowest_one, -highest_zero)
    if margin[best] > 0:
        left = best
        while left > 0 and margin[left - 1] > 0:
            left -= 1
        right = best
        while right < offsets.size - 1 and margin[right + 1] > 0:
            right += 1
        left_edge = offsets[0] if left == 0 else _zero_between(offsets, margin, left - 1, left)
        right_edge = offsets[-1] if right == offsets.size - 1 else _zero_between(offsets, margin, right + 1, right)
    else:
        left_edge = right_edge = offsets[best]

    return offsets, traces, lowest_one, highest_zero, opening, best, left_edge, right_edge


def measure_eye(t, v, ui, bits, t_start, t_stop, step=PHASE_STEP):
    """Eye of a differential waveform over the bits whose centres fall in t_start..t_stop.

    The width is the inner opening at 0 V and the height the largest inner opening
    over phase, both taken over every labelled bit.
    """
    t, v = _check_waveform(t, v)
    bits = _check_bits(bits)
    if not ui > 0:
        raise ValueError(f"UI must be positive, got {ui}")
    if not t_stop > t_start:
        raise ValueError(f"window {t_start}..{t_stop} is empty")

    # DATA PHASE
    crossings = zero_crossings(t, v)
    crossings = crossings[(crossings >= t_start) & (crossings <= t_stop)]
    centre_phase = (data_phase(crossings, ui) + ui / 2) % ui
    first = np.ceil((t_start - centre_phase) / ui)
    last = np.floor((t_stop - centre_phase) / ui)
    centres = centre_phase + np.arange(first, last + 1) * ui
    if centres.size == 0:
        raise ValueError("window holds no eye centre")
    if centres[0] - ui < t[0] or centres[-1] + ui > t[-1]:
        raise ValueError("window reaches within one UI of the end of the waveform")

    # LABELS
    signs = (np.interp(centres, t, v) > 0).astype(np.uint8)
    lag, agreement = align_labels(signs, bits)
    labels = bits[lag:lag + centres.size]
    if labels.min() == labels.max():
        raise ValueError("labelled bits are all equal, so no eye can be formed")

    offsets, traces, lowest_one, highest_zero, opening, best, left_edge, right_edge = fold(t, v, centres, labels, ui, step)

    return Eye(
        width_ui=float((right_edge - left_edge) / ui),
        height=float(opening[best]),
        ui=ui,
        centres=centres,
        labels=labels,
        lag=lag,
        agreement=float(agreement),
        offsets=offsets,
        traces=traces,
        lowest_one=lowest_one,
        highest_zero=highest_zero,
        opening=opening,
        best_offset=float(offsets[best]),
        left=float(left_edge),
        right=float(right_edge),
    )
