from dataclasses import dataclass

import numpy as np


@dataclass
class Energy:
    pj_per_bit: float
    bits: float  # (t_b - t_a) / UI
    power_mw: dict  # mean power delivered by each supply


def delivered_current(branch_current):
    """Current a supply delivers, from ngspice's i(Vsource).

    ngspice reports the branch current flowing into the positive terminal, which is
    negative while the source delivers power.
    """
    return -np.asarray(branch_current, dtype=float)


def _window(t, values, t_a, t_b):
    inner = (t > t_a) & (t < t_b)
    times = np.concatenate(([t_a], t[inner], [t_b]))
    return times, np.interp(times, t, values)


def mean_power(t, voltage, current, t_a, t_b):
    """Mean of V x I over t_a..t_b, trapezoidal on the simulator's own time points."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time vector is empty")
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
    current = np.asarray(current, dtype=float)
    if current.shape != t.shape:
        raise ValueError(f"current has shape {current.shape}, time has {t.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("supply data hold NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must increase")
    if not t[0] <= t_a < t_b <= t[-1]:
        raise ValueError(f"window {t_a:.6g}..{t_b:.6g} s is not inside the data {t[0]:.6g}..{t[-1]:.6g} s")

    times, power = _window(t, voltage * current, t_a, t_b)
    return np.trapezoid(power, times) / (t_b - t_a)


def energy_per_bit(t, supplies, t_a, t_b, ui):
    """Energy per bit over t_a..t_b from supplies {name: (voltage, delivered current)}.

    A supply that absorbs power on average means its current has the wrong sign, so
    it raises rather than being subtracted from the total.
    """
    if not supplies:
        raise ValueError("no supply given")
    if not ui > 0:
        raise ValueError(f"UI must be positive, got {ui}")

    power = {}
    for name, (voltage, current) in supplies.items():
        power[name] = mean_power(t, voltage, current, t_a, t_b)
        if power[name] < 0:
            raise ValueError(f"supply {name} absorbs {-power[name] * 1e3:.4g} mW on average: "
                             "its current must be the current it delivers (-i(V) in ngspice)")

    bits = (t_b - t_a) / ui
    total = sum(power.values()) * (t_b - t_a)
    return Energy(pj_per_bit=total / bits * 1e12,
                  bits=bits,
                  power_mw={name: value * 1e3 for name, value in power.items()})
