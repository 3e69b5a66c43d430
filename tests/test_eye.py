import numpy as np
import pytest

from measure.eye import measure_eye
from measure.prbs import prbs

UI = 125e-12
RAMP = 30e-12
START = 1e-9
BITS = prbs(7, 300, seed=0x7F)


def nrz(bits, amplitude=0.15, shifts=None, scale=None, delay=0.0):
    """Trapezoid NRZ sampled on a non-uniform grid: boundary k moved by shifts[k], bit k scaled by scale[k]."""
    count = len(bits)
    shifts = np.zeros(count + 1) if shifts is None else shifts
    scale = np.ones(count) if scale is None else scale
    level = (2 * np.asarray(bits) - 1.0) * amplitude * scale
    boundary = START + delay + np.arange(count + 1) * UI + shifts
    corners_t = np.ravel(np.column_stack((boundary[:-1] + RAMP / 2, boundary[1:] - RAMP / 2)))
    corners_v = np.repeat(level, 2)
    extra = np.random.default_rng(5).uniform(corners_t[0], corners_t[-1], 20 * count)
    t = np.sort(np.concatenate((corners_t, extra)))
    return t, np.interp(t, corners_t, corners_v)


def alternating(count, size):
    shifts = np.where(np.arange(count + 1) % 2 == 0, size, -size)
    return shifts.astype(float)


def window(first_bit, last_bit, delay=0.0):
    return START + delay + first_bit * UI, START + delay + (last_bit + 1) * UI


def test_known_width_and_height():
    shift = 10e-12
    t, v = nrz(BITS, shifts=alternating(len(BITS), shift))
    eye = measure_eye(t, v, UI, BITS, *window(20, 146))
    assert eye.centres.size == 127
    assert eye.width_ui == pytest.approx((UI - 2 * shift) / UI, rel=0.005)
    assert eye.height == pytest.approx(0.3, rel=1e-6)


def test_unknown_delay_is_found():
    delay = 1.2345e-9
    t, v = nrz(BITS, delay=delay)
    eye = measure_eye(t, v, UI, BITS, *window(30, 156, delay))
    assert eye.lag == 30
    assert eye.agreement == 1.0
    assert np.array_equal(eye.labels, BITS[30:157])
    assert eye.centres[0] == pytest.approx(START + delay + 30.5 * UI, abs=0.2e-12)
    assert eye.width_ui == pytest.approx(1.0, rel=0.005)


def test_amplitude_scales_height():
    t, v = nrz(BITS, amplitude=0.1, shifts=alternating(len(BITS), 5e-12))
    single = measure_eye(t, v, UI, BITS, *window(20, 146))
    t, v = nrz(BITS, amplitude=0.2, shifts=alternating(len(BITS), 5e-12))
    double = measure_eye(t, v, UI, BITS, *window(20, 146))
    assert double.height == pytest.approx(2 * single.height, rel=1e-6)
    assert double.width_ui == pytest.approx(single.width_ui, rel=1e-3)


def test_inverted_signal_is_not_the_same_eye():
    t, v = nrz(BITS, shifts=alternating(len(BITS), 10e-12))
    eye = measure_eye(t, -v, UI, BITS, *window(20, 146))
    assert eye.height < 0
    assert eye.width_ui == 0


@pytest.mark.parametrize("place", ["first", "last"])
def test_weak_bit_sets_height(place):
    ones = [k for k in range(20, 147) if BITS[k] == 1]
    weak = ones[0] if place == "first" else ones[-1]
    first, last = (weak, weak + 126) if place == "first" else (weak - 126, weak)
    scale = np.ones(len(BITS))
    scale[weak] = 0.5
    t, v = nrz(BITS, scale=scale)
    eye = measure_eye(t, v, UI, BITS, *window(first, last))
    assert eye.centres.size == 127
    assert eye.height == pytest.approx(0.15 + 0.075, rel=1e-6)

    scale[weak] = 1.0
    t, v = nrz(BITS, scale=scale)
    assert measure_eye(t, v, UI, BITS, *window(first, last)).height == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("place", ["first", "last"])
def test_late_edge_sets_width(place):
    small, large = 5e-12, 20e-12
    shifts = alternating(len(BITS), small)
    edges = [k for k in range(25, 140) if BITS[k] != BITS[k - 1]]
    if place == "first":
        boundary = edges[0]
        first, last = boundary, boundary + 126
        shifts[boundary] = large
    else:
        boundary = edges[-1]
        first, last = boundary - 127, boundary - 1
        shifts[boundary] = -large
    t, v = nrz(BITS, shifts=shifts)
    eye = measure_eye(t, v, UI, BITS, *window(first, last))
    assert eye.centres.size == 127
    assert eye.width_ui == pytest.approx((UI - small - large) / UI, rel=0.005)


def test_bad_input_raises():
    t, v = nrz(BITS)
    span = window(20, 146)
    with pytest.raises(ValueError):
        measure_eye([], [], UI, BITS, *span)
    broken = v.copy()
    broken[len(v) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure_eye(t, broken, UI, BITS, *span)
    with pytest.raises(ValueError):
        measure_eye(t, v[:-1], UI, BITS, *span)
    with pytest.raises(ValueError):
        measure_eye(t[::-1], v, UI, BITS, *span)
    with pytest.raises(ValueError, match="crossing"):
        measure_eye(t, np.abs(v) + 0.01, UI, BITS, *span)
    with pytest.raises(ValueError, match="end of the waveform"):
        measure_eye(t, v, UI, BITS, t[0], t[0] + 20 * UI)
    with pytest.raises(ValueError, match="transmitted bits"):
        measure_eye(t, v, UI, BITS[:50], *span)
    with pytest.raises(ValueError):
        measure_eye(t, v, UI, BITS, span[1], span[0])
