import argparse
import json
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import blocks
from measure.blocks import (INPUT_CHANGE, INPUT_RAMP, MeasurementError, clock_source, clock_source_rise,
                            cycle_pins, decisions, finish, pwl_points)
from measure.lane_sources import COMMON_MODE, trim_bits
from measure.netlist_count import count as count_finfets
from measure.netlist_count import parse as parse_subcircuits
from measure.patterns import pwl_source
from measure.raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "sampler_draws.sp"

# MISMATCH
SIGMA_ONE_FIN = 0.020            # V of threshold for one fin
FIRST_SEED = 7001                # draw d is drawn from random.Random(FIRST_SEED + d)
GROUP = 8                        # samplers that one offset_cal trims
SAMPLER_PORTS = ("inp", "inn", "clk", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
                 "outp", "outn", "vdd", "vss")

# TRIM AND CALIBRATION
NO_TRIM = 64
LAST_CODE = 127
CAL_CYCLES = 3
CAL_SKIP = 1                     # the first decision after power-up follows the start-up state
SAMPLES_PER_COUNT = 256

# INPUT SWEEPS
# Each sweep starts from a preset decision and walks toward the trip; only its first change counts,
# so both trials that bracket the trip follow the same decision. A round gives every open sweep
# SEARCH_TRIALS levels, inside its bracket or, while the trip lies beyond every level tried, further out.
PRESET = 0.25                    # V differential, far beyond any trip
SWEEP_LIMIT = 0.2
SEARCH_TRIALS = 3
MAX_ROUNDS = 10
SWEEP_KINDS = {
    "residual": {"trials": (-4e-3, 0.0, 4e-3), "resolution": 0.25e-3},
    "fine": {"trials": (-4e-3, 0.0, 4e-3), "resolution": 0.0625e-3},
    "raw": {"trials": (-24e-3, 0.0, 24e-3), "resolution": 0.5e-3},
    "code0": {"trials": (-160e-3, -112e-3, -64e-3), "resolution": 3e-3},
    "code127": {"trials": (64e-3, 112e-3, 160e-3), "resolution": 3e-3},
}
SWEEP_ORDER = (("raw", "up"), ("code0", "up"), ("code127", "up"), ("residual", "up"), ("residual", "down"))
CHECK_ORDER = (("fine", "up"), ("fine", "down"))

# DECK
MAIN_STEP = 2e-12
CLOCK_FEED = 100                 # ohm, as the bench's quadrature clocks
INPUT_FEED = 25                  # ohm a leg, the 50 ohm source against the 50 ohm termination
LOAD_DEVICE = "asej=2.1e-16 adej=2.1e-16 psej=79n pdej=79n"


# DRAWS

def sampler_subcircuit(netlist_text):
    """Port list and body of the sampler, with every FinFET and its fin count."""
    header, body = blocks.subcircuit_lines(netlist_text, "sampler")
    ports = [word.lower() for word in header.split()[2:]]
    if tuple(ports) != SAMPLER_PORTS:
        raise MeasurementError(f"the sampler's ports are {' '.join(ports)}, not {' '.join(SAMPLER_PORTS)}")
    devices = []
    for line in body:
        if line.split()[0][0].lower() != "n":
            continue
        if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
            raise MeasurementError(f"the sampler already sets delvtrand: {line}")
        match = re.search(r"\bnfin\s*=\s*\{?\s*(\d+)\s*\}?(?=\s|$)", line, re.IGNORECASE)
        if not match or int(match.group(1)) < 1:
            raise MeasurementError(f"no fin count on {line.split()[0]}")
        devices.append({"name": line.split()[0], "nfin": int(match.group(1))})
    if not devices:
        raise MeasurementError("the sampler has no FinFETs")
    return {"ports": ports, "body": body, "devices": devices}


def seed_of(draw):
    return FIRST_SEED + draw


def draw_offsets(devices, seed):
    """delvtrand of each device, in netlist order, from one seeded generator."""
    generator = random.Random(seed)
    return [generator.gauss(0.0, SIGMA_ONE_FIN / math.sqrt(device["nfin"])) for device in devices]


def draw_name(draw):
    return f"sampler_d{draw}"


def draw_subcircuit(sampler, draw, offsets):
    values = dict(zip((device["name"] for device in sampler["devices"]), offsets))
    lines = [f".subckt {draw_name(draw)} {' '.join(sampler['ports'])}"]
    for line in sampler["body"]:
        name = line.split()[0]
        lines.append(f"{line} delvtrand={values[name]:.6e}" if name in values else line)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_draws(netlist_text, draws, folder):
    sampler = sampler_subcircuit(netlist_text)
    record = {"sigma_one_fin_v": SIGMA_ONE_FIN, "draws": []}
    texts = []
    for draw in draws:
        offsets = draw_offsets(sampler["devices"], seed_of(draw))
        texts.append(draw_subcircuit(sampler, draw, offsets))
        record["draws"].append({"draw": draw, "seed": seed_of(draw), "delvtrand_v": {
            device["name"]: {"nfin": device["nfin"], "value": value}
            for device, value in zip(sampler["devices"], offsets)}})
    folder = Path(folder)
    (folder / "draws.sp").write_text("".join(texts))
    (folder / "draws.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


# CIRCUIT AND SOURCES

def circuit(draws):
    """Clock feed, phase buffer, sampler and demux input load of each draw."""
    lines = []
    for index, draw in enumerate(draws):
        trims = " ".join(f"t{index}_{bit}" for bit in range(6, -1, -1))
        lines += [
            f"* DRAW {draw}",
            f"Rclk{index} clk_source clk_in{index} {CLOCK_FEED}",
            f"xbuf{index} clk_in{index} clk{index} vdd 0 phase_buf",
            f"Rinp{index} inp_source{index} inp{index} {INPUT_FEED}",
            f"Rinn{index} inn_source{index} inn{index} {INPUT_FEED}",
            f"xs{index} inp{index} inn{index} clk{index} {trims} outp{index} outn{index} vdd 0 {draw_name(draw)}",
            f"Nload_p{index} load{index} outp{index} vdd vdd pmos_lvt nfin=1 {LOAD_DEVICE}",
            f"Nload_n{index} load{index} outp{index} 0 0 nmos_lvt nfin=1 {LOAD_DEVICE}",
            f"Cw_load{index} load{index} 0 {{0.15f*wire_scale*cap_scale}}",
            "",
        ]
    return "\n".join(lines)


def run_sources(schedules, vdd):
    """Clock, inputs and trim lines for one (input, code) pair a clock cycle of each sampler."""
    if not schedules or any(not schedule for schedule in schedules):
        raise MeasurementError("every sampler needs at least one cycle")
    cycles = max(len(schedule) for schedule in schedules)
    tstop = clock_source_rise(cycles) + 20e-12
    lines = [clock_source()]
    for index, schedule in enumerate(schedules):
        schedule = list(schedule) + [schedule[-1]] * (cycles - len(schedule))
        changes = [clock_source_rise(cycle - 1) + INPUT_CHANGE for cycle in range(1, cycles)]
        levels = [level for level, _ in schedule]
        points = finish(pwl_points([(time, INPUT_RAMP, level) for time, level in zip(changes, levels[1:])],
                                   levels[0]), tstop)
        for name, sign in (("inp", 1), ("inn", -1)):
            legs = [(time, COMMON_MODE + sign * value / 2) for time, value in points]
            lines.append(pwl_source(f"V{name}{index}", f"{name}_source{index}", "0", legs).rstrip())
        codes = [code for _, code in schedule]
        for position, bit in zip(range(6, -1, -1), range(7)):
            values = [vdd * trim_bits(code)[bit] for code in codes]
            trim = finish(pwl_points([(time, INPUT_RAMP, value) for time, value in zip(changes, values[1:])],
                                     values[0]), tstop)
            lines.append(pwl_source(f"Vtrim{index}_{position}", f"t{index}_{position}", "0", trim).rstrip())
    return "\n".join(lines) + "\n", cycles, tstop


def pair_names(netlist_text):
    parts = blocks.integration_devices(netlist_text)
    return parts["positive"]["name"].lower(), parts["negative"]["name"].lower()


def write_deck(path, header, netlist, draws_file, circuit_file, sources_file, count, tstop, step, raw,
               pair, integration):
    keep = []
    lets = []
    for index in range(count):
        keep += [f"v(clk{index})", f"v(outp{index})", f"v(outn{index})"]
        if integration:
            keep += [f"v(xs{index}.latp)", f"v(xs{index}.latn)", f"v(xs{index}.xp)", f"v(xs{index}.xn)"]
            lets.append(f"let ipair{index} = @n.xs{index}.{pair[0]}[ids] + @n.xs{index}.{pair[1]}[ids]")
    saves = keep + ([f"@n.xs{index}.{name}[ids]" for index in range(count) for name in pair] if integration else [])
    written = keep + ([f"ipair{index}" for index in range(count)] if integration else [])
    text = TEMPLATE.read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@DRAWS@", draws_file),
                       ("@CIRCUIT@", circuit_file), ("@SOURCES@", sources_file), ("@TSTOP@", f"{tstop:.6g}"),
                       ("@STEP@", f"{step:.3g}"), ("@RAW@", raw), ("@SAVE@", " ".join(saves)),
                       ("@LETS@", "\n".join(lets)), ("@WRITE@", " ".join(written))):
        text = text.replace(key, value)
    left = re.search(r"@[A-Z]+@", text)
    if left:
        raise MeasurementError(f"the deck template keeps {left.group(0)}")
    Path(path).write_text(text)


def deck_finfets(circuit_text, netlist_text, draws_text):
    """FinFETs of the deck: the bench's own devices and every instance through the cells."""
    subcircuits = parse_subcircuits([netlist_text, draws_text])
    total = 0
    for line in circuit_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() == "n":
            total += 1
        elif words[0][0].lower() == "x":
            total += count_finfets(subcircuits, words[-1])[0]
    return total


# SIMULATION

SPICE_FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b.*$|simulation\(s\) aborted|Timestep too small", re.MULTILINE)


def simulate(deck, raw, tstop):
    """Run one deck and return the user and system seconds of its ngspice and ngspice's analysis time,
    which is wall time. ngspice can abort with exit code 0, so the raw file and the end time are checked."""
    deck = Path(deck)
    raw = Path(raw)
    log = deck.with_suffix(".log")
    raw.unlink(missing_ok=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise MeasurementError(f"ngspice exited with {process.returncode}; see {log}")
    failure = SPICE_FAILURE.search(text)
    if failure:
        raise MeasurementError(f"ngspice: {failure.group(0).strip()}; see {log}")
    if not raw.is_file() or raw.stat().st_size == 0:
        raise MeasurementError(f"ngspice wrote no {raw.name}; see {log}")
    match = re.search(r"run_tend = ([-+0-9.eE]+)", text)
    if not match:
        raise MeasurementError(f"{log.name} has no end time; the run aborted")
    if float(match.group(1)) < tstop * 0.999:
        raise MeasurementError(f"{deck.name} stopped at {match.group(1)} s, short of {tstop:.4g} s")
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not match:
        raise MeasurementError(f"{log.name} has no analysis time")
    return cpu, float(match.group(1))


def sampler_decisions(raw, count, cycles, vdd):
    t = raw["time"]
    rows = []
    for index in range(count):
        pins = cycle_pins(t, raw[f"clk{index}"], cycles, vdd)
        rows.append((pins, decisions(t, raw[f"outp{index}"], raw[f"outn{index}"], pins, vdd)))
    return rows


class Group:
    """One deck of up to eight drawn samplers in a folder, with its run log."""

    def __init__(self, folder, header, netlist, vdd, draws, step=MAIN_STEP):
        self.folder = Path(folder)
        self.header = str(Path(header).resolve())
        self.netlist = str(Path(netlist).resolve())
        self.vdd = vdd
        self.draws = list(draws)
        self.step = step
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist_text = Path(netlist).read_text()
        self.pair = pair_names(netlist_text)
        draws_file = self.folder / "draws.sp"
        if not draws_file.is_file():
            raise MeasurementError(f"no {draws_file}")
        text = circuit(self.draws)
        (self.folder / "circuit.sp").write_text(text)
        self.finfets = deck_finfets(text, netlist_text, draws_file.read_text())

    def run(self, name, schedules, integration=False):
        if len(schedules) != len(self.draws):
            raise MeasurementError(f"{len(schedules)} schedules for {len(self.draws)} samplers")
        text, cycles, tstop = run_sources(schedules, self.vdd)
        (self.folder / f"{name}_sources.sp").write_text(text)
        write_deck(self.folder / f"{name}.sp", self.header, self.netlist, str(self.folder / "draws.sp"),
                   str(self.folder / "circuit.sp"), str(self.folder / f"{name}_sources.sp"), len(self.draws),
                   tstop, self.step, f"{name}.raw", self.pair, integration)
        cpu, wall = simulate(self.folder / f"{name}.sp", self.folder / f"{name}.raw", tstop)
        with open(self.folder / "runs.jsonl", "a") as stream:
            stream.write(json.dumps({"run": name, "finfets": self.finfets, "tstop_s": tstop, "cpu_s": cpu,
                                     "analysis_wall_s": wall, "step_s": self.step}) + "\n")
        raw = read_raw(self.folder / f"{name}.raw")
        return raw, sampler_decisions(raw, len(self.draws), cycles, self.vdd)


# CALIBRATION

def idle_schedule(code):
    return [(0.0, code)] * CAL_CYCLES


def settled(outcomes):
    """Decisions at electrical idle once the start-up decision is dropped."""
    outcomes = list(outcomes)
    if len(outcomes) != CAL_CYCLES or any(outcome not in (0, 1) for outcome in outcomes):
        raise MeasurementError(f"expected {CAL_CYCLES} decisions of 0 or 1, got {outcomes}")
    return outcomes[CAL_SKIP:]


def ones_of(pattern):
    """Ones in the 256 samples of a count when the pattern repeats."""
    if SAMPLES_PER_COUNT % len(pattern):
        raise MeasurementError(f"a pattern of {len(pattern)} decisions does not tile {SAMPLES_PER_COUNT} samples")
    return sum(pattern) * SAMPLES_PER_COUNT // len(pattern)


def samples_word(patterns, word):
    """offset_cal's 32 samples of one word: sampler j gives bits (j + 4) mod 8 + 8m, m = 0..3, in time order."""
    if len(patterns) != GROUP:
        raise MeasurementError(f"{len(patterns)} patterns for {GROUP} samplers")
    value = 0
    for sampler, pattern in enumerate(patterns):
        for m in range(4):
            if pattern[(4 * word + m) % len(pattern)]:
                value |= 1 << ((sampler + 4) % GROUP + 8 * m)
    return value


# INPUT SWEEPS

def new_sweep(kind, code, direction):
    if kind not in SWEEP_KINDS or direction not in ("up", "down"):
        raise MeasurementError(f"no sweep {kind}/{direction}")
    trials = SWEEP_KINDS[kind]["trials"]
    return {"kind": kind, "code": int(code), "direction": direction, "low": None, "high": None,
            "reach": float(trials[-1] - trials[0]) / (len(trials) - 1),
            "resolution": SWEEP_KINDS[kind]["resolution"]}


def finished(sweep):
    low, high = sweep["low"], sweep["high"]
    return low is not None and high is not None and high - low <= sweep["resolution"] * (1 + 1e-9)


def plan_levels(sweep):
    """Trial levels of the next round in sweep order, or none once the bracket is fine enough.

    low is the highest level seen to decide 0 and high the lowest seen to decide 1.
    """
    low, high = sweep["low"], sweep["high"]
    if low is None and high is None:
        levels = list(SWEEP_KINDS[sweep["kind"]]["trials"])
    elif low is not None and high is not None:
        if finished(sweep):
            return []
        levels = [low + (high - low) * (index + 1) / (SEARCH_TRIALS + 1) for index in range(SEARCH_TRIALS)]
    else:
        bound, sign = (low, 1) if high is None else (high, -1)
        if abs(bound) >= SWEEP_LIMIT * (1 - 1e-9):
            raise MeasurementError(f"sweep {sweep['kind']}/{sweep['direction']} at code {sweep['code']} finds "
                                   f"no trip within {SWEEP_LIMIT * 1e3:.0f} mV")
        levels = {min(max(bound + sign * sweep["reach"] * 2 ** index, -SWEEP_LIMIT), SWEEP_LIMIT)
                  for index in range(SEARCH_TRIALS)}
    levels = sorted(levels)
    return levels if sweep["direction"] == "up" else levels[::-1]


def update_sweep(sweep, levels, outcomes):
    """Narrow a sweep from the decisions on its levels, taken in sweep order after the preset."""
    if len(levels) != len(outcomes) or not levels:
        raise MeasurementError("a sweep needs one decision a level")
    if any(outcome not in (0, 1) for outcome in outcomes):
        raise MeasurementError("decisions must be 0 or 1")
    steps = np.diff(levels)
    rising = sweep["direction"] == "up"
    if steps.size and not (np.all(steps > 0) if rising else np.all(steps < 0)):
        raise MeasurementError(f"levels of a sweep {sweep['direction']} must move {sweep['direction']}")
    start = 0 if rising else 1
    change = next((index for index, outcome in enumerate(outcomes) if outcome != start), None)
    expanding = (sweep["low"] is None) != (sweep["high"] is None)
    if change is None:
        if rising:
            sweep["low"] = float(levels[-1])
        else:
            sweep["high"] = float(levels[-1])
    elif rising:
        sweep["high"] = float(levels[change])
        if change:
            sweep["low"] = float(levels[change - 1])
    else:
        sweep["low"] = float(levels[change])
        if change:
            sweep["high"] = float(levels[change - 1])
    if expanding and (sweep["low"] is None or sweep["high"] is None):
        sweep["reach"] *= 2 ** (SEARCH_TRIALS - 1)
    if sweep["low"] is not None and sweep["high"] is not None and sweep["low"] >= sweep["high"]:
        raise MeasurementError(f"sweep {sweep['kind']}/{sweep['direction']} decided 1 at "
                               f"{sweep['high'] * 1e3:.4g} mV and 0 above it")
    return sweep


def trip(sweep):
    """Input at which outp goes high, from a finished sweep."""
    low, high = sweep["low"], sweep["high"]
    if not finished(sweep):
        raise MeasurementError(f"sweep {sweep['kind']}/{sweep['direction']} at code {sweep['code']} is not finished")
    return (low + high) / 2


def round_schedule(sweeps, idle_code):
    """Cycles of one sampler for a round: a preset and the levels of each open sweep in turn."""
    schedule = []
    plan = []
    for key, sweep in sweeps.items():
        levels = plan_levels(sweep)
        if not levels:
            continue
        preset = -PRESET if sweep["direction"] == "up" else PRESET
        plan.append({"key": key, "first": len(schedule) + 1, "levels": levels})
        schedule.append((preset, sweep["code"]))
        schedule += [(level, sweep["code"]) for level in levels]
    if not schedule:
        schedule = [(-PRESET, idle_code)]
    return schedule, plan


def record_round(sweeps, plan, outcomes):
    for item in plan:
        sweep = sweeps[item["key"]]
        preset = outcomes[item["first"] - 1]
        if preset != (0 if sweep["direction"] == "up" else 1):
            raise MeasurementError(f"the preset before sweep {item['key']} decided {preset}")
        chosen = outcomes[item["first"]:item["first"] + len(item["levels"])]
        update_sweep(sweep, item["levels"], chosen)


# WORST AND FIGURES

def worst_absolute(values):
    """The value of largest magnitude, with its sign, and its index."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite values to pick the worst from")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return values[index], index


def sampler_result(sweeps):
    """Trips of one sampler. The residual is the larger of the trips after a low and after a high decision,
    and the other trips follow a low decision."""
    up, down = trip(sweeps["residual/up"]), trip(sweeps["residual/down"])
    raw = trip(sweeps["raw/up"])
    low, high = trip(sweeps["code0/up"]), trip(sweeps["code127/up"])
    return {"residual_v": worst_absolute([up, down])[0], "residual_up_v": up, "residual_down_v": down,
            "hysteresis_v": down - up, "raw_v": raw, "code0_v": low, "code127_v": high,
            "range_low_v": low - raw, "range_high_v": high - raw, "step_v": (high - low) / LAST_CODE}


def corner_figures(results, calibration):
    """Figures of a corner from the per-draw results and the calibration records, in draw order."""
    if not results or len(results) != len(calibration):
        raise MeasurementError(f"{len(results)} results for {len(calibration)} calibrated draws")
    residual, worst = worst_absolute([result["residual_v"] for result in results])
    raw, _ = worst_absolute([result["raw_v"] for result in results])
    return {
        "residual_offset_mv": abs(residual) * 1e3,
        "residual_worst_draw": results[worst]["draw"],
        "draws": len(results),
        "raw_offset_mv": abs(raw) * 1e3,
        "hysteresis_mv": max(abs(result["hysteresis_v"]) for result in results) * 1e3,
        "trim_step_mv": float(np.mean([result["step_v"] for result in results])) * 1e3,
        "trim_step_min_mv": min(result["step_v"] for result in results) * 1e3,
        "trim_step_max_mv": max(result["step_v"] for result in results) * 1e3,
        "trim_range_code0_mv": max(result["range_low_v"] for result in results) * 1e3,
        "trim_range_code127_mv": min(result["range_high_v"] for result in results) * 1e3,
        "cal_fail": sum(1 for record in calibration if record["fail"]),
    }


# COMMANDS

def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON ({error})") from None


def _draws(arguments):
    draws = list(range(arguments.first, arguments.first + arguments.count))
    write_draws(Path(arguments.netlist).read_text(), draws, arguments.folder)


def group_of(folder, arguments, step=MAIN_STEP):
    record = load(Path(folder) / "draws.json")
    return Group(folder, arguments.header, arguments.netlist, arguments.vdd,
                 [item["draw"] for item in record["draws"]], step)


def calibrated_codes(folder):
    record = load(Path(folder) / "cal.json")
    if len(record.get("samplers", [])) == 0:
        raise MeasurementError(f"{folder}/cal.json holds no samplers")
    return [sampler["code"] for sampler in record["samplers"]]


def _round(arguments):
    """One sweep round of a group; prints how many sweeps are still open."""
    folder = Path(arguments.folder)
    state_path = folder / "sweeps.json"
    if arguments.round == 1:
        draws = [item["draw"] for item in load(folder / "draws.json")["draws"]]
        calibration = load(Path(arguments.calibrated or folder) / "cal.json")
        found = {sampler["draw"]: sampler["code"] for sampler in calibration["samplers"]}
        missing = [draw for draw in draws if draw not in found]
        if missing:
            raise MeasurementError(f"no calibrated code for draws {missing}")
        codes = [found[draw] for draw in draws]
        order = CHECK_ORDER if arguments.check else SWEEP_ORDER
        sweeps = []
        for code in codes:
            row = {}
            for kind, direction in order:
                at = {"raw": NO_TRIM, "code0": 0, "code127": LAST_CODE}.get(kind, code)
                row[f"{kind}/{direction}"] = new_sweep(kind, at, direction)
            sweeps.append(row)
        state = {"rounds": 0, "codes": codes, "sweeps": sweeps}
    else:
        state = load(state_path)
        if state["rounds"] != arguments.round - 1:
            raise MeasurementError(f"round {arguments.round} follows {state['rounds']} finished rounds")
    if arguments.round > MAX_ROUNDS:
        raise MeasurementError(f"the sweeps are still open after {MAX_ROUNDS} rounds")
    group = group_of(folder, arguments, arguments.step)
    schedules, plans = [], []
    for sweeps, code in zip(state["sweeps"], state["codes"]):
        schedule, plan = round_schedule(sweeps, code)
        schedules.append(schedule)
        plans.append(plan)
    integration = not arguments.check and any(item["key"].startswith("residual") for plan in plans for item in plan)
    raw, rows = group.run(f"sweep_r{arguments.round}", schedules, integration)
    for index, (sweeps, plan, (pins, outcomes)) in enumerate(zip(state["sweeps"], plans, rows)):
        record_round(sweeps, plan, outcomes)
        cycles = [item["first"] + offset for item in plan if item["key"].startswith("residual")
                  for offset in range(len(item["levels"]))] if integration else []
        if cycles:
            state.setdefault("integration", {})[str(index)] = blocks.integration_phase(
                raw["time"], raw[f"xs{index}.latp"], raw[f"xs{index}.latn"], raw[f"xs{index}.xp"],
                raw[f"xs{index}.xn"], raw[f"ipair{index}"], np.asarray(pins)[cycles], arguments.vdd)
    state["rounds"] = arguments.round
    state_path.write_text(json.dumps(state, indent=1) + "\n")
    open_sweeps = sum(1 for sweeps in state["sweeps"] for sweep in sweeps.values() if plan_levels(sweep))
    print(f"open_sweeps = {open_sweeps}")


def integration_mean(state):
    rows = list(state.get("integration", {}).values())
    if not rows:
        raise MeasurementError("the sweeps gave no integration window")
    return {key: float(np.mean([row[key] for row in rows])) for key in ("window_s", "current_a", "drain_v")}


def _noise_deck(arguments):
    state = load(Path(arguments.folder) / "sweeps.json")
    text = blocks.noise_deck(Path(arguments.netlist).read_text(), arguments.header, integration_mean(state),
                             COMMON_MODE)
    Path(arguments.output).write_text(text)


def group_results(folder):
    folder = Path(folder)
    state = load(folder / "sweeps.json")
    calibration = load(folder / "cal.json")
    draws = [item["draw"] for item in load(folder / "draws.json")["draws"]]
    if len(state["sweeps"]) != len(draws) or len(calibration["samplers"]) != len(draws):
        raise MeasurementError(f"{folder}: draws, calibration and sweeps differ in count")
    results = []
    for draw, sweeps, record in zip(draws, state["sweeps"], calibration["samplers"]):
        result = sampler_result(sweeps)
        result.update({"draw": draw, "code": record["code"], "fail": record["fail"], "done": record["done"]})
        results.append(result)
    return results, calibration["samplers"]


def step_shift(fine, coarse):
    """Largest move of one draw's trips between two step checks."""
    return max(abs(trip(fine["sweeps"][0][key]) - trip(coarse["sweeps"][0][key])) for key in ("fine/up", "fine/down"))


def _figures(arguments):
    """Corner figures over every group folder, then the noise estimate and the step check."""
    results, calibration = [], []
    for folder in arguments.groups:
        found, records = group_results(folder)
        results += found
        calibration += records
    figures = corner_figures(results, calibration)
    state = load(Path(arguments.groups[0]) / "sweeps.json")
    log = Path(arguments.noise) / "noise.log"
    if not log.is_file():
        raise MeasurementError(f"no {log}")
    noise = blocks.noise_figures(Path(arguments.noise) / "noise.txt", log.read_text(), integration_mean(state),
                                 arguments.temp + 273.15)
    lines = [
        f"residual_offset_mv = {figures['residual_offset_mv']:.4f}",
        f"draws = {figures['draws']}",
        f"raw_offset_mv = {figures['raw_offset_mv']:.3f}",
        f"hysteresis_mv = {figures['hysteresis_mv']:.4f}",
        f"trim_step_mv = {figures['trim_step_mv']:.4f}",
        f"trim_step_min_mv = {figures['trim_step_min_mv']:.4f}",
        f"trim_step_max_mv = {figures['trim_step_max_mv']:.4f}",
        f"trim_range_code0_mv = {figures['trim_range_code0_mv']:.2f}",
        f"trim_range_code127_mv = {figures['trim_range_code127_mv']:.2f}",
        f"cal_fail = {figures['cal_fail']}",
        f"noise_mv_rms = {noise['noise_v_rms'] * 1e3:.4f}",
        f"noise_closed_form_mv_rms = {noise['closed_form_v_rms'] * 1e3:.4f}",
        f"noise_ratio = {noise['noise_v_rms'] / noise['closed_form_v_rms']:.3f}",
    ]
    shift = step_shift(load(Path(arguments.check[0]) / "sweeps.json"), load(Path(arguments.check[1]) / "sweeps.json"))
    lines.append(f"step_check_trip_shift_mv = {shift * 1e3:.4f}")
    table = Path(arguments.table)
    table.write_text(json.dumps({"figures": figures, "noise": noise, "draws": results}, indent=1) + "\n")
    print("\n".join(lines))


def _runs(arguments):
    """FinFETs of the largest deck, and simulated time, ngspice's user and system time and its analysis
    time (wall) over every run log."""
    finfets, simulated, finfet_ns, cpu, wall = 0, 0.0, 0.0, 0.0, 0.0
    for path in arguments.logs:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
        if not lines:
            raise MeasurementError(f"{path} is empty")
        for line in lines:
            record = json.loads(line)
            finfets = max(finfets, record["finfets"])
            simulated += record["tstop_s"]
            finfet_ns += record["finfets"] * record["tstop_s"] * 1e9
            cpu += record["cpu_s"]
            wall += record["analysis_wall_s"]
    print(f"finfets = {finfets}")
    print(f"simulated_ns = {simulated * 1e9:.3f}")
    print(f"finfet_ns = {finfet_ns:.1f}")
    print(f"ngspice_cpu_seconds = {cpu:.2f}")
    print(f"ngspice_wall_seconds = {wall:.2f}")


def summary(folders):
    """Distribution of the many-draw runs by corner, from each corner's table."""
    rows = []
    for folder in folders:
        folder = Path(folder)
        path = folder / "table.json"
        if not path.is_file():
            rows.append({"corner": folder.name, "failed": True})
            continue
        record = load(path)
        results = record["draws"]
        residual = np.array([abs(result["residual_v"]) for result in results]) * 1e3
        raw = np.array([result["raw_v"] for result in results]) * 1e3
        rows.append({"corner": folder.name, "failed": False, "draws": len(results),
                     "residual_worst_mv": float(residual.max()), "residual_mean_mv": float(residual.mean()),
                     "residual_p90_mv": float(np.percentile(residual, 90)),
                     "raw_worst_mv": float(np.abs(raw).max()), "raw_mean_mv": float(raw.mean()),
                     "raw_sigma_mv": float(raw.std(ddof=1)) if raw.size > 1 else 0.0,
                     "hysteresis_worst_mv": record["figures"]["hysteresis_mv"],
                     "trim_step_mv": record["figures"]["trim_step_mv"],
                     "trim_range_code0_mv": record["figures"]["trim_range_code0_mv"],
                     "trim_range_code127_mv": record["figures"]["trim_range_code127_mv"],
                     "cal_fail": record["figures"]["cal_fail"],
                     "fail_draws": [result["draw"] for result in results if result["fail"]],
                     "noise_mv_rms": record["noise"]["noise_v_rms"] * 1e3})
    return rows


def _summary(arguments):
    rows = summary(arguments.folders)
    print(json.dumps(rows, indent=1))
    return 1 if any(row["failed"] for row in rows) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sampler_bench")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("draws", help="seeded delvtrand draws of the sampler")
    command.add_argument("netlist")
    command.add_argument("folder")
    command.add_argument("--first", type=int, default=0)
    command.add_argument("--count", type=int, default=GROUP)
    command.set_defaults(run=_draws)

    for name, function in (("round", _round),):
        command = commands.add_parser(name, help="one input-sweep round of a group")
        command.add_argument("folder")
        command.add_argument("round", type=int)
        command.add_argument("--header", required=True)
        command.add_argument("--netlist", required=True)
        command.add_argument("--vdd", type=float, required=True)
        command.add_argument("--check", action="store_true", help="fine residual sweeps alone, for the step check")
        command.add_argument("--step", type=float, default=MAIN_STEP, help="maximum time step, s")
        command.add_argument("--calibrated", help="folder whose cal.json gives the codes")
        command.set_defaults(run=function)

    command = commands.add_parser("noise-deck", help="integration phase for .noise at the sweeps' bias")
    command.add_argument("folder")
    command.add_argument("netlist")
    command.add_argument("header")
    command.add_argument("output")
    command.set_defaults(run=_noise_deck)

    command = commands.add_parser("figures", help="figures of a corner")
    command.add_argument("groups", nargs="+")
    command.add_argument("--noise", required=True, help="folder of noise.txt and noise.log")
    command.add_argument("--temp", type=float, required=True)
    command.add_argument("--check", nargs=2, required=True, help="folders of the first draw alone at 1 ps and at the bench step")
    command.add_argument("--table", required=True)
    command.set_defaults(run=_figures)

    command = commands.add_parser("runs", help="deck size, simulated time, ngspice CPU and wall time")
    command.add_argument("logs", nargs="+")
    command.set_defaults(run=_runs)

    command = commands.add_parser("summary", help="many-draw results by corner")
    command.add_argument("folders", nargs="+")
    command.set_defaults(run=_summary)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (MeasurementError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"sampler_bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
