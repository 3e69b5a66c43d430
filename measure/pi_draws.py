import argparse
import json
import math
import random
import re
import sys
from pathlib import Path

import numpy as np

from measure import lane_sources
from measure.blocks import MeasurementError, clock_reference, deck_finfets, finish, pwl_points, subcircuit_lines
from measure.netlist_count import logical_lines
from measure.patterns import behavioural_source
from measure.phases import rising_edges
from measure.raw import read_raw

UI = lane_sources.UI
PERIOD = lane_sources.CLOCK_PERIOD
PHASES = 8
PIS = 4
CODES = 128
PI_STEP = 16                     # PI k holds PI 0's code plus 16k

# MISMATCH
SIGMA_ONE_FIN = 0.020            # V of threshold for one fin
FIRST_SEED = 9000                # draw d is drawn from random.Random(FIRST_SEED + d)
DRAWN_CELLS = ("clk_rx", "pi", "phase_buf")
CLOCK_PATH = {"clk_rx": 4, "pi": 4, "phase_buf": 16, "sampler": 8, "clk_div": 1}
BUS_PORTS = ("sel1", "sel0", "wt4", "wt3", "wt2", "wt1", "wt0")
GROUND = "vss"
LOADED_NETS = ("inp", "inn", "clk_2g", "clk_2gb", "ph3_retime", "ph7_retime", "clk_word")

# CODE WINDOWS
CODES_OF_PI0 = (4, 36, 68, 100)
RUN_IN = 3e-9
WINDOW = 4e-9
# The edges repeat a pattern of up to 0.9 ps every clk_word period, so the span is a whole period.
SPAN = 1e-9
PIN_RAMP = 25e-12
PIN_FEED = "{1k*res_scale}"
PIN_LOAD = "{2f*cap_scale}"

# EDGE CHECKS
EDGES_A_WORD = 4                 # rising edges of a phase in one clk_word period
FEWEST_EDGES = EDGES_A_WORD
PERIOD_TOLERANCE = 0.05          # of the period, edge to edge
SPREAD_LIMIT = 2e-12             # largest distance of one edge from its span's mean
DRIFT_LIMIT = 2e-12              # span's mean against the span before it
CODE_LIMIT = 0.2                 # UI, nominal chip against the phase of its codes
STEP_LIMIT = 0.25                # UI, window to window against the code step


# DRAWS

def library(netlist_text):
    """Ports and body lines of every subcircuit of a netlist."""
    cells = {}
    current = None
    for line in logical_lines(netlist_text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {words[1]} is defined inside {current}")
            current = words[1].lower()
            cells[current] = {"ports": words[2:], "body": []}
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends with no .subckt")
            current = None
        elif current is not None:
            cells[current]["body"].append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return cells


def instance_cell(words):
    """Position and name of the subcircuit that an instance line calls."""
    for position in range(len(words) - 1, 0, -1):
        if "=" not in words[position] and words[position].lower() != "params:":
            return position, words[position].lower()
    raise MeasurementError(f"instance {words[0]} names no subcircuit")


def fin_count(line):
    match = re.search(r"\bnfin\s*=\s*\{?\s*(\d+)\s*\}?(?=\s|$)", line, re.IGNORECASE)
    if not match or int(match.group(1)) < 1:
        raise MeasurementError(f"no plain fin count on {line.split()[0]}")
    return int(match.group(1))


def draw_cell(cells, cell, name, path, generator, texts, values):
    """A copy of one subcircuit named name with delvtrand on every FinFET, its children drawn as well.

    The values are drawn in netlist order, depth first, and recorded under the instance path.
    """
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    lines = [f".subckt {name} {' '.join(cells[cell]['ports'])}"]
    for line in cells[cell]["body"]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
                raise MeasurementError(f"{cell} already sets delvtrand on {words[0]}")
            fins = fin_count(line)
            value = generator.gauss(0.0, SIGMA_ONE_FIN / math.sqrt(fins))
            values[f"{path}.{words[0]}"] = {"nfin": fins, "value": value}
            lines.append(f"{line} delvtrand={value:.6e}")
        elif kind == "x":
            position, child = instance_cell(words)
            child_name = f"{name}_{words[0]}".lower()
            draw_cell(cells, child, child_name, f"{path}.{words[0]}", generator, texts, values)
            words[position] = child_name
            lines.append(" ".join(words))
        else:
            lines.append(line)
    lines.append(f".ends {name}")
    texts.append("\n".join(lines) + "\n")


def seed_of(draw):
    return FIRST_SEED + draw


def chip_name(draw):
    return "nominal" if draw == 0 else f"draw{draw}"


def slice_instances(slice_text, cells):
    """Clock path instances of rx_slice in netlist order, with their nodes by port."""
    _, body = subcircuit_lines(slice_text, "rx_slice")
    instances = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        position, cell = instance_cell(words)
        if cell not in CLOCK_PATH:
            continue
        if cell not in cells:
            raise MeasurementError(f"no subcircuit {cell} in the netlist")
        nodes = words[1:position]
        ports = [port.lower() for port in cells[cell]["ports"] if "=" not in port and port.lower() != "params:"]
        if len(nodes) != len(ports):
            raise MeasurementError(f"{words[0]} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        instances.append({"name": words[0], "cell": cell, "nodes": nodes, "ports": ports,
                          "parameters": words[position + 1:]})
    for cell, count in CLOCK_PATH.items():
        found = sum(1 for instance in instances if instance["cell"] == cell)
        if found != count:
            raise MeasurementError(f"rx_slice holds {found} instances of {cell}, not {count}")
    return instances


def nodes_by_port(instance):
    return dict(zip(instance["ports"], instance["nodes"]))


def top_net(net, port, cell):
    """The bench's net for a slice net: ground, and trims held at code 64 as in the pi bench."""
    if net.lower() == GROUND:
        return "0"
    if cell == "sampler" and re.fullmatch(r"trim\d", port):
        return "trim_high" if port == "trim6" else "trim_low"
    return net


def check_slice(instances):
    samplers = [instance for instance in instances if instance["cell"] == "sampler"]
    clocks = [nodes_by_port(instance).get("clk", "").lower() for instance in samplers]
    if clocks != [f"ph{j}" for j in range(PHASES)]:
        raise MeasurementError(f"the samplers are clocked by {clocks}, not ph0 to ph7 in order")
    nets = {node.lower() for instance in instances for node in instance["nodes"]}
    missing = [net for net in LOADED_NETS if net not in nets]
    if missing:
        raise MeasurementError(f"the clock path has no net {', '.join(missing)}")
    for instance in instances:
        if instance["cell"] == "pi" and any(port not in instance["ports"] for port in BUS_PORTS):
            raise MeasurementError(f"{instance['name']} has no code pins {' '.join(BUS_PORTS)}")


def chip_circuit(cells, instances, draw):
    """Drawn subcircuits and instance lines of one chip, and its drawn values by device."""
    generator = random.Random(seed_of(draw)) if draw else None
    texts, values, lines = [], {}, [f"* CLOCK PATH OF {chip_name(draw).upper()}"]
    for instance in instances:
        cell = instance["cell"]
        if draw and cell in DRAWN_CELLS:
            name = f"{cell}_{chip_name(draw)}_{instance['name']}".lower()
            draw_cell(cells, cell, name, instance["name"], generator, texts, values)
        else:
            name = cell
        nodes = [top_net(node, port, cell) for node, port in zip(instance["nodes"], instance["ports"])]
        lines.append(" ".join([instance["name"], *nodes, name, *instance["parameters"]]))
    return "".join(texts) + "\n".join(lines) + "\n", values


def write_chips(netlist_text, slice_text, draws, folder):
    """NAME_circuit.sp of the nominal chip and of draws 1..draws, and mismatch.json with every value."""
    if draws < 1:
        raise MeasurementError(f"{draws} draws; at least one is needed")
    cells = library(netlist_text)
    instances = slice_instances(slice_text, cells)
    check_slice(instances)
    folder = Path(folder)
    record = {"sigma_one_fin_v": SIGMA_ONE_FIN, "drawn_cells": list(DRAWN_CELLS), "chips": []}
    counts = set()
    for draw in range(draws + 1):
        text, values = chip_circuit(cells, instances, draw)
        (folder / f"{chip_name(draw)}_circuit.sp").write_text(text)
        counts.add(deck_finfets(text, [netlist_text]))
        record["chips"].append({"name": chip_name(draw), "seed": seed_of(draw) if draw else None,
                                "delvtrand_v": values})
    if len(counts) != 1:
        raise MeasurementError(f"the chips differ in FinFET count: {sorted(counts)}")
    (folder / "mismatch.json").write_text(json.dumps(record, indent=1) + "\n")
    return record, counts.pop()


# CODE PINS

def pin_levels(code, pi):
    """sel1 sel0 wt4..wt0 of PI pi when PI 0 holds code: sel1 = c[6], sel0 = c[6] ^ c[5] and
    wt = c[4:0] ^ {5{c[5]}}."""
    if not 0 <= code < CODES or not 0 <= pi < PIS:
        raise MeasurementError(f"code {code} of PI {pi} is outside 0..127 or PI outside 0..3")
    held = (code + PI_STEP * pi) % CODES
    bit6, bit5 = held >> 6 & 1, held >> 5 & 1
    weight = (held & 31) ^ (31 if bit5 else 0)
    return dict(zip(BUS_PORTS, [bit6, bit6 ^ bit5] + [weight >> bit & 1 for bit in range(4, -1, -1)]))


# PLAN AND SOURCES

def make_plan(corner, codes=CODES_OF_PI0, run_in=RUN_IN, window=WINDOW, span=SPAN):
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code < CODES for code in codes):
        raise MeasurementError(f"codes {codes} are not all within 0..127")
    if not (run_in > 0 and window > 0 and 0 < 2 * span <= window):
        raise MeasurementError(f"run-in {run_in:.3g} s, window {window:.3g} s and span {span:.3g} s do not fit")
    ends = [run_in + (index + 1) * window for index in range(len(codes))]
    return {"corner": corner, "codes": codes, "run_in_s": run_in, "window_s": window, "span_s": span,
            "changes_s": [run_in + index * window for index in range(1, len(codes))],
            "spans_s": [[end - span, end] for end in ends], "tstop_s": ends[-1],
            "reference_s": clock_reference()}


def sources(plan, instances):
    """Clocks and the code pins of the four PIs, each through its feed and pin load."""
    tstop = plan["tstop_s"]
    lines = [lane_sources.clocks("behavioural", tstop), "", "* CODE PINS"]
    pis = [nodes_by_port(instance) for instance in instances if instance["cell"] == "pi"]
    for pi, nodes in enumerate(pis):
        for port in BUS_PORTS:
            levels = ["{vdd}" if pin_levels(code, pi)[port] else 0.0 for code in plan["codes"]]
            events = [(time, PIN_RAMP, level) for time, level in zip(plan["changes_s"], levels[1:])]
            points = finish(pwl_points(events, levels[0]), tstop)
            net = nodes[port]
            lines.append(behavioural_source(f"B{net}", f"{net}_source", "0", points).rstrip())
            lines.append(f"R{net} {net}_source {net} {PIN_FEED}")
            lines.append(f"C{net} {net} 0 {PIN_LOAD}")
    return "\n".join(lines) + "\n"


# EDGES

def wrap(value, period=PERIOD):
    """A time difference folded into -period/2 .. period/2."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def edge_phases(t, wave, threshold, start, stop, reference, name):
    """The last whole clk_word periods of rising edges of one phase over start..stop, modulo one period
    after reference."""
    edges = rising_edges(t, wave, threshold)
    edges = edges[(edges > start) & (edges <= stop)]
    where = f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns"
    if edges.size < FEWEST_EDGES:
        raise MeasurementError(f"{name} has {edges.size} rising edges in {where}, fewer than {FEWEST_EDGES}")
    edges = edges[edges.size % EDGES_A_WORD:]
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - PERIOD) > PERIOD_TOLERANCE * PERIOD):
        raise MeasurementError(f"{name} has rising edges {gaps.min() * 1e12:.1f} to {gaps.max() * 1e12:.1f} ps apart "
                               f"in {where}, not every {PERIOD * 1e12:.0f} ps")
    return (edges - reference) % PERIOD


def circular_mean(phases):
    return float(np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases) / PERIOD))) / (2 * np.pi) * PERIOD) % PERIOD


def edge_instant(t, wave, threshold, start, stop, reference, name):
    """Circular mean of the rising edges of one phase over start..stop, modulo one period after reference,
    and its move from the span before. That move must stay within DRIFT_LIMIT, so that the phase has settled.
    """
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    span = stop - start
    if wave.shape != t.shape or t.size < 2:
        raise MeasurementError(f"{name} must match the time vector in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(wave))):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if t[0] > start - span or t[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"{name} covers {t[0]:.4g} to {t[-1]:.4g} s, not {start - span:.4g} to {stop:.4g} s")
    phases = edge_phases(t, wave, threshold, start, stop, reference, name)
    mean = circular_mean(phases)
    spread = float(np.max(np.abs(wrap(phases - mean))))
    if spread > SPREAD_LIMIT:
        raise MeasurementError(f"{name} wanders by {spread * 1e12:.2f} ps in {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                               f"more than {SPREAD_LIMIT * 1e12:.1f} ps")
    before = circular_mean(edge_phases(t, wave, threshold, start - span, start, reference, name))
    drift = float(wrap(mean - before))
    if abs(drift) > DRIFT_LIMIT:
        raise MeasurementError(f"{name} moves by {drift * 1e12:+.2f} ps from {(start - span) * 1e9:.3f} ns to "
                               f"{stop * 1e9:.3f} ns, more than {DRIFT_LIMIT * 1e12:.1f} ps: it has not settled")
    return mean, drift


def chip_edges(raw, plan, vdd, chip="chip"):
    """Edge instants of ph0..ph7 in each window and the largest move from the span before, in s."""
    waves = [raw[f"ph{j}"] for j in range(PHASES)]
    rows, drifts = [], []
    for window, (start, stop) in enumerate(plan["spans_s"]):
        row = []
        for j, wave in enumerate(waves):
            mean, drift = edge_instant(raw["time"], wave, vdd / 2, start, stop, plan["reference_s"],
                                       f"{chip} ph{j} in window {window}")
            row.append(mean)
            drifts.append(abs(drift))
        rows.append(row)
    return np.array(rows), max(drifts)


def ideal_edges(codes):
    """Where the codes put ph0..ph7 against PI 0's code 0, in s: ph k at (c + 16k)/64 UI, ph k+4 1 UI later."""
    rows = []
    for code in codes:
        rows.append([((code + PI_STEP * (j % PIS)) % CODES) / 64 * UI + (UI if j >= PIS else 0.0)
                     for j in range(PHASES)])
    return np.array(rows)


def check_codes(edges, codes, limit=CODE_LIMIT, chip="nominal"):
    """Fail on a phase that sits more than limit UI from where its code puts it, one delay removed."""
    residual = wrap(np.asarray(edges) - ideal_edges(codes))
    delay = np.angle(np.mean(np.exp(2j * np.pi * residual / PERIOD))) / (2 * np.pi) * PERIOD
    off = wrap(residual - delay)
    window, phase = np.unravel_index(int(np.argmax(np.abs(off))), off.shape)
    if abs(off[window, phase]) > limit * UI:
        raise MeasurementError(f"{chip} ph{phase} in window {window} sits {off[window, phase] / UI:+.3f} UI from "
                               f"where PI 0's code {codes[window]} puts it; the code did not load")
    return float(np.max(np.abs(off)) / UI)


def check_steps(edges, codes, limit=STEP_LIMIT, chip="chip"):
    """Fail on a phase that does not move with the code from one window to the next."""
    edges = np.asarray(edges)
    for window in range(1, len(codes)):
        expected = (codes[window] - codes[window - 1]) / 64 * UI
        off = wrap(edges[window] - edges[window - 1] - expected)
        phase = int(np.argmax(np.abs(off)))
        if abs(off[phase]) > limit * UI:
            raise MeasurementError(f"{chip} ph{phase} moves {off[phase] / UI:+.3f} UI against the code step from "
                                   f"window {window - 1} to {window}; a code did not load")


# ERRORS

def check_rows(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 2 or edges.shape[1] != PHASES or edges.shape[0] == 0:
        raise MeasurementError(f"edges of shape {edges.shape}, not windows by {PHASES}")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("edges hold NaN or infinite values")
    return edges


def spacing_error(edges):
    """Worst |ph(j+1) - ph(j) - 0.25 UI| over j and windows, ph7 to ph0 of the next cycle included, in UI."""
    edges = check_rows(edges)
    spacing = wrap(np.roll(edges, -1, axis=1) - edges - UI / 4)
    return float(np.max(np.abs(spacing)) / UI)


def complement_error(edges):
    """Worst |ph(k+4) - ph(k) - 1 UI| over k and windows, in UI."""
    edges = check_rows(edges)
    complement = wrap(edges[:, PIS:] - edges[:, :PIS] - UI)
    return float(np.max(np.abs(complement)) / UI)


def summary(chips):
    """Figures of every chip, then the worst over the drawn chips, the nominal one left out."""
    if not chips or chips[0]["name"] != "nominal":
        raise MeasurementError("the nominal chip must come first")
    drawn = chips[1:]
    if not drawn:
        raise MeasurementError("no drawn chip")
    lines = []
    worst_spacing, worst_complement = 0.0, 0.0
    for chip in chips:
        spacing, complement = spacing_error(chip["edges_s"]), complement_error(chip["edges_s"])
        lines.append(f"{chip['name']}_spacing_error_ui = {spacing:.4f}")
        lines.append(f"{chip['name']}_complement_error_ui = {complement:.4f}")
        if chip["seed"] is not None:
            worst_spacing = max(worst_spacing, spacing, complement)
            worst_complement = max(worst_complement, complement)
    lines.append(f"spacing_error_ui = {worst_spacing:.4f}")
    lines.append(f"complement_error_ui = {worst_complement:.4f}")
    lines.append(f"draws = {len(drawn)}")
    return lines


# COMMANDS

def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON ({error})") from None


def _chips(arguments):
    netlist = Path(arguments.netlist).read_text()
    record, finfets = write_chips(netlist, Path(arguments.slice).read_text(), arguments.draws, arguments.folder)
    print(f"finfets = {finfets}")
    print(f"chips = {len(record['chips'])}")


def _sources(arguments):
    codes = [int(code) for code in arguments.codes.split(",")]
    plan = make_plan(arguments.corner, codes, arguments.run_in, arguments.window, arguments.span)
    cells = library(Path(arguments.netlist).read_text())
    instances = slice_instances(Path(arguments.slice).read_text(), cells)
    Path(arguments.output).write_text(sources(plan, instances))
    Path(arguments.plan).write_text(json.dumps(plan, indent=1) + "\n")
    print(f"tstop = {plan['tstop_s']:.6g}")


def _figures(arguments):
    plan = load(arguments.plan)
    mismatch = load(arguments.mismatch)
    seeds = {chip["name"]: chip["seed"] for chip in mismatch["chips"]}
    chips, drifts = [], []
    for path in arguments.raws:
        name = Path(path).stem
        if name not in seeds:
            raise MeasurementError(f"{path} is no chip of {arguments.mismatch}")
        edges, drift = chip_edges(read_raw(path), plan, arguments.vdd, name)
        drifts.append(drift)
        check_steps(edges, plan["codes"], chip=name)
        if seeds[name] is None:
            off = check_codes(edges, plan["codes"], chip=name)
            print(f"{name}: phases within {off:.4f} UI of their codes, one delay removed", file=sys.stderr)
        chips.append({"name": name, "seed": seeds[name], "edges_s": edges.tolist()})
    lines = summary(chips)
    lines.append(f"settling_drift_ps = {max(drifts) * 1e12:.3f}")
    record = {"ui_s": UI, "corner": plan["corner"], "sigma_one_fin_v": mismatch["sigma_one_fin_v"],
              "codes": plan["codes"], "draws": chips}
    Path(arguments.output).write_text(json.dumps(record, indent=1) + "\n")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pi_draws")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("chips", help="circuits of the nominal and the drawn chips")
    command.add_argument("netlist")
    command.add_argument("slice", help="cells/rx_slice.sp")
    command.add_argument("folder")
    command.add_argument("--draws", type=int, required=True)
    command.set_defaults(run=_chips)

    command = commands.add_parser("sources", help="clocks and code pins, and the plan of the code windows")
    command.add_argument("netlist")
    command.add_argument("slice", help="cells/rx_slice.sp")
    command.add_argument("output")
    command.add_argument("plan")
    command.add_argument("--corner", required=True)
    command.add_argument("--codes", default=",".join(map(str, CODES_OF_PI0)), help="PI 0's code of each window")
    command.add_argument("--run-in", type=float, default=RUN_IN, help="s")
    command.add_argument("--window", type=float, default=WINDOW, help="s")
    command.add_argument("--span", type=float, default=SPAN, help="s at the end of each window")
    command.set_defaults(run=_sources)

    command = commands.add_parser("figures", help="edges of every chip into draws.json, and the figures")
    command.add_argument("plan")
    command.add_argument("mismatch")
    command.add_argument("output")
    command.add_argument("raws", nargs="+", help="CHIP.raw, the nominal chip first")
    command.add_argument("--vdd", type=float, required=True)
    command.set_defaults(run=_figures)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (MeasurementError, ValueError, KeyError, OSError) as error:
        print(f"pi_draws: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
