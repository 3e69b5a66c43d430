import argparse
import gc
import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import figures as F
from model import pda
from model import pi as pi_model
from model.params import load
from model.run import Figures, number, say
from model.trace import worst

TOP_KEYS = ("ui_s", "corner", "sigma_one_fin_v", "codes", "draws")
DRAW_KEYS = ("name", "seed", "edges_s")
NOMINAL = "nominal"
NAME = re.compile(r"^[a-z0-9_]+$")
PHASES = 2 * pi_model.PI_COUNT

LOCK_OFFSETS = (0, 5000, -5000)
SJ_UIPP = 0.3
RJ_SEED = 300                # seeds of the three error cases with random jitter alone
SJ_SEED = 310

# A chip that never locks is printed at this first good word, so that it fails any limit on it.
NEVER_LOCKED_UI = 1_000_000_000


class DrawsError(ValueError):
    pass


@dataclass
class Draw:
    name: str
    seed: int | None
    edges: np.ndarray             # s, one row of ph0..ph7 a code window


@dataclass
class Draws:
    ui: float
    corner: str
    sigma_one_fin: float
    codes: list
    draws: list


# READER
def _keys(record, keys, where):
    if not isinstance(record, dict):
        raise DrawsError(f"{where}: must be an object")
    missing = [key for key in keys if key not in record]
    if missing:
        raise DrawsError(f"{where}: missing key {missing[0]!r}")
    extra = sorted(set(record) - set(keys))
    if extra:
        raise DrawsError(f"{where}: unknown key {extra[0]!r}")


def _finite(value, what, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DrawsError(f"{where}: {what} must be a finite number, got {value!r}")
    return float(value)


def _integer(value, what, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DrawsError(f"{where}: {what} must be a whole number, got {value!r}")
    return value


def from_record(record, where="draws"):
    _keys(record, TOP_KEYS, where)
    ui = _finite(record["ui_s"], "'ui_s'", where)
    if ui <= 0:
        raise DrawsError(f"{where}: 'ui_s' must be positive, got {ui}")
    corner = record["corner"]
    if not isinstance(corner, str) or not corner.strip():
        raise DrawsError(f"{where}: 'corner' must be a non-empty string")
    sigma = _finite(record["sigma_one_fin_v"], "'sigma_one_fin_v'", where)
    if sigma < 0:
        raise DrawsError(f"{where}: 'sigma_one_fin_v' must not be negative, got {sigma}")

    # CODE WINDOWS
    codes = record["codes"]
    if not isinstance(codes, list):
        raise DrawsError(f"{where}: 'codes' must be an array")
    codes = [_integer(code, "a code", where) for code in codes]
    try:
        pi_model.window_codes(np.array(codes, dtype=np.int64))
    except ValueError as error:
        raise DrawsError(f"{where}: {error}") from None

    # CHIPS
    entries = record["draws"]
    if not isinstance(entries, list) or not entries:
        raise DrawsError(f"{where}: 'draws' must be a non-empty array")
    draws, names, seeds = [], set(), set()
    for index, entry in enumerate(entries):
        place = f"{where}: draws[{index}]"
        _keys(entry, DRAW_KEYS, place)
        name, seed, rows = entry["name"], entry["seed"], entry["edges_s"]
        if not isinstance(name, str) or not NAME.match(name):
            raise DrawsError(f"{place}: 'name' must be lower-case letters, digits and '_', got {name!r}")
        if name in names:
            raise DrawsError(f"{place}: name {name!r} appears twice")
        names.add(name)
        place = f"{where}: {name}"
        if seed is None:
            if name != NOMINAL:
                raise DrawsError(f"{place}: only the {NOMINAL!r} chip goes without a seed")
        else:
            _integer(seed, "'seed'", place)
            if name == NOMINAL:
                raise DrawsError(f"{place}: the {NOMINAL!r} chip has no mismatch, so its seed must be null")
            if seed in seeds:
                raise DrawsError(f"{place}: seed {seed} appears twice")
            seeds.add(seed)
        if not isinstance(rows, list) or len(rows) != len(codes):
            raise DrawsError(f"{place}: 'edges_s' must hold one row a code window, {len(codes)} rows")
        edges = []
        for window, row in enumerate(rows):
            if not isinstance(row, list) or len(row) != PHASES:
                raise DrawsError(f"{place}: edges_s[{window}] must hold {PHASES} edges (ph0 to ph7)")
            edges.append([_finite(value, f"edges_s[{window}]", place) for value in row])
        edges = np.array(edges)
        if np.any(edges < 0) or np.any(edges > 2 * ui):
            raise DrawsError(f"{place}: edges must lie within one 4 GHz period, 0 to {2 * ui:.4g} s")
        draws.append(Draw(name, seed, edges))
    return Draws(ui, corner, sigma, codes, draws)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DrawsError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DrawsError(f"{path}: not JSON ({error})") from None
    return from_record(record, str(path))


def check_against(chips, params):
    """The draws must come from the corner and UI of the params that give the quadrant table."""
    if chips.corner != params.corner:
        raise DrawsError(f"draws are at corner {chips.corner}, the params at corner {params.corner}")
    if abs(chips.ui - params.ui) > 1e-6 * params.ui:
        raise DrawsError(f"draws have a UI of {chips.ui:.6g} s, the params {params.ui:.6g} s")


# CASES OF ONE CHIP
def error_cases(params, table, name, amplitude, seed, centre, bits):
    cases = F.tolerance_cases(params, amplitude, bits, seed, centre, pi_table=table)
    for case in cases:
        case.label = f"{name} {case.label}"
    return cases


def error_runs(cases, kind, bits):
    runs = []
    for case in cases:
        check = case.check
        # A run stops at its first error, so a short run is complete only when it found one.
        runs.append({"label": case.label, "kind": kind, "ppm": case.ppm, "seed": case.seed,
                     "uipp": case.extra["uipp"], "errors": check.errors, "checked_bits": check.checked,
                     "complete": check.errors > 0 or check.checked >= bits})
    return runs


def chip_result(params, table, draw, centre, bits, seeds):
    lock = F.lock_cases(params, pi_table=table, offsets=LOCK_OFFSETS, seeds=seeds, tag=f"{draw.name} lock")
    random_only = error_cases(params, table, draw.name, 0.0, RJ_SEED, centre, bits)
    F.run_cases(lock + random_only)
    locked = F.lock_summary(lock, centre)
    runs = error_runs(random_only, "rj", bits)

    # The sinusoidal cases are made only once the first batch is let go, to halve the memory
    # of a chip. A case and its check refer to each other, so the cycle collector is run at
    # once to avoid holding the runs of every chip.
    del lock, random_only
    gc.collect()
    sinusoidal = error_cases(params, table, draw.name, SJ_UIPP, SJ_SEED, centre, bits)
    F.run_cases(sinusoidal)
    runs += error_runs(sinusoidal, "sj", bits)
    del sinusoidal
    gc.collect()
    return {"name": draw.name, "seed": draw.seed, "spacing_error_ui": table.spacing_error(),
            "out_offset_s": table.out_offset.tolist(), "outb_offset_s": table.outb_offset.tolist(),
            "first_good_word_ui": locked["first_good_word_ui"],
            "errors_rj": sum(run["errors"] for run in runs if run["kind"] == "rj"),
            "errors_sj": sum(run["errors"] for run in runs if run["kind"] == "sj"),
            "bits_per_case": min(run["checked_bits"] for run in runs),
            "lock_runs": [{key: run[key] for key in ("label", "ppm", "seed", "first_good_word_ui", "bad_words")}
                          for run in locked["runs"]],
            "error_runs": runs}


def printed_lock(value):
    return NEVER_LOCKED_UI if value is None else value


def overall(results):
    """Figures over every chip. The nominal chip counts in the worst case like the drawn ones."""
    every_run = [run for result in results for run in result["error_runs"]]
    return {"model_first_good_word_ui": printed_lock(worst(result["first_good_word_ui"] for result in results)),
            "model_errors": sum(run["errors"] for run in every_run),
            "model_bits_per_case": min(run["checked_bits"] for run in every_run),
            "model_draws": sum(1 for result in results if result["seed"] is not None)}


def bits_count(text):
    value = float(text)
    if not math.isfinite(value) or value < 1 or value != int(value):
        raise argparse.ArgumentTypeError(f"a whole number of bits is needed, got {text}")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.draws",
                                     description="Lock and error cases of the link model on each chip of draws.json")
    parser.add_argument("params", help="params.json from the block runs at the corner of the draws")
    parser.add_argument("draws", help="draws.json: edges of ph0..ph7 of each chip in four code windows")
    parser.add_argument("--out", required=True, help="folder for draws_model.json")
    parser.add_argument("--bits", type=bits_count, default=F.JTOL_BITS,
                        help=f"bits checked in each error case (default {F.JTOL_BITS})")
    parser.add_argument("--lock-seeds", type=int, nargs="+", default=list(F.LOCK_SEEDS))
    arguments = parser.parse_args(argv)
    started = time.process_time()

    try:
        params = load(arguments.params)
        chips = read(arguments.draws)
        check_against(chips, params)
        quadrant = pi_model.from_params(params)
        tables = [pi_model.drawn(quadrant, chips.codes, draw.edges, name=draw.name) for draw in chips.draws]
    except ValueError as error:
        say(f"model.draws: {error}")
        return 2
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    centre = pda.of_params(params).centre
    say(f"model.draws: {len(chips.draws)} chips at {params.corner}, codes {chips.codes}, "
        f"{arguments.bits} bits an error case, lock seeds {arguments.lock_seeds}; "
        f"a chip that never locks is printed at {NEVER_LOCKED_UI} UI")

    # EACH CHIP
    figures = Figures()
    results = []
    for draw, table in zip(chips.draws, tables):
        result = chip_result(params, table, draw, centre, arguments.bits, arguments.lock_seeds)
        results.append(result)
        name = draw.name
        figures[f"model_{name}_first_good_word_ui"] = printed_lock(result["first_good_word_ui"])
        figures[f"model_{name}_errors_rj"] = result["errors_rj"]
        figures[f"model_{name}_errors_sj"] = result["errors_sj"]
        figures[f"model_{name}_bits_per_case"] = result["bits_per_case"]     # fewest in one of its six cases
        say(f"{name}: spacing error {result['spacing_error_ui']:.4f} UI on the model's table, "
            f"{time.process_time() - started:.1f} CPU s so far")
        for run in result["lock_runs"]:
            say(f"  {run['label']}: first good word {number(run['first_good_word_ui'])} UI")
        for run in result["error_runs"]:
            say(f"  {run['label']}: {run['errors']} errors in {run['checked_bits']} bits"
                + ("" if run["complete"] else ", stopped short with no error"))

    # OVER EVERY CHIP
    for name, value in overall(results).items():
        figures[name] = value
    figures["model_cpu_s"] = time.process_time() - started

    record = {"params": str(arguments.params), "draws": str(arguments.draws), "corner": params.corner,
              "ui_s": params.ui, "sigma_one_fin_v": chips.sigma_one_fin, "codes": chips.codes,
              "bits": arguments.bits, "lock_offsets_ppm": list(LOCK_OFFSETS), "lock_seeds": arguments.lock_seeds,
              "sj_uipp": SJ_UIPP, "rj_ui_rms": F.RJ_UI, "never_locked_ui": NEVER_LOCKED_UI,
              "figures": figures.values, "chips": results}
    (out / "draws_model.json").write_text(json.dumps(record, indent=1, default=_plain) + "\n")

    short = [run["label"] for result in results for run in result["error_runs"] if not run["complete"]]
    if short:
        say(f"model.draws: {len(short)} error cases stopped short of {arguments.bits} bits with no error, "
            f"first {short[0]}")
        return 1
    return 0


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")


if __name__ == "__main__":
    sys.exit(main())
