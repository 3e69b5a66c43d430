from dataclasses import dataclass

import numpy as np

# A supply that carries only leakage and displacement current can end the window holding
# other charge than it started with, so its mean is a tiny term of either sign. A negative
# mean up to this fraction of the delivered total is accepted and reported; a larger one
# means the current has the wrong sign.
ABSORB_FLOOR = 1e-4


@dataclass
class Energy:
    pj_per_bit: float
    bits: float  # (t_b - t_a) / UI
    power_mw: dict  # mean power delivered by each supply
    floor_mw: float  # largest mean a supply may absorb
    absorbing: list  # supplies with a negative mean within the floor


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


def energy_per_bit(t, supplies, t_a, t_b, ui, floor=ABSORB_FLOOR):
    """Energy per bit over t_a..t_b from supplies {name: (voltage, delivered current)}.

    A supply that absorbs more than floor times the delivered total means its current
    has the wrong sign, so it raises rather than being subtracted from the total.
    """
    if not supplies:
        raise ValueError("no supply given")
    if not ui > 0:
        raise ValueError(f"UI must be positive, got {ui}")
    if not 0 <= floor < 1:
        raise ValueError(f"absorption floor must be a fraction of the total, got {floor}")

    power = {name: mean_power(t, voltage, current, t_a, t_b) for name, (voltage, current) in supplies.items()}

    # SIGN CHECK
    delivered = sum(value for value in power.values() if value > 0)
    limit = floor * delivered
    absorbing = []
    for name, value in power.items():
        if value >= 0:
            continue
        if -value > limit:
            raise ValueError(f"supply {name} absorbs {-value * 1e3:.4g} mW on average, more than "
                             f"{limit * 1e3:.4g} mW ({floor:g} of the {delivered * 1e3:.4g} mW delivered): "
                             "its current must be the current it delivers (-i(V) in ngspice)")
        absorbing.append(name)

    bits = (t_b - t_a) / ui
    total = sum(power.values()) * (t_b - t_a)
    return Energy(pj_per_bit=total / bits * 1e12,
                  bits=bits,
                  power_mw={name: value * 1e3 for name, value in power.items()},
                  floor_mw=limit * 1e3,
                  absorbing=absorbing)
