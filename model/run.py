import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from model import figures as F
from model import pda
from model import pi as pi_model
from model.params import ParamsError, load
from model.trace import worst

JTOL_TOP_UIPP = 1.0


def say(text):
    print(text, file=sys.stderr)


def number(value, digits=4):
    if value is None:
        return "none"
    return f"{value:.{digits}g}" if isinstance(value, float) else str(value)


class Figures:
    def __init__(self):
        self.values = {}

    def __setitem__(self, name, value):
        self.values[name] = value
        print(f"{name} = {number(value)}", flush=True)


def tolerance(params, centre, cases_alongside):
    """The jitter tolerance ladder, then its top passing step at 1e6 bits with the long cases alongside."""
    up = [round(F.JTOL_START_UIPP + step * F.JTOL_STEP_UIPP, 3)
          for step in range(int(round((JTOL_TOP_UIPP - F.JTOL_START_UIPP) / F.JTOL_STEP_UIPP)) + 1)]
    ladder = F.ladder_cases(params, centre, up)
    F.run_cases(ladder + cases_alongside[0])
    passed, levels = F.ladder_result(ladder, up, +1)
    bits = sum(case.check.checked for case in ladder)
    if passed is None:
        down = [round(F.JTOL_START_UIPP - step * F.JTOL_STEP_UIPP, 3) for step in range(1, 6)]
        ladder = F.ladder_cases(params, centre, down)
        F.run_cases(ladder)
        passed, more = F.ladder_result(ladder, down, -1)
        levels += more
        bits += sum(case.check.checked for case in ladder)
    confirmed, confirmed_bits = None, 0
    long_cases = cases_alongside[1]
    while passed is not None and passed > 0:
        cases = F.tolerance_cases(params, passed, F.JTOL_BITS, 200, centre)
        F.run_cases(cases + long_cases)
        long_cases = []
        bits += sum(case.check.checked for case in cases)
        levels.append({"uipp": passed, "bits": F.JTOL_BITS, "passed": all(case.check.passed for case in cases),
                       "errors": [case.check.errors for case in cases],
                       "checked": [case.check.checked for case in cases]})
        if all(case.check.passed for case in cases):
            confirmed, confirmed_bits = passed, min(case.check.checked for case in cases)
            break
        passed = round(passed - F.JTOL_STEP_UIPP, 3)
    if long_cases:
        F.run_cases(long_cases)
    return confirmed, confirmed_bits, levels, bits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run",
                                     description="Link model: peak-distortion budget and word-level loop simulation")
    parser.add_argument("params", help="params.json from the block runs")
    parser.add_argument("--out", required=True, help="folder for figures.json and the plots")
    parser.add_argument("--plots", action="store_true")
    parser.add_argument("--ideal-pi-dither", action="store_true",
                        help="also give the lock dither with PI codes exactly 1/64 UI apart")
    arguments = parser.parse_args(argv)
    started = time.process_time()

    try:
        params = load(arguments.params)
    except ParamsError as error:
        say(f"model: {error}")
        return 2
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    figures = Figures()
    say(f"model: {params.corner}, {params.source}")

    # PEAK DISTORTION AND THE LANE'S PATTERN
    distortion = pda.of_params(params)
    eye, _, _ = pda.lane_pattern_eye(params, distortion.centre)
    table = pi_model.from_params(params)
    spacing = table.spacing_error()
    figures["pda_eye_height_mv"] = distortion.height * 1e3
    figures["pda_eye_width_ui"] = float(distortion.width_ui)
    figures["model_eye_width_ui"] = eye.width_ui
    figures["model_eye_height_mv"] = eye.height * 1e3
    figures["model_eye_bits"] = int(eye.centres.size)
    figures["pi_inl_ui"] = table.worst_inl()
    figures["pi_spacing_error_ui"] = spacing
    say(f"eye centre {distortion.centre * 1e12:.1f} ps after a bit's leading edge at the transmitter")

    # LOCK, ESTIMATE, BURSTS AND THE LADDER
    lock = F.lock_cases(params)
    uneven = F.lock_cases(params, pi_table=F.uneven_table(params), offsets=F.UNEVEN_OFFSETS, tag="uneven")
    bursts = F.burst_cases(params)
    estimate = F.estimate_cases(params)
    dither = F.dither_cases(params)
    ideal_dither = []
    if arguments.ideal_pi_dither:
        ideal_dither = F.dither_cases(params, pi_table=pi_model.ideal(params.ui), tag="dither with an ideal PI,")
    say(f"peak distortion and the lane pattern's eye: {time.process_time() - started:.1f} CPU s")
    jtol, jtol_bits, levels, jtol_total_bits = tolerance(params, distortion.centre,
                                                         (lock + uneven + bursts, estimate + dither + ideal_dither))
    say(f"closed-loop runs: {time.process_time() - started:.1f} CPU s")

    locked = F.lock_summary(lock, distortion.centre)
    figures["first_good_word_ui"] = locked["first_good_word_ui"]
    figures["first_good_word_bits"] = locked["bits"]
    figures["first_good_word_runs"] = len(lock)
    say("first good word (UI) by offset: " + ", ".join(
        f"{ppm:+d}: {number(worst(run['first_good_word_ui'] for run in locked['runs'] if run['ppm'] == ppm))}"
        for ppm in F.LOCK_OFFSETS))

    figures["jtol_100mhz_uipp"] = jtol
    figures["jtol_bits"] = jtol_bits
    figures["jtol_offsets"] = len(F.JTOL_OFFSETS)
    say(f"jtol: {jtol_bits} bits checked at each of {list(F.JTOL_OFFSETS)} ppm at the reported amplitude, "
        f"{jtol_total_bits} bits checked over the whole ladder")
    for level in levels:
        say(f"jtol {level['uipp']:.2f} UIpp: {'pass' if level['passed'] else 'fail'}, errors {level['errors']}, "
            f"bits checked {level['checked']}")

    dithered = F.dither_result(dither, distortion.centre)
    figures["lock_dither_ui"] = dithered["lock_dither_ui"]
    figures["lock_dither_pp_ui"] = dithered["lock_dither_pp_ui"]
    figures["lock_offset_ui"] = dithered["lock_offset_ui"]
    figures["lock_dither_bits"] = dithered["bits"]
    for run in dithered["runs"]:
        say(f"{run['label']}: peak {run['peak_ui']:.4f} UI about a mean of {run['mean_ui']:+.4f} UI, "
            f"peak to peak {run['peak_to_peak_ui']:.4f} UI")

    if ideal_dither:
        ideal = F.dither_result(ideal_dither, distortion.centre)
        figures["lock_dither_ideal_pi_ui"] = ideal["lock_dither_ui"]
        figures["lock_dither_pp_ideal_pi_ui"] = ideal["lock_dither_pp_ui"]
        figures["lock_offset_ideal_pi_ui"] = ideal["lock_offset_ui"]
        for run in ideal["runs"]:
            say(f"{run['label']}: peak {run['peak_ui']:.4f} UI about a mean of {run['mean_ui']:+.4f} UI, "
                f"peak to peak {run['peak_to_peak_ui']:.4f} UI")

    estimated = F.estimate_result(estimate)
    figures["estimate_error_pct"] = estimated["estimate_error_pct"]
    figures["estimates_absent"] = estimated["estimates_absent"]
    figures["integral_error_ppm"] = estimated["integral_error_ppm"]
    figures["estimate_bits"] = estimated["bits"]
    for run in estimated["runs"]:
        error = "absent" if run["estimate_error_pct"] is None else f"{run['estimate_error_pct']:.1f}%"
        say(f"{run['label']}: estimate {number(run['estimate_ppm'])} ppm ({error}), "
            f"integral {run['integral_ppm']:.1f} ppm after {run['words']} words (over the last "
            f"{F.DITHER_WORDS} words {run['integral_mean_error_ppm']:+.1f} ppm off on average, "
            f"{run['integral_worst_error_ppm']:.1f} ppm at worst)")

    unevenly = F.lock_summary(uneven, distortion.centre)
    figures["first_good_word_uneven_ui"] = unevenly["first_good_word_ui"]
    figures["estimate_error_uneven_pct"] = unevenly["estimate_error_pct"]
    figures["uneven_bits"] = unevenly["bits"]

    burst = F.burst_result(bursts, distortion.centre, spacing)
    figures["burst_placement_ui"] = burst["burst_placement_ui"]
    figures["burst_placement_allowed_ui"] = burst["burst_placement_allowed_ui"]
    figures["burst_placement_margin_ui"] = burst["burst_placement_margin_ui"]
    figures["burst_tail_placement_ui"] = burst["burst_tail_placement_ui"]
    figures["burst_bits"] = burst["bits"]
    for run in burst["runs"]:
        say(f"{run['label']}: worst {number(run['worst_ui'])} UI, bursts "
            f"{[number(value, 3) for value in run['per_burst_ui']]}, the word that ends a burst "
            f"{number(run['tail_ui'], 3)} UI, acquisitions {run['acquisitions']}, "
            f"{'tracked' if run['left_acquisition'] else 'never left acquisition'}")

    # BUDGETS
    voltage = pda.voltage_budget(distortion, params.sampler.noise)
    timing = pda.timing_budget(distortion, dithered["lock_dither_ui"], dithered["lock_offset_ui"], spacing, F.RJ_UI)
    figures["main_cursor_mv"] = voltage["main_cursor"]
    figures["isi_mv"] = voltage["isi"]
    figures["crosstalk_mv"] = voltage["crosstalk"]
    figures["noise_1e12_mv"] = voltage["noise_1e12"]
    figures["offset_after_trim_mv"] = voltage["offset_after_trim"]
    figures["half_eye_mv"] = voltage["half_eye"]
    figures["voltage_margin_mv"] = voltage["margin"]
    figures["data_dependent_jitter_ui"] = timing["data_dependent_jitter"]
    figures["crosstalk_jitter_ui"] = timing["crosstalk_jitter"]
    for case, row in timing["rows"].items():
        figures[f"timing_margin_{case}_ui"] = row["left"]
    say("offset after trim is the budget's 15 mV allocation until the sampler bench measures it; "
        "kickback (1 mV) and skew (0.03 UI) are the budget's allocations")

    # ASSUMPTIONS
    figures["rj_ui_rms"] = F.RJ_UI
    figures["assumed_noise_mv_rms"] = params.sampler.noise * 1e3

    if arguments.plots:
        from model.plots import draw_margin, draw_training
        training = next(case for case in lock if case.ppm == 5000)
        draw_training(training, distortion.centre, out / "training.png")
        draw_margin(distortion, params, F.RJ_UI, out / "margin.png")
    figures["model_cpu_s"] = time.process_time() - started

    record = {"corner": params.corner, "source": params.source, "params": str(arguments.params),
              "figures": figures.values,
              "budgets": {"voltage_mv": voltage, "timing_ui": timing, "planned_voltage_mv": pda.PLANNED_VOLTAGE_MV,
                          "planned_timing_ui": pda.PLANNED_TIMING_UI, "planned_eye_ui": pda.PLANNED_EYE_UI},
              "runs": {"lock": locked["runs"], "uneven": unevenly["runs"], "estimate": estimated["runs"],
                       "dither": dithered["runs"], "dither_ideal_pi": ideal["runs"] if ideal_dither else None,
                       "bursts": burst["runs"], "jtol": levels},
              "assumed": {"random_jitter_ui_rms": F.RJ_UI, "sampler_noise_v_rms": params.sampler.noise,
                          "rates": "estimates from a model with Gaussian random jitter and sampler noise"}}
    (out / "figures.json").write_text(json.dumps(record, indent=1, default=_plain) + "\n")
    return 0


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")


if __name__ == "__main__":
    sys.exit(main())
