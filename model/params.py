import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PULSE_KEYS = ("dt_s", "amplitude_v", "victim_v", "fext_v", "next_v")
SAMPLER_KEYS = ("offset_v", "sampling_delay_s", "aperture_s", "clk_to_q_s", "noise_v_rms")
PI_KEYS = ("codes", "phase_s")
SHORTEST_PULSE = 3e-9
QUADRANT_CODES = 32


class ParamsError(ValueError):
    pass


@dataclass
class Pulses:
    dt: float
    amplitude: float
    victim: np.ndarray
    fext: np.ndarray
    next: np.ndarray


@dataclass
class SamplerFigures:
    offset: float
    sampling_delay: float
    aperture: float
    clk_to_q: float
    noise: float
    trim_step: float | None


@dataclass
class PiFigures:
    codes: np.ndarray
    phase: np.ndarray
    complement: np.ndarray | None


@dataclass
class Params:
    corner: str
    source: str
    ui: float
    pulse: Pulses
    sampler: SamplerFigures
    pi: PiFigures
    path: str = ""


def _section(record, name, where):
    if name not in record:
        raise ParamsError(f"{where}: missing key {name!r}")
    value = record[name]
    if not isinstance(value, dict):
        raise ParamsError(f"{where}: {name!r} must be an object")
    return value


def _number(record, name, where, positive=False, non_negative=False):
    if name not in record:
        raise ParamsError(f"{where}: missing key {name!r}")
    value = record[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where}: {name!r} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError(f"{where}: {name!r} is {value}")
    if positive and not value > 0:
        raise ParamsError(f"{where}: {name!r} must be positive, got {value}")
    if non_negative and value < 0:
        raise ParamsError(f"{where}: {name!r} must not be negative, got {value}")
    return value


def _array(record, name, where):
    if name not in record:
        raise ParamsError(f"{where}: missing key {name!r}")
    value = record[name]
    if not isinstance(value, list) or not value:
        raise ParamsError(f"{where}: {name!r} must be a non-empty array")
    if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
        raise ParamsError(f"{where}: {name!r} holds a value that is not a number")
    array = np.array(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"{where}: {name!r} holds NaN or infinite values")
    return array


def _text(record, name, where):
    if name not in record:
        raise ParamsError(f"{where}: missing key {name!r}")
    value = record[name]
    if not isinstance(value, str) or not value.strip():
        raise ParamsError(f"{where}: {name!r} must be a non-empty string")
    return value


def from_record(record, where="params"):
    if not isinstance(record, dict):
        raise ParamsError(f"{where}: top level must be an object")
    corner = _text(record, "corner", where)
    source = _text(record, "source", where)
    ui = _number(record, "ui_s", where, positive=True)

    # PULSES
    section = _section(record, "pulse", where)
    place = f"{where}: pulse"
    dt = _number(section, "dt_s", place, positive=True)
    amplitude = _number(section, "amplitude_v", place, positive=True)
    victim, fext, near = (_array(section, name, place) for name in ("victim_v", "fext_v", "next_v"))
    if not victim.size == fext.size == near.size:
        raise ParamsError(f"{place}: victim_v, fext_v and next_v differ in length "
                          f"({victim.size}, {fext.size}, {near.size})")
    if (victim.size - 1) * dt < SHORTEST_PULSE * (1 - 1e-9):
        raise ParamsError(f"{place}: responses span {(victim.size - 1) * dt * 1e9:.3g} ns, "
                          f"shorter than {SHORTEST_PULSE * 1e9:.0f} ns")
    if dt > ui / 8:
        raise ParamsError(f"{place}: dt_s of {dt:.3g} s is too coarse for a UI of {ui:.3g} s")
    if victim.max() <= 0:
        raise ParamsError(f"{place}: victim_v never rises above zero")
    pulse = Pulses(dt, amplitude, victim, fext, near)

    # SAMPLER
    section = _section(record, "sampler", where)
    place = f"{where}: sampler"
    trim_step = None
    if "trim_step_v" in section:
        trim_step = _number(section, "trim_step_v", place)
    sampler = SamplerFigures(
        offset=_number(section, "offset_v", place),
        sampling_delay=_number(section, "sampling_delay_s", place),
        aperture=_number(section, "aperture_s", place, non_negative=True),
        clk_to_q=_number(section, "clk_to_q_s", place, non_negative=True),
        noise=_number(section, "noise_v_rms", place, non_negative=True),
        trim_step=trim_step,
    )

    # PI TABLE
    section = _section(record, "pi", where)
    place = f"{where}: pi"
    codes = _array(section, "codes", place)
    phase = _array(section, "phase_s", place)
    if not np.array_equal(codes, np.arange(QUADRANT_CODES + 1)):
        raise ParamsError(f"{place}: codes must be 0..{QUADRANT_CODES}")
    if phase.size != codes.size:
        raise ParamsError(f"{place}: phase_s has {phase.size} values for {codes.size} codes")
    if abs(phase[0]) > 1e-15:
        raise ParamsError(f"{place}: phase_s[0] must be 0, got {phase[0]:.3g} s")
    complement = None
    if "complement_s" in section:
        complement = _array(section, "complement_s", place)
        if complement.size != codes.size:
            raise ParamsError(f"{place}: complement_s has {complement.size} values for {codes.size} codes")
    pi = PiFigures(codes.astype(int), phase, complement)

    return Params(corner, source, ui, pulse, sampler, pi)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such file")
    try:
        # NaN is not JSON, but Python's reader takes it, so it is caught below as a value.
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: not JSON ({error})") from None
    params = from_record(record, str(path))
    params.path = str(path)
    return params
