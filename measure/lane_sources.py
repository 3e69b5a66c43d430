"""Bench sources of the lane: the victim's PRBS7, both neighbours, the quadrature clocks and the static codes."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.patterns import behavioural_source, differential_sources, evaluate, held, pulse_points, read_sources
from measure.prbs import prbs
from measure.raw import read_raw

UI = 125e-12
CLOCK_PERIOD = 2 * UI
EDGE_20_80 = 20e-12
OPEN_SWING_PP = 0.8          # 0.4 Vppd into a matched 100 ohm load
COMMON_MODE = 0.45
PAD = 150e-15

# VICTIM AND NEIGHBOURS
# name, order, seed, start, transmitter end
LANES = [
    ("v", 7, 0x7F, 100e-12, "near"),
    ("a", 9, 0x1A5, 100e-12 + 0.37 * UI, "near"),
    ("b", 11, 0x5C3, 100e-12 + 0.71 * UI, "far"),
]
CLOCK_DELAY = 0.0
PI_COUNT = 4
SAMPLER_COUNT = 8
FORMS = ("pwl", "behavioural")
CORNER_TIME_TOLERANCE = 1e-18   # s, PULSE timing is written to 6 digits and B corners to 12
FOLLOW_TOLERANCE = 1e-6         # V


def pi_code_bits(code):
    """sel1 sel0 wt4..wt0 of one PI for a code 0..127 (phase code/64 UI after code 0)."""
    if not 0 <= code < 128:
        raise ValueError(f"PI code {code} is outside 0..127")
    quadrant, weight = divmod(code, 32)
    odd = quadrant & 1
    sel1 = 1 if quadrant in (2, 3) else 0          # odd input: ck90, ck270
    sel0 = 1 if quadrant in (1, 2) else 0          # even input: ck0, ck180
    wt = (31 - weight) if odd else weight
    return [sel1, sel0] + [(wt >> bit) & 1 for bit in range(4, -1, -1)]


def trim_bits(code):
    if not 0 <= code < 128:
        raise ValueError(f"trim code {code} is outside 0..127")
    return [(code >> bit) & 1 for bit in range(6, -1, -1)]


def transmitter(name, order, seed, start, end, bit_count, form="pwl"):
    bits = prbs(order, bit_count, seed)
    source_end, load_end = ("near", "far") if end == "near" else ("far", "near")
    source = f"tx_{name}"
    prefix = "V" if form == "pwl" else "B"
    lines = [f"* PAIR {name.upper()}, PRBS{order}, sent from the {source_end} end"]
    lines.append(differential_sources(f"{prefix}{source}", f"{source}_p", f"{source}_n", "0", bits, start, UI,
                                      OPEN_SWING_PP, COMMON_MODE, EDGE_20_80, form).rstrip())
    for leg in "pn":
        lines.append(f"R{source}_{leg} {source}_{leg} {source_end}_{name}{leg} 50")
        lines.append(f"C{source}_{leg} {source_end}_{name}{leg} 0 {PAD:.4g}")
    if name != "v":
        for leg in "pn":
            lines.append(f"Rterm_{name}{leg} {load_end}_{name}{leg} term_cm 50")
            lines.append(f"Cpad_{name}{leg} {load_end}_{name}{leg} 0 {PAD:.4g}")
    return "\n".join(lines), bits


def clocks(form="pwl", stop=None):
    ramp = EDGE_20_80 / 0.6
    width = CLOCK_PERIOD / 2 - ramp
    lines = ["* QUADRATURE CLOCKS, 4 GHz rail to rail through 100 ohm"]
    for phase in (0, 90, 180, 270):
        delay = CLOCK_DELAY + (phase % 180) / 360 * CLOCK_PERIOD
        low, high = ("0", "{vdd}") if phase < 180 else ("{vdd}", "0")
        timing = [f"{value:.6g}" for value in (delay, ramp, ramp, width, CLOCK_PERIOD)]
        if form == "pwl":
            lines.append(f"Vck{phase} ck{phase}_s 0 PULSE({low} {high} {' '.join(timing)})")
        else:
            # Corners from the PULSE timing as written, so both forms share them to the last digit
            if stop is None:
                raise ValueError("behavioural clocks need the stop time")
            levels = [0.0 if level == "0" else level for level in (low, high)]
            points = pulse_points(*levels, *(float(value) for value in timing), stop)
            lines.append(behavioural_source(f"Bck{phase}", f"ck{phase}_s", "0", points).rstrip())
        lines.append(f"Rck{phase} ck{phase}_s ck{phase} 100")
    return "\n".join(lines)


def sampler_trims(trim):
    """Eight trim codes from one code for every sampler or a list of eight."""
    try:
        trims = [trim] * SAMPLER_COUNT if isinstance(trim, int) else list(trim)
    except TypeError:
        raise ValueError(f"trims take one integer code or {SAMPLER_COUNT}, got {trim!r}") from None
    if len(trims) != SAMPLER_COUNT or any(isinstance(code, bool) or not isinstance(code, int) for code in trims):
        raise ValueError(f"trims take one integer code or {SAMPLER_COUNT}, got {trim!r}")
    for code in trims:
        trim_bits(code)
    return trims


def static_codes(code, trim):
    trims = sampler_trims(trim)
    lines = ["* STATIC CODES FROM THE LOGIC"]
    for pi in range(PI_COUNT):
        names = ["sel1", "sel0", "wt4", "wt3", "wt2", "wt1", "wt0"]
        for name, bit in zip(names, pi_code_bits((code + 16 * pi) % 128)):
            lines.append(f"Vpi{pi}_{name} pi{pi}_{name} 0 {'{vdd}' if bit else '0'}")
    for sampler in range(SAMPLER_COUNT):
        for position, bit in zip(range(6, -1, -1), trim_bits(trims[sampler])):
            lines.append(f"Vs{sampler}_trim{position} s{sampler}_trim{position} 0 {'{vdd}' if bit else '0'}")
    return "\n".join(lines)


def write(folder, tstop, code, trim, form="pwl"):
    if form not in FORMS:
        raise ValueError(f"source form {form!r} is neither pwl nor behavioural")
    folder = Path(folder)
    bit_count = math.ceil(tstop / UI) + 2
    blocks = []
    victim_bits = None
    for name, order, seed, start, end in LANES:
        text, bits = transmitter(name, order, seed, start, end, bit_count, form)
        blocks.append(text)
        if name == "v":
            victim_bits = bits
    blocks.append("Vterm_cm term_cm 0 0.45")
    blocks.append(clocks(form, tstop))
    blocks.append(static_codes(code, trim))
    (folder / "sources.sp").write_text("\n\n".join(blocks) + "\n")
    victim_start = LANES[0][3]
    (folder / "tx.json").write_text(json.dumps({"ui": UI, "t0": victim_start,
                                                "bits": [int(bit) for bit in victim_bits]}))


# TIMING AGAINST THE MODEL

def ph0_at_code_zero(phase0):
    """Rising edge of ph0 at PI code 0 in the lane's time, modulo one clock period.

    phase0 is the delay from the ck0 source's 50% rise to ph0 at code 0, as the model bench's
    PI run measures it with these clock sources.
    """
    reference = CLOCK_DELAY + EDGE_20_80 / 0.6 / 2
    return (reference + phase0) % CLOCK_PERIOD


def model_start(phase0):
    """The victim's first edge in the link model's time, modulo one clock period.

    The model puts PI 0's complement edge at code 0 on t = 0 and its true edge (ph0) on t = 1 UI,
    so a transmitter started here meets the model's phases as the lane's victim meets the lane's.
    """
    return (LANES[0][3] + UI - ph0_at_code_zero(phase0)) % CLOCK_PERIOD


# SOURCE CHECK

def stimulus(folder, vdd, tstop):
    """Source node to corners of every time-varying source in a sources.sp."""
    sources = read_sources((Path(folder) / "sources.sp").read_text(), {"vdd": vdd}, tstop)
    nodes = {}
    for name, (node_pos, node_neg, points) in sources.items():
        if node_neg != "0" or node_pos in nodes:
            raise ValueError(f"{folder}: {name} drives {node_pos} against {node_neg}")
        nodes[node_pos] = points
    return nodes


def same_corners(reference, other):
    """Whether two corner lists are equal, to CORNER_TIME_TOLERANCE in time and exactly in level."""
    if len(reference) != len(other):
        return False
    times = np.array([[time for time, _ in points] for points in (reference, other)])
    levels = np.array([[level for _, level in points] for points in (reference, other)])
    return bool(np.all(np.abs(times[1] - times[0]) <= CORNER_TIME_TOLERANCE) and np.all(levels[1] == levels[0]))


def simulate(folder, nodes, vdd, tstop, step):
    """The sources alone in ngspice; largest deviation of each node from its corners, and the time points."""
    folder = Path(folder)
    saved = " ".join(f"v({node})" for node in nodes)
    (folder / "check.sp").write_text(f"""lane sources alone
.param vdd={vdd:g}
.include {folder / 'sources.sp'}
.control
save {saved}
tran {step:g}p {tstop * 1e9:g}n 0 {step:g}p uic
write check.raw {saved}
let tend = time[length(time)-1]
echo "check_tend = $&tend"
.endc
.end
""")
    (folder / "check.raw").unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text()
    ended = [float(value) for value in
             (line.split("=", 1)[1] for line in text.splitlines() if line.startswith("check_tend ="))]
    if result.returncode or len(ended) != 1 or ended[0] < tstop * 0.999:
        raise RuntimeError(f"the source check run failed or stopped short; see {folder / 'ngspice.log'}")
    raw = read_raw(folder / "check.raw")
    time = raw["time"]
    deviations = {node: float(np.max(np.abs(raw[node] - evaluate(points, time)))) for node, points in nodes.items()}
    return deviations, time.size


def check(folder, tstop, code, trim, vdd, step):
    """Both forms written and run alone; every stimulus node must take the same corners in both."""
    folder = Path(folder)
    nodes = {}
    for form in FORMS:
        (folder / form).mkdir(parents=True, exist_ok=True)
        write(folder / form, tstop, code, trim, form)
        nodes[form] = stimulus(folder / form, vdd, tstop)
    pwl, behavioural = nodes["pwl"], nodes["behavioural"]
    if not pwl or sorted(pwl) != sorted(behavioural):
        raise ValueError(f"the forms drive different nodes: {sorted(pwl)} and {sorted(behavioural)}")
    differ = [node for node in pwl if not same_corners(held(pwl[node]), behavioural[node])]
    if differ:
        raise ValueError(f"the forms take different corners on {', '.join(differ)}")

    report = []
    for form in FORMS:
        deviations, points = simulate(folder / form, nodes[form], vdd, tstop, step)
        node, worst = max(deviations.items(), key=lambda item: item[1])
        report.append(f"{form}: {len(deviations)} nodes, {points} time points, "
                      f"largest deviation from the corners {worst:.3g} V ({node})")
        if worst > FOLLOW_TOLERANCE:
            raise ValueError(f"{form} sources leave their corners by {worst:.3g} V on {node}")
    corners = sum(len(points) for points in pwl.values())
    return [f"{len(pwl)} stimulus nodes, {corners} corners, the same in both forms"] + report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.lane_sources", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="sources.sp and tx.json of the lane")
    checker = commands.add_parser("check", help="both source forms alone in ngspice, node by node")
    for command in (writer, checker):
        command.add_argument("folder")
        command.add_argument("--tstop-ns", type=float, required=True)
        command.add_argument("--code", type=int, required=True)
        command.add_argument("--trim", type=int, nargs="+", required=True,
                             help="one code for every sampler, or eight from sampler 0 on")
    writer.add_argument("--sources", choices=FORMS, required=True)
    checker.add_argument("--vdd", type=float, required=True)
    checker.add_argument("--step-ps", type=float, required=True)
    arguments = parser.parse_args(argv)

    tstop = arguments.tstop_ns * 1e-9
    trim = arguments.trim[0] if len(arguments.trim) == 1 else arguments.trim
    if arguments.command == "write":
        try:
            sampler_trims(trim)
            pi_code_bits(arguments.code)
        except ValueError as error:
            print(f"lane_sources: {error}", file=sys.stderr)
            return 1
        write(arguments.folder, tstop, arguments.code, trim, arguments.sources)
        return 0
    try:
        lines = check(arguments.folder, tstop, arguments.code, trim, arguments.vdd, arguments.step_ps)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"lane_sources: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
