import argparse
import json
import sys
from pathlib import Path

import numpy as np

from measure.eye import measure_eye
from measure.lane_post import read_transmitted
from measure.lane_sources import LANES, ph0_at_code_zero
from measure.phases import from_centre
from measure.prbs import prbs
from model.params import ParamsError, load
from model.pi import from_params as pi_table
from model.pulses import pattern_wave


def eye_error_pct(model_width, lane_width):
    """|model - lane| / lane of the eye width, in %."""
    if not np.isfinite(model_width) or model_width < 0:
        raise ValueError(f"model eye width {model_width} is not a width")
    if not np.isfinite(lane_width) or lane_width <= 0:
        raise ValueError(f"the transistor eye is {lane_width} UI wide, so no error can be taken against it")
    return abs(model_width - lane_width) / lane_width * 100


def model_wave(params, bits, t0, stop):
    """Pulses of the block runs superposed over the lane's victim bits and both neighbours, 0 .. stop.

    The victim's bits and start are the lane's own; each neighbour takes its pattern, seed and
    start from the lane's sources, with as many bits as the victim.
    """
    pulse = params.pulse
    responses = {"v": pulse.victim, "a": pulse.fext, "b": pulse.next}
    sources = []
    for name, order, seed, start, _ in LANES:
        if name == "v":
            sources.append((responses[name], np.asarray(bits), t0))
        else:
            sources.append((responses[name], prbs(order, len(bits), seed), start))
    return pattern_wave(sources, pulse.dt, params.ui, stop)


def model_eye(params, bits, t0, window, lag, count):
    """The model's eye over the bits that the transistor eye was read over.

    The window is the transistor eye's, and the model's eye must find the same first bit (lag)
    and the same number of bits in it, or the two eyes are not over the same bits.
    """
    ui = params.ui
    t, wave = model_wave(params, bits, t0, window[1] + 2 * ui)
    eye = measure_eye(t, wave, ui, bits, *window)
    if eye.lag != lag or eye.centres.size != count:
        raise ValueError(f"the model's eye holds bits {eye.lag} .. {eye.lag + eye.centres.size - 1} where the "
                         f"transistor eye holds {lag} .. {lag + count - 1}")
    return eye


def model_ph0(params, phase0, code):
    """ph0's rising edge at PI code c in the lane's time modulo 2 UI, from the model's PI table."""
    if not 0 <= code < 128:
        raise ValueError(f"PI code {code} is outside 0..127")
    table = pi_table(params)
    return ph0_at_code_zero(phase0) + code / 64 * params.ui + float(table.error(code))


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"lane figures not found: {path}")
    record = json.loads(path.read_text())
    needed = {"eye_width_ui", "eye_lag", "eye_bits", "window_s"}
    if not isinstance(record, dict) or needed - set(record):
        raise ValueError(f"{path}: missing {sorted(needed - set(record if isinstance(record, dict) else {}))}")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model_eye",
                                     description="The model's eye over the lane's compared bits, against the "
                                                 "transistor eye")
    parser.add_argument("params", help="params.json of the lane's own block runs")
    parser.add_argument("figures", help="figures.json of lane_post")
    parser.add_argument("tx", help="tx.json of the lane")
    parser.add_argument("--pi", required=True, help="pi.json of the same PI run, for its delay at code 0")
    parser.add_argument("--code", type=int, required=True, help="PI 0 code of the lane")
    arguments = parser.parse_args(argv)
    try:
        params = load(arguments.params)
        figures = read_figures(arguments.figures)
        ui, bits, t0 = read_transmitted(arguments.tx)
        if abs(ui - params.ui) > 1e-6 * ui:
            raise ValueError(f"the lane's UI {ui} is not the model's {params.ui}")
        pi = json.loads(Path(arguments.pi).read_text())
        if not isinstance(pi, dict) or "phase0_s" not in pi:
            raise ValueError(f"{arguments.pi}: no phase0_s")
        eye = model_eye(params, bits, t0, figures["window_s"], int(figures["eye_lag"]), int(figures["eye_bits"]))
        error = eye_error_pct(eye.width_ui, float(figures["eye_width_ui"]))
        ph0 = from_centre(model_ph0(params, float(pi["phase0_s"]), arguments.code), eye.centres, ui)
    except (ParamsError, ValueError, OSError, KeyError) as error:
        print(f"model_eye: {error}", file=sys.stderr)
        return 1
    print(f"model eye over bits {eye.lag} .. {eye.lag + eye.centres.size - 1}, sign agreement {eye.agreement:.3f}, "
          f"first centre {eye.centres[0] * 1e9:.4f} ns", file=sys.stderr)
    print(f"model_eye_width_ui = {eye.width_ui:.4f}")
    print(f"model_eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"model_eye_bits = {eye.centres.size}")
    print(f"model_eye_error_pct = {error:.3f}")
    print(f"model_ph0_from_eye_centre_ui = {ph0:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
