import numpy as np


def ramp_time(edge_20_80):
    return edge_20_80 / 0.6


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty flat sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(int)


def nrz_points(bits, start, ui, low, high, edge_20_80):
    """PWL corners of an NRZ wave with linear edges centred on the bit boundaries.

    Bit k spans start + k*ui .. start + (k+1)*ui and the wave holds the first
    level before start.
    """
    bits = _check_bits(bits)
    ramp = ramp_time(edge_20_80)
    if not ui > 0 or not edge_20_80 > 0:
        raise ValueError(f"UI and edge time must be positive, got {ui} and {edge_20_80}")
    if ramp >= ui:
        raise ValueError(f"0-100% ramp of {ramp:.4g} s does not fit in a UI of {ui:.4g} s")
    level = np.where(bits == 1, high, low)

    points = [(start, level[0])]
    for k in range(1, bits.size):
        if bits[k] != bits[k - 1]:
            boundary = start + k * ui
            points.append((boundary - ramp / 2, level[k - 1]))
            points.append((boundary + ramp / 2, level[k]))
    points.append((start + bits.size * ui, level[-1]))
    return [(float(time), float(value)) for time, value in points]


def differential_points(bits, start, ui, swing_pp, common_mode, edge_20_80):
    """Positive and negative legs around a common mode, swing_pp differential peak to peak."""
    half = swing_pp / 4
    positive = nrz_points(bits, start, ui, common_mode - half, common_mode + half, edge_20_80)
    negative = nrz_points(bits, start, ui, common_mode + half, common_mode - half, edge_20_80)
    return positive, negative


def pwl_source(name, node_pos, node_neg, points, per_line=4):
    """An ngspice PWL voltage source, continued on '+' lines."""
    if not name or name[0].lower() != "v":
        raise ValueError(f"a voltage source name starts with V, got {name!r}")
    if len(points) < 2:
        raise ValueError("a PWL source needs at least two points")
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must increase")

    pairs = [f"{time:.12g} {value:.6g}" for time, value in points]
    lines = [f"{name} {node_pos} {node_neg} PWL("]
    for first in range(0, len(pairs), per_line):
        lines.append("+ " + "  ".join(pairs[first:first + per_line]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def differential_sources(name, node_pos, node_neg, reference, bits, start, ui,
                         swing_pp, common_mode, edge_20_80):
    positive, negative = differential_points(bits, start, ui, swing_pp, common_mode, edge_20_80)
    return (pwl_source(f"{name}p", node_pos, reference, positive)
            + pwl_source(f"{name}n", node_neg, reference, negative))
