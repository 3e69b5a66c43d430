import numpy as np
from scipy.signal import fftconvolve


def response_time(pulse, dt):
    return np.arange(len(pulse)) * dt


def step_response(pulse, dt, ui, grid_dt):
    """s(t) = sum over m >= 0 of p(t - m UI) on a grid of grid_dt over the pulse's span.

    A one-UI pulse of one symbol is a step up at its start less a step at its end, so the
    step of one symbol is the pulse repeated every UI.
    """
    pulse = np.asarray(pulse, dtype=float)
    span = (len(pulse) - 1) * dt
    times = np.arange(int(np.floor(span / grid_dt)) + 1) * grid_dt
    repeats = int(np.ceil(span / ui)) + 1
    shifted = times[:, None] - np.arange(repeats)[None, :] * ui
    return np.interp(shifted, response_time(pulse, dt), pulse, left=0.0, right=0.0).sum(axis=1)


def windowed(step, window):
    """Step response seen through a sampling window centred on each instant."""
    if window.size == 1:
        return step.copy()
    reach = window.size // 2
    padded = np.concatenate((np.zeros(reach), step, np.full(reach, step[-1])))
    return np.convolve(padded, window[::-1], mode="valid")


def edge_taps(step):
    """h[k] = s[k] - s[k - 1]: a level sequence x on the grid gives the wave x * h."""
    return np.diff(step, prepend=0.0)


def levels_on_grid(positions, levels, before, start, count):
    """Transmitted level on grid points start .. start + count - 1, edges split between grid points.

    positions are the edge instants in grid units, increasing, and levels[n] holds from edge n
    on (before holds ahead of edge 0). An edge a fraction f past grid point j gives j the part
    1 - f of its step, so that the filtered wave is the step response moved by f, to first order.
    """
    positions = np.asarray(positions, dtype=float)
    chain = np.concatenate(([before], np.asarray(levels, dtype=float)))

    # LEVEL HELD AT EACH GRID POINT
    # Grid point j lies after edge n when j > position n, that is from floor(position) + 1 on.
    cell = np.floor(positions).astype(np.int64)
    boundaries = np.clip(cell + 1 - start, 0, count)
    runs = np.diff(np.concatenate(([0], boundaries, [count])))
    x = np.repeat(chain, runs)

    # SPLIT EDGES
    inside = (cell >= start) & (cell < start + count)
    steps = np.diff(chain)
    np.add.at(x, cell[inside] - start, steps[inside] * (1 - (positions[inside] - cell[inside])))
    return x


def pattern_wave(sources, dt, ui, stop):
    """Differential wave at the sampler inputs of several transmitters, 0 .. stop on a grid of dt.

    Each source is (pulse on the grid of dt, bits, start in s). A transmitter holds its first bit
    before its start and its last bit after its end, as the lane's bench sources do.
    """
    count = int(np.floor(stop / dt)) + 1
    wave = np.zeros(count)
    for pulse, bits, start in sources:
        taps = edge_taps(step_response(pulse, dt, ui, dt))
        levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
        positions = (start + np.arange(1, levels.size) * ui) / dt
        history = taps.size - 1
        x = levels_on_grid(positions, levels[1:], levels[0], -history, count + history)
        wave += fftconvolve(x, taps, mode="valid")
    return np.arange(count) * dt, wave
