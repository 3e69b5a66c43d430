import math
import numbers
import re

import numpy as np

PARAMETER = re.compile(r"\{(\w+)\}")
HOLD = 1e-9  # s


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


def _check_points(points):
    if len(points) < 2:
        raise ValueError("a PWL source needs at least two points")
    times = [time for time, _ in points]
    if not all(isinstance(time, numbers.Real) and math.isfinite(time) for time in times):
        raise ValueError(f"PWL times must be finite numbers, got {times[:4]}...")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must increase")
    for _, value in points:
        if isinstance(value, str):
            if not PARAMETER.fullmatch(value):
                raise ValueError(f"a PWL level is a number or a {{parameter}}, got {value!r}")
        elif not (isinstance(value, numbers.Real) and math.isfinite(value)):
            raise ValueError(f"a PWL level is a number or a {{parameter}}, got {value!r}")


def _level(value):
    return value if isinstance(value, str) else f"{value:.6g}"


def pwl_source(name, node_pos, node_neg, points, per_line=4):
    """An ngspice PWL voltage source, continued on '+' lines."""
    if not name or name[0].lower() != "v":
        raise ValueError(f"a voltage source name starts with V, got {name!r}")
    _check_points(points)

    pairs = [f"{time:.12g} {_level(value)}" for time, value in points]
    lines = [f"{name} {node_pos} {node_neg} PWL("]
    for first in range(0, len(pairs), per_line):
        lines.append("+ " + "  ".join(pairs[first:first + per_line]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def held(points):
    """Corners with a flat HOLD added at either end that does not already end flat."""
    points = list(points)
    if points[1][1] != points[0][1]:
        points.insert(0, (points[0][0] - HOLD, points[0][1]))
    if points[-2][1] != points[-1][1]:
        points.append((points[-1][0] + HOLD, points[-1][1]))
    return points


def behavioural_source(name, node_pos, node_neg, points, per_line=4):
    """The same wave as pwl_source, as a B source on pwl(time, ...).

    ngspice sets a time breakpoint at every corner of a PWL or PULSE source and restarts
    the step small after it. A B source sets none, so the step runs over its corners.
    """
    if not name or name[0].lower() != "b":
        raise ValueError(f"a behavioural source name starts with B, got {name!r}")
    _check_points(points)

    # pwl() in a B source extrapolates its end segments where a PWL source holds its end levels
    pairs = [f"{time:.12g}, {_level(value)}" for time, value in held(points)]
    lines = [f"{name} {node_pos} {node_neg} V = pwl(time,"]
    for first in range(0, len(pairs), per_line):
        last = first + per_line >= len(pairs)
        lines.append("+ " + ",  ".join(pairs[first:first + per_line]) + (")" if last else ","))
    return "\n".join(lines) + "\n"


def pulse_points(low, high, delay, rise, fall, width, period, stop):
    """Corners of an ngspice PULSE(low high delay rise fall width period), up to and past stop."""
    if not (delay >= 0 and rise > 0 and fall > 0 and width > 0 and stop > 0):
        raise ValueError("PULSE delay must not be negative, and its ramps, width and stop must be positive")
    if not rise + width + fall < period:
        raise ValueError(f"PULSE ramps and width fill more than the period of {period:.4g} s")
    points = []
    start = delay
    while not points or points[-1][0] <= stop:
        points += [(start, low), (start + rise, high), (start + rise + width, high),
                   (start + rise + width + fall, low)]
        start += period
    return points


SOURCE_WRITERS = {"pwl": pwl_source, "behavioural": behavioural_source}


def differential_sources(name, node_pos, node_neg, reference, bits, start, ui,
                         swing_pp, common_mode, edge_20_80, form="pwl"):
    if form not in SOURCE_WRITERS:
        raise ValueError(f"source form {form!r} is neither pwl nor behavioural")
    positive, negative = differential_points(bits, start, ui, swing_pp, common_mode, edge_20_80)
    writer = SOURCE_WRITERS[form]
    return (writer(f"{name}p", node_pos, reference, positive)
            + writer(f"{name}n", node_neg, reference, negative))


# READING SOURCES BACK

def _number(token, parameters):
    match = PARAMETER.fullmatch(token)
    if match:
        if match.group(1) not in parameters:
            raise ValueError(f"unknown parameter {token}")
        return float(parameters[match.group(1)])
    try:
        value = float(token)
    except ValueError:
        raise ValueError(f"not a number: {token!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {token!r}")
    return value


def _pairs(tokens, parameters, name):
    if len(tokens) < 4 or len(tokens) % 2:
        raise ValueError(f"{name}: {len(tokens)} PWL numbers do not make two or more time and level pairs")
    values = [_number(token, parameters) for token in tokens]
    points = list(zip(values[0::2], values[1::2]))
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError(f"{name}: PWL times do not increase")
    return points


def statements(text):
    """Deck lines with '+' continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError("a continuation line opens the deck")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def read_sources(text, parameters, stop):
    """Name to (node_pos, node_neg, corners) of every PWL, PULSE and pwl(time, ...) source of a deck.

    A PULSE is expanded up to stop. Any other voltage or behavioural source must be a DC level.
    """
    sources = {}
    for statement in statements(text):
        kind = statement[0].upper()
        if kind not in "VB":
            continue
        fields = statement.split(None, 3)
        if len(fields) < 4:
            raise ValueError(f"unreadable source: {statement[:60]!r}")
        name, node_pos, node_neg, body = fields
        if kind == "B":
            match = re.fullmatch(r"V\s*=\s*pwl\s*\(\s*time\s*,(.*)\)", body, flags=re.IGNORECASE)
            if not match:
                raise ValueError(f"{name}: not a pwl(time, ...) source: {body[:60]!r}")
            points = _pairs([token.strip() for token in match.group(1).split(",")], parameters, name)
        elif re.match(r"PWL\s*\(", body, flags=re.IGNORECASE):
            match = re.fullmatch(r"PWL\s*\((.*)\)", body, flags=re.IGNORECASE)
            if not match:
                raise ValueError(f"{name}: unclosed PWL: {body[:60]!r}")
            points = _pairs(match.group(1).split(), parameters, name)
        elif re.match(r"PULSE\s*\(", body, flags=re.IGNORECASE):
            match = re.fullmatch(r"PULSE\s*\((.*)\)", body, flags=re.IGNORECASE)
            tokens = match.group(1).split() if match else []
            if len(tokens) != 7:
                raise ValueError(f"{name}: expected PULSE(v1 v2 td tr tf pw per): {body[:60]!r}")
            values = [_number(token, parameters) for token in tokens]
            points = pulse_points(*values, stop)
        else:
            _number(body.split()[-1] if body.upper().startswith("DC ") else body, parameters)
            continue
        if name in sources:
            raise ValueError(f"{name} is written twice")
        sources[name] = (node_pos, node_neg, points)
    return sources


def evaluate(points, time):
    """Value of PWL corners at the given times, holding the end levels."""
    times, levels = zip(*points)
    return np.interp(time, times, levels)
