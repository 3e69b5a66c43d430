import argparse
import sys
from pathlib import Path

import numpy as np

from measure.eye import PHASE_STEP, fold
from measure.lane_post import read_transmitted
from measure.lane_sources import LANES
from measure.model_eye import eye_error_pct, read_figures
from measure.prbs import period, prbs
from model.params import ParamsError, load
from model.pulses import pattern_wave

RUN_IN_BITS = 16 * 127         # PRBS7 periods ahead of the lane's bits, for wake and lock
ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "ami" / "prelock_rx.so"
AMI_FILE = ROOT / "ami" / "prelock_rx.ami"


def extended(order, seed, count, run_in):
    """count bits of a PRBS from its seed, with the run-in bits that come before them in its period."""
    sequence = prbs(order, period(order), seed)
    return sequence[(np.arange(-run_in, count) % period(order))]


def ami_wave(params, bits, t0, run_in, stop):
    """The lane's victim and neighbours through the block runs' pulses, run-in bits early.

    The wave's time is the lane's plus run_in UI. The victim must be the lane's PRBS7 from its
    seed, because the run-in bits continue its period backwards.
    """
    ui = params.ui
    bits = np.asarray(bits, dtype=np.uint8)
    responses = {"v": params.pulse.victim, "a": params.pulse.fext, "b": params.pulse.next}
    sources = []
    for name, order, seed, start, _ in LANES:
        if name == "v" and not np.array_equal(bits, prbs(order, bits.size, seed)):
            raise ValueError("the lane's victim bits are not PRBS7 from its seed, so no run-in can be put ahead")
        sources.append((responses[name], extended(order, seed, bits.size, run_in), start))
    if abs(t0 - LANES[0][3]) > 1e-15:
        raise ValueError(f"the lane's victim starts at {t0} s, not at {LANES[0][3]} s")
    return pattern_wave(sources, params.pulse.dt, ui, stop + run_in * ui)


def run_ami(wave, dt, ui, settings=None, library=LIBRARY, ami_file=AMI_FILE):
    """Sampling instants of the AMI model's selected samples over a wave that starts at 0.

    The model is loaded and driven through pyibis-ami in one GetWave call. The clock times it
    returns are half a UI ahead of the sampling instants.
    """
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    for path in (library, ami_file):
        if not Path(path).is_file():
            raise FileNotFoundError(f"AMI model file not found: {path}")
    configurator = AMIParamConfigurator(Path(ami_file).read_text())
    if configurator.ami_parsing_errors:
        raise ValueError(f"{ami_file}: {configurator.ami_parsing_errors}")
    values = dict(configurator.input_ami_params)
    values.update(settings or {})
    initializer = AMIModelInitializer(values)
    initializer.sample_interval = dt
    initializer.bit_time = ui
    initializer.channel_response = [0.0, 1 / dt] + [0.0] * 126
    model = AMIModel(str(library))
    model.initialize(initializer)
    if not model.msg.startswith(b"prelock_rx:"):
        raise ValueError(f"AMI_Init failed: {model.msg}")
    bits = int(np.ceil(len(wave) * dt / ui))
    out, clocks, parameters = model.getWave(np.asarray(wave, dtype=float), bits_per_call=bits)
    if not np.array_equal(out, wave):
        raise ValueError("the AMI model changed the wave, which it passes unchanged")
    # The list ends at the first -1, and what follows it in pyibis-ami's buffer is stale.
    stop = np.flatnonzero(clocks == -1.0)
    clocks = clocks[:stop[0]] if stop.size else clocks
    if clocks.size == 0 or np.any(np.diff(clocks) <= 0):
        raise ValueError("the AMI model gave no clock times, or clock times that do not increase")
    return clocks + ui / 2, parameters[-1]


def paired(instants, centres, ui):
    """For each eye centre, the sampling instant within half a UI of it."""
    index = np.clip(np.searchsorted(instants, centres), 1, instants.size - 1)
    nearer = np.where(np.abs(instants[index - 1] - centres) <= np.abs(instants[index] - centres), index - 1, index)
    picked = instants[nearer]
    far = np.abs(picked - centres) >= ui / 2
    if np.any(far):
        raise ValueError(f"{np.count_nonzero(far)} eye centres have no sampling instant within half a UI")
    return picked


def clock_eye(t, v, ui, instants, labels, step=PHASE_STEP):
    """Inner opening of a wave folded on its own sampling instants, one labelled bit each.

    The width is the inner opening at 0 V around the phase of the largest opening, and the
    height that largest opening, as the transistor eye takes them about its data phase.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    labels = np.asarray(labels)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("the wave must be flat, of equal lengths and in increasing time")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(instants))):
        raise ValueError("wave or instants hold NaN or infinite values")
    if instants.ndim != 1 or instants.shape != labels.shape or instants.size == 0:
        raise ValueError("one label is needed for every sampling instant")
    if not np.all((labels == 0) | (labels == 1)) or labels.min() == labels.max():
        raise ValueError("labels must be 0 or 1 and not all equal")
    if instants[0] - ui < t[0] or instants[-1] + ui > t[-1]:
        raise ValueError("sampling instants reach within one UI of the end of the wave")

    offsets, _, _, _, opening, best, left_edge, right_edge = fold(t, v, instants, labels, ui, step)
    return float((right_edge - left_edge) / ui), float(opening[best]), float(offsets[best])


def lane_ami_eye(params, bits, t0, figures, run_in=RUN_IN_BITS, settings=None, library=LIBRARY, ami_file=AMI_FILE):
    """The AMI model's eye over the bits of the transistor eye, at the model's own sampling instants."""
    ui = params.ui
    centres = np.asarray(figures["eye_centres_s"], dtype=float)
    lag = int(figures["eye_lag"])
    if centres.size != int(figures["eye_bits"]) or lag < 0 or lag + centres.size > len(bits):
        raise ValueError("the transistor eye's centres, lag and bit count do not agree")
    t, wave = ami_wave(params, bits, t0, run_in, float(figures["window_s"][1]) + 4 * ui)
    instants, parameters = run_ami(wave, params.pulse.dt, ui, settings, library, ami_file)
    picked = paired(instants, centres + run_in * ui, ui)
    labels = np.asarray(bits[lag:lag + centres.size])
    width, height, best = clock_eye(t, wave, ui, picked, labels)
    decisions = (np.interp(picked, t, wave) > 0).astype(np.uint8)
    errors = int(np.count_nonzero(decisions != labels))
    offset = (picked - run_in * ui - centres) / ui
    return {"width_ui": width, "height": height, "best_offset_ui": best / ui, "bits": int(picked.size),
            "errors": errors, "offset_mean_ui": float(offset.mean()), "offset_pp_ui": float(np.ptp(offset)),
            "parameters": parameters}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ami_eye",
                                     description="The AMI model's eye over the lane's compared bits, against the "
                                                 "transistor eye")
    parser.add_argument("params", help="params.json of the lane's own block runs")
    parser.add_argument("figures", help="figures.json of lane_post")
    parser.add_argument("tx", help="tx.json of the lane")
    parser.add_argument("--library", default=str(LIBRARY), help="the AMI model's shared library")
    parser.add_argument("--ami", default=str(AMI_FILE), help="its .ami parameter file")
    arguments = parser.parse_args(argv)
    try:
        params = load(arguments.params)
        figures = read_figures(arguments.figures)
        if "eye_centres_s" not in figures:
            raise ValueError(f"{arguments.figures}: missing ['eye_centres_s']")
        ui, bits, t0 = read_transmitted(arguments.tx)
        if abs(ui - params.ui) > 1e-6 * ui:
            raise ValueError(f"the lane's UI {ui} is not the model's {params.ui}")
        eye = lane_ami_eye(params, bits, t0, figures, library=arguments.library, ami_file=arguments.ami)
        error = eye_error_pct(eye["width_ui"], float(figures["eye_width_ui"]))
    except (ParamsError, ValueError, OSError, KeyError) as error:
        print(f"ami_eye: {error}", file=sys.stderr)
        return 1
    print(f"AMI eye over {eye['bits']} bits from the lane's bit {figures['eye_lag']}, sampling instants "
          f"{eye['offset_mean_ui']:+.4f} UI from the transistor eye centres on average and {eye['offset_pp_ui']:.4f} "
          f"UI peak to peak, {eye['errors']} bit errors, {eye['parameters']}", file=sys.stderr)
    print(f"ami_eye_width_ui = {eye['width_ui']:.4f}")
    print(f"ami_eye_height_mv = {eye['height'] * 1e3:.2f}")
    print(f"ami_eye_bits = {eye['bits']}")
    print(f"ami_eye_errors = {eye['errors']}")
    print(f"ami_clock_spread_ui = {eye['offset_pp_ui']:.4f}")
    print(f"ami_eye_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
