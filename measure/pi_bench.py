import argparse
import json
import sys
from pathlib import Path

import numpy as np

from measure import lane_sources
from measure.blocks import MeasurementError, clock_reference, crossings
from measure.patterns import behavioural_source, pulse_points, ramp_time
from measure.raw import read_raw

UI = lane_sources.UI
PERIOD = lane_sources.CLOCK_PERIOD
CODES = 128
LSB = UI / 64
TOLERANCE = 2 * PERIOD / CODES          # an edge this far from both static positions is misplaced
BUS_NAMES = ("sel1", "sel0", "wt4", "wt3", "wt2", "wt1", "wt0")
BUS_RAMP = ramp_time(lane_sources.EDGE_20_80)

# PROBE RUN
# clk_word is held high, so the latch follows the static bus and only the blend windows are
# read: code 0 first and then code 32, one of each parity of quadrant.
PROBE_SWITCH = 0.7e-9
PROBE_TSTOP = 1.3e-9
PROBE_SETTLE = 0.35e-9

# TABLE RUN
# A 4 GHz word clock loads the code. It rises 30 ps before the middle of the widest gap between
# window openings, which is where a window shuts, and stays high for 170 ps. The guard latch then
# has settled inputs through the whole shut interval that follows, and the next window opens and
# shuts inside the high half, so that the load is a whole window. Rising at the middle of the gap
# left the guard at ss too little of the shut interval, and no code loaded. The bus moves 40 ps
# after the fall, once the load enable has closed at the slow corner (about 27 ps after the fall).
# Each code is held for two words (500 ps), the first code of a quadrant for four. The output stage
# answers a phase step with a transient that decays over about 1 ns at ss, and a shorter hold leaves
# the code behind its settled phase. The hold was checked against a long hold at ss (see the pi bench).
DWELL = 2
TABLE_WORD_HIGH = 170e-12
TABLE_WORD_EARLY = 30e-12
TABLE_WORD_EDGE = 15e-12
TABLE_BUS_DELAY = 40e-12
RUN_IN_WORDS = 24                          # 6 ns of code 0 while the output stage's duty correction settles
SETTLE = 1.5e-9                          # latches and supply are valid from here on

# STEP RUNS
# clk_word comes from the divider and the bus from state machines on its falling edge. The launch is
# the bus crossing vdd/2 at the PI pins after the clk_word fall. The code bus window of the logic's
# constraints runs from 45 ps after the fall to 50 ps before the next rise (450 ps), and the routed
# logic launches 123 ps (ff, early path) to 270 ps (ss, late path) after the fall. The bench launches at
# both ends of the window and between them.
LAUNCHES = {"early": 45e-12, "nominal": 110e-12, "late": 430e-12}
LAUNCH_KINDS = ("early", "nominal", "late")
# The output stage's duty correction settles from power-up in about 5 ns at ss, so the start code is
# held for 6 ns before the steps begin.
STEP_RUN_IN = 6.0e-9
WORD = 4 * PERIOD
# Delay from the clk_word fall at the PI pin to the digital event, and from the bridge's
# start to the bus crossing vdd/2 at the pin (half the ramp and the 1 kohm into the pin).
LAUNCH_OFFSET = 3e-12 + BUS_RAMP / 2
DIGITAL_DELAY = 1e-15


# WAVEFORM HELPERS

def code_bits(code):
    return lane_sources.pi_code_bits(code % CODES)


# Latch nodes behind the phase: the sel latches that drive the muxes, the weights and the unit cell's side.
LATCH_NODES = ("odd_sel", "even_sel", "b4", "b3", "b2", "b1", "b0", "par")



def code_of_state(sel1, sel0, weight, unit):
    """Code whose phase the muxes and cells make: the units on the odd line place it in its quadrant.

    Every state between two codes of a crossing is a code of its own, for example the even mux at ck0
    with all 32 units on ck90, which is code 32 as well.
    """
    odd_units = weight + unit
    if (sel1, sel0) == (0, 0):
        return odd_units
    if (sel1, sel0) == (0, 1):
        return 64 - odd_units
    if (sel1, sel0) == (1, 1):
        return 64 + odd_units
    return (128 - odd_units) % CODES


def decode(levels, vdd):
    """Code held by the latch levels (sel1, sel0, wt4..wt0 and the unit side) or by the seven bus
    levels, whose unit side is sel1 ^ sel0; each level must sit near a rail."""
    if len(levels) not in (7, 8):
        raise MeasurementError(f"{len(levels)} latch levels where 7 or 8 were expected")
    bits = []
    for level in levels:
        if level > 0.8 * vdd:
            bits.append(1)
        elif level < 0.2 * vdd:
            bits.append(0)
        else:
            return None
    sel1, sel0 = bits[:2]
    weight = sum(bit << position for position, bit in zip(range(4, -1, -1), bits[2:7]))
    unit = bits[7] if len(bits) == 8 else sel1 ^ sel0
    return code_of_state(sel1, sel0, weight, unit)


def phase_of(times, reference):
    return np.mod(np.asarray(times, dtype=float) - reference, PERIOD)


def circular_distance(a, b):
    """Distance between two phases on the clock circle."""
    difference = np.mod(np.asarray(a) - np.asarray(b), PERIOD)
    return np.minimum(difference, PERIOD - difference)


def edge_codes(t, edges, mix, window, latches, vdd):
    """Latched code of the blend behind each output edge.

    The blend that makes an output edge is the last crossing of the mixing node before it. The
    latch is closed during a blend, so it is read at that crossing. The slow mixing node can
    still be crossing when the next window has opened and a load has begun, and then the latch
    is read as that window opens. A latch caught between rails gives no code.
    """
    t = np.asarray(t, dtype=float)
    turns = np.sort(np.concatenate((crossings(t, mix, vdd / 2, True), crossings(t, mix, vdd / 2, False))))
    opens = crossings(t, window, vdd / 2, rising=True)
    codes = []
    for edge in edges:
        before = turns[turns < edge]
        if before.size == 0 or edge - before[-1] > PERIOD / 2:
            raise MeasurementError(f"no mixing-node crossing within half a period before the edge at {edge:.5g} s")
        at = before[-1]
        if np.interp(at, t, window) > vdd / 2:
            opened = opens[opens < at]
            if opened.size == 0:
                raise MeasurementError(f"the window behind the blend at {at:.5g} s never opened")
            at = opened[-1]
        codes.append(decode([float(np.interp(at, t, latches[name])) for name in LATCH_NODES], vdd))
    return codes


def segments(edges, codes):
    """Runs of equal codes in time order, each as (code, edge times)."""
    runs = []
    for edge, code in zip(edges, codes):
        if runs and runs[-1][0] == code:
            runs[-1][1].append(edge)
        else:
            runs.append((code, [edge]))
    return runs


def unwrap(raw, ideal):
    """The phase plus whole periods that lies nearest the ideal one."""
    return raw + PERIOD * np.round((np.asarray(ideal) - raw) / PERIOD)


# TABLE RUN

def probe_sources(vdd, tstop=PROBE_TSTOP):
    lines = [lane_sources.clocks("behavioural", tstop), "", "* WORD CLOCK HELD HIGH",
             "Vword word_source 0 {vdd}", "", "* CODE 0, THEN CODE 32"]
    for name, first, second in zip(BUS_NAMES, code_bits(0), code_bits(32)):
        points = [(0.0, vdd * first), (PROBE_SWITCH - BUS_RAMP / 2, vdd * first),
                  (PROBE_SWITCH + BUS_RAMP / 2, vdd * second), (tstop, vdd * second)]
        lines.append(behavioural_source(f"B{name}", f"{name}_source", "0", points).rstrip())
    return "\n".join(lines) + "\n"


def window_openings(t, window, vdd):
    """Phases of the blend window openings of both quadrant parities, from the probe run."""
    opens = crossings(t, window, vdd / 2, rising=True)
    phases = []
    for start, end in ((PROBE_SETTLE, PROBE_SWITCH), (PROBE_SWITCH + PROBE_SETTLE, np.inf)):
        chosen = phase_of(opens[(opens > start) & (opens < end)], clock_reference())
        if chosen.size < 2:
            raise MeasurementError("the probe run shows fewer than two window openings for a code")
        # Openings of one code repeat every period: keep the last period's.
        phases += list(chosen[-2:])
    for phase in phases:
        close = np.count_nonzero(circular_distance(np.asarray(phases), phase) < 3e-12)
        if close > 1:
            raise MeasurementError("window openings of the two parities coincide in the probe run")
    return sorted(float(phase) for phase in phases)


def word_rise_phase(openings):
    """Middle of the widest gap between window openings, where clk_word rises."""
    openings = sorted(openings)
    gaps = np.diff(openings + [openings[0] + PERIOD])
    widest = int(np.argmax(gaps))
    return float(np.mod(openings[widest] + gaps[widest] / 2, PERIOD))


def table_schedule(codes=None, dwell=DWELL, run_in=RUN_IN_WORDS):
    """Code of each word: code 0 through the run-in, then each code for dwell words.

    The step into a new quadrant disturbs the output most, so the first code of each quadrant
    is held twice as long. With one word a code the last code of a quadrant is held for two as
    well: the windows move to the other parity there, and a code loaded late in one word and
    replaced early in the next would make no rising blend of its own.
    """
    codes = list(range(1, CODES)) + [0] if codes is None else list(codes)
    words = [0] * run_in
    for code in codes:
        held = code % 32 == 0 or (dwell == 1 and code % 32 == 31)
        words += [code] * (2 * dwell if held else dwell)
    return words


def expected_runs(words):
    runs = []
    for code in words:
        if not runs or runs[-1] != code:
            runs.append(code)
    return runs


def table_sources(vdd, rise_phase, words):
    """Clocks, word clock and code bus of the table run, and its stop time."""
    word_rise = rise_phase - TABLE_WORD_EARLY + clock_reference() + PERIOD
    start = word_rise - TABLE_WORD_EDGE / 2
    tstop = word_rise + (len(words) + 1) * PERIOD
    lines = [lane_sources.clocks("behavioural", tstop), "", "* WORD CLOCK AT 4 GHZ"]
    lines.append(behavioural_source("Bword", "word_source", "0",
                                    pulse_points(0.0, "{vdd}", start, TABLE_WORD_EDGE, TABLE_WORD_EDGE,
                                                 TABLE_WORD_HIGH - TABLE_WORD_EDGE, PERIOD, tstop)).rstrip())
    lines += ["", "* CODE BUS, ONE CODE A WORD, MOVED IN THE LOW HALF"]
    for bit, name in enumerate(BUS_NAMES):
        level = code_bits(words[0])[bit]
        points = [(0.0, vdd * level)]
        for index in range(1, len(words)):
            value = code_bits(words[index])[bit]
            if value != level:
                change = word_rise + (index - 1) * PERIOD + TABLE_WORD_HIGH + TABLE_BUS_DELAY
                points += [(change - BUS_RAMP / 2, vdd * level), (change + BUS_RAMP / 2, vdd * value)]
                level = value
        points.append((tstop, vdd * level))
        lines.append(behavioural_source(f"B{name}", f"{name}_source", "0", points).rstrip())
    return "\n".join(lines) + "\n", float(tstop)


def table_phases(t, out, mix, window, latches, vdd, runs, settle=SETTLE):
    """Phase of the settled edge of each code run, checked against the expected order of codes."""
    edges = crossings(t, out, vdd / 2, rising=True)
    edges = edges[edges > settle]
    codes = edge_codes(t, edges, mix, window, latches, vdd)
    if any(code is None for code in codes):
        index = codes.index(None)
        raise MeasurementError(f"the latch holds no valid code behind the edge at {edges[index]:.5g} s")
    found = segments(edges, codes)
    if [code for code, _ in found] != list(runs):
        seen = [code for code, _ in found]
        raise MeasurementError(f"the edges show {len(seen)} code runs where {len(runs)} were sent "
                               f"(first difference near run {first_difference(seen, runs)})")
    return [code for code, _ in found], phase_of([settled_edge(found, index) for index in range(len(found))],
                                                 clock_reference())


def settled_edge(found, index):
    """The last edge of a code run, or the one before it where the next load changes the quadrant
    or moves more than one code: such a load disturbs the blend just ahead of it."""
    code, times = found[index]
    if index + 1 < len(found) and len(times) > 1:
        following = found[index + 1][0]
        if following // 32 != code // 32 or min((following - code) % CODES, (code - following) % CODES) > 1:
            return times[-2]
    return times[-1]


def first_difference(seen, runs):
    for index, (a, b) in enumerate(zip(seen, runs)):
        if a != b:
            return index
    return min(len(seen), len(runs))


def table(t, out, outb, mix, window, latches, vdd, runs):
    """Unwrapped phases of out and outb for each run of the schedule."""
    codes, raw_out = table_phases(t, out, mix, window, latches, vdd, runs)
    _, raw_outb = table_phases(t, outb, mix, window, latches, vdd, runs)
    first = raw_out[0] - codes[0] * LSB
    # Codes run in order, so the ideal phase follows the index of the run and passes whole turns.
    steps = np.concatenate(([0], np.mod(np.diff(codes), CODES)))
    ideal = first + LSB * (codes[0] + np.cumsum(steps))
    out_phase = unwrap(raw_out, ideal)
    outb_phase = unwrap(raw_outb, out_phase + UI)
    return {"codes": [int(code) for code in codes], "out_s": [float(value) for value in out_phase],
            "outb_s": [float(value) for value in outb_phase]}


def turn_table(record):
    """Phases of codes 0..127 and the wrap back to code 0, from a full table run."""
    codes = record["codes"]
    if codes != list(range(CODES)) + [0]:
        raise MeasurementError("a full table runs through codes 0 to 127 and back to 0")
    return np.asarray(record["out_s"]), np.asarray(record["outb_s"])


def linearity(out_phase, outb_phase):
    """INL, smallest step, spacing and complement error from one turn and its wrap."""
    out_phase = np.asarray(out_phase, dtype=float)
    outb_phase = np.asarray(outb_phase, dtype=float)
    if out_phase.shape != (CODES + 1,) or outb_phase.shape != (CODES + 1,):
        raise MeasurementError(f"a turn needs {CODES + 1} phases, codes 0 to 127 and the wrap to 0")
    ideal = np.arange(CODES) * LSB
    figures = {}
    for name, phase in (("out", out_phase), ("outb", outb_phase)):
        deviation = phase[:CODES] - ideal
        deviation -= deviation.mean()
        figures[f"inl_{name}_ui"] = float(np.max(np.abs(deviation)) / UI)
        figures[f"step_min_{name}_lsb"] = float(np.min(np.diff(phase)) / LSB)
    figures["inl_ui"] = max(figures["inl_out_ui"], figures["inl_outb_ui"])
    figures["step_min_lsb"] = min(figures["step_min_out_lsb"], figures["step_min_outb_lsb"])
    complement = outb_phase[:CODES] - out_phase[:CODES] - UI
    figures["complement_error_ui"] = float(np.max(np.abs(complement)) / UI)
    figures["phase_spacing_error_ui"] = float(slice_spacing_error(out_phase[:CODES], outb_phase[:CODES]) / UI)
    figures["spacing_error_ui"] = max(figures["phase_spacing_error_ui"], figures["complement_error_ui"])
    figures["wrap_repeat_ps"] = float((out_phase[CODES] - PERIOD - out_phase[0]) * 1e12)
    return figures


def slice_spacing_error(out_phase, outb_phase):
    """Worst error of the eight sampling phases' spacing from 0.25 UI over every code.

    PI k runs at code c + 16k, so ph[k] is out at that code and ph[k + 4] its complement.
    """
    worst = 0.0
    for code in range(CODES):
        phases = []
        for source in (out_phase, outb_phase):
            for pi in range(4):
                turn, index = divmod(code + 16 * pi, CODES)
                phases.append(source[index] + turn * PERIOD)
        phases.append(phases[0] + PERIOD)
        worst = max(worst, float(np.max(np.abs(np.diff(phases) - UI / 4))))
    return worst


def table_figures(record):
    out_phase, outb_phase = turn_table(record)
    figures = linearity(out_phase, outb_phase)
    figures["codes"] = len({code for code in record["codes"] if 0 <= code < CODES})
    return figures


def compare_tables(first, second):
    """Worst phase difference between two table runs over the codes both measured, mean removed."""
    pairs = {}
    for record, slot in ((first, 0), (second, 1)):
        for code, out_phase, outb_phase in zip(record["codes"], record["out_s"], record["outb_s"]):
            entry = pairs.setdefault(code, [None, None])
            if entry[slot] is None:
                entry[slot] = (out_phase, outb_phase)
    common = sorted(code for code, value in pairs.items() if None not in value)
    if not common:
        raise MeasurementError("the two tables share no code")
    difference = np.array([[pairs[code][1][k] - pairs[code][0][k] for k in range(2)] for code in common])
    difference = np.mod(difference + PERIOD / 2, PERIOD) - PERIOD / 2
    difference -= difference[:, 0].mean()
    return {"codes_compared": len(common), "worst_phase_difference_ps": float(np.max(np.abs(difference)) * 1e12)}


# STEP RUNS

def zigzag(boundary, index):
    """Steps of 1, 2 and 3 codes down from a quadrant's first code and back, each at one launch
    turned with the crossing's index, then 4 codes down and back at every launch."""
    words = []
    for size in (1, 2, 3):
        launch = LAUNCH_KINDS[(index + size) % len(LAUNCH_KINDS)]
        words += [((boundary - size) % CODES, launch), (boundary % CODES, launch)]
    for launch in LAUNCH_KINDS:
        words += [((boundary - 4) % CODES, launch), (boundary % CODES, launch)]
    return words


def traverse(start, direction):
    """From one quadrant's first code to the next one's, four codes a word inside the quadrant.

    The walk starts two codes off the boundary, so it crosses the next one in the middle of a
    four-code step (30 to 34 going up, for example), with weight both leaving and joining, and
    then takes two codes back onto the boundary.
    """
    codes = [start + 2 * direction]
    codes += [codes[0] + 4 * direction * step for step in range(1, 9)]
    codes.append(start + 32 * direction)
    return [(code % CODES, LAUNCH_KINDS[index % len(LAUNCH_KINDS)]) for index, code in enumerate(codes)]


# Each run starts on a quadrant's first code, takes the steps across it, walks to the next crossing
# and takes the steps across that one: the crossings 32 and 64 going up, the wrap and 96 going down.
CROSSING_RUNS = {
    "cross_32_64": (32, zigzag(32, 0) + traverse(32, 1) + zigzag(64, 1)),
    "cross_0_96": (0, zigzag(0, 2) + traverse(0, -1) + zigzag(96, 3)),
}


def turn_sequence(start, step, words):
    return [((start + step * (index + 1)) % CODES, "nominal") for index in range(words)]


def state_file(start, sequence, bits):
    """d_state transitions: state 0 holds the start code, then one state a word, the last one held."""
    lines = []
    values = [start] + [code for code, _ in sequence]
    last = len(values) - 1
    for state, value in enumerate(values):
        outputs = " ".join(f"{bit}s" for bit in bits(state, value))
        lines.append(f"{state} {outputs} 0 -> {min(state + 1, last)}")
    return "\n".join(lines) + "\n"


def step_sources(folder, name, start, sequence, vdd, run_in=STEP_RUN_IN):
    """Clocks and the logic stand-in of a step run; returns the text and the stop time.

    Three state machines hold the code sequence, each launching on the clk_word fall with its
    own delay, and a fourth picks per word which of them drives the bus. The pick moves first,
    while every machine still holds the old code, so the bus never glitches between words.
    """
    folder = Path(folder)
    # A word after the last step, so that a crossing loaded in its last window still makes edges.
    tstop = run_in + WORD * (len(sequence) + 2) + 0.2e-9
    for kind in LAUNCHES:
        (folder / f"{name}_{kind}.states").write_text(
            state_file(start, sequence, lambda state, code: code_bits(code)))
    kinds = list(LAUNCHES)
    picks = ["nominal"] + [launch for _, launch in sequence]
    (folder / f"{name}_pick.states").write_text(
        state_file(start, sequence, lambda state, code: [int(picks[state] == kind) for kind in kinds]))

    half = vdd / 2
    lines = [lane_sources.clocks("behavioural", tstop), "",
             "* LOGIC STAND-IN: CODE BUS LAUNCHED ON THE FALL OF CLK_WORD",
             f"Vhold hold 0 PWL(0 {vdd:.6g} {run_in:.6g} {vdd:.6g} {run_in + 20e-12:.6g} 0)",
             "Aword [clk_word] [word_digital] bridge_in",
             "Ahold [hold] [hold_digital] bridge_in",
             "Aword_fall word_digital word_fall inverter",
             "Aground ground_digital pulldown",
             f".model bridge_in adc_bridge(in_low={half:.6g} in_high={half:.6g} "
             f"rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
             f".model inverter d_inverter(rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
             ".model pulldown d_pulldown(load=1e-15)",
             f".model gate_and d_and(rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
             f".model gate_or d_or(rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
             f".model bus_out dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={BUS_RAMP:.6g} t_fall={BUS_RAMP:.6g})"]
    for kind in kinds:
        delay = LAUNCHES[kind] - LAUNCH_OFFSET
        outputs = " ".join(f"{kind}_{bus}" for bus in BUS_NAMES)
        lines.append(f"A{kind} [ground_digital] word_fall hold_digital [{outputs}] machine_{kind}")
        lines.append(f".model machine_{kind} d_state(clk_delay={delay:.6g} reset_delay={DIGITAL_DELAY:g} "
                     f"state_file=\"{folder / f'{name}_{kind}.states'}\" reset_state=0)")
    lines.append(f"Apick [ground_digital] word_fall hold_digital [{' '.join(f'pick_{kind}' for kind in kinds)}] "
                 "machine_pick")
    lines.append(f".model machine_pick d_state(clk_delay={DIGITAL_DELAY:g} reset_delay={DIGITAL_DELAY:g} "
                 f"state_file=\"{folder / f'{name}_pick.states'}\" reset_state=0)")
    for bus in BUS_NAMES:
        for kind in kinds:
            lines.append(f"Aand_{kind}_{bus} [{kind}_{bus} pick_{kind}] {kind}_{bus}_picked gate_and")
        lines.append(f"Aor_{bus} [{' '.join(f'{kind}_{bus}_picked' for kind in kinds)}] {bus}_digital gate_or")
    lines.append(f"Abus [{' '.join(f'{bus}_digital' for bus in BUS_NAMES)}] "
                 f"[{' '.join(f'{bus}_source' for bus in BUS_NAMES)}] bus_out")
    plan = {"start": start, "sequence": [[code, launch] for code, launch in sequence], "run_in_s": run_in}
    (folder / f"{name}_plan.json").write_text(json.dumps(plan))
    return "\n".join(lines) + "\n", float(tstop)


def bus_steps(t, bus, word, vdd, start, after):
    """Code changes on the bus pins after a time, each with its launch after the clk_word fall
    before it, as (time, old code, new code, launch).

    The bits that move in one change cross vdd/2 within one bus ramp of each other. The bus
    must hold the start code at the given time.
    """
    t = np.asarray(t, dtype=float)
    held = decode([float(np.interp(after, t, bus[name])) for name in BUS_NAMES], vdd)
    if held != start:
        raise MeasurementError(f"the bus holds code {held} at {after:.5g} s, not the start code {start}")
    times = []
    for name in BUS_NAMES:
        times += [(time, name) for time in crossings(t, bus[name], vdd / 2, True) if time > after]
        times += [(time, name) for time in crossings(t, bus[name], vdd / 2, False) if time > after]
    times.sort()
    falls = crossings(t, word, vdd / 2, rising=False)
    changes = []
    group = []
    for time, name in times + [(np.inf, None)]:
        if group and time - group[0][0] > BUS_RAMP:
            changes.append(group)
            group = []
        if name is not None:
            group.append((time, name))
    steps = []
    old = start
    for group in changes:
        middle = float(np.mean([time for time, _ in group]))
        settled = middle + BUS_RAMP
        new = decode([float(np.interp(settled, t, bus[name])) for name in BUS_NAMES], vdd)
        if new is None:
            raise MeasurementError(f"the bus holds no valid code after the change at {middle:.5g} s")
        before = falls[falls < group[0][0]]
        if before.size == 0:
            raise MeasurementError(f"no clk_word fall before the bus change at {middle:.5g} s")
        steps.append((middle, old, new, middle - float(before[-1])))
        old = new
    return steps


def misplaced(edges, codes, reference, start, static):
    """Edges more than TOLERANCE from the static phase of both the code that made them and the
    code it replaced, and swallowed edges.

    codes holds the latched code behind each edge (None where the latch held no valid code,
    which counts as misplaced), and static maps a code to its phase from the table run. A gap
    of more than one and a half periods between two edges is a swallowed edge; a step of four
    codes legitimately stretches one cycle by 7.8 ps, more than the tolerance.
    """
    edges = np.asarray(edges, dtype=float)
    if len(codes) != edges.size:
        raise MeasurementError("every edge needs its latched code")
    current = previous = start
    count = 0
    worst = 0.0
    for index, (edge, code) in enumerate(zip(edges, codes)):
        if index and edge - edges[index - 1] > 1.5 * PERIOD:
            count += 1
        if code is None:
            count += 1
            continue
        if code != current:
            previous, current = current, code
        phase = phase_of(edge, reference)
        distance = min(float(circular_distance(phase, static[current])),
                       float(circular_distance(phase, static[previous])))
        worst = max(worst, distance)
        if distance > TOLERANCE:
            count += 1
    return count, worst


def off_code(edges, codes, reference, static):
    """Edges more than one code (1/64 UI) from the static phase of the code latched behind them,
    and the worst such distance.

    The static phase already holds the code's own error from the table, so this asks that a step
    moves every edge onto the table with at most one code of transient. An edge with no valid code
    behind it counts as well.
    """
    if len(codes) != len(edges):
        raise MeasurementError("every edge needs its latched code")
    count = 0
    worst = 0.0
    for edge, code in zip(edges, codes):
        if code is None:
            count += 1
            continue
        distance = float(circular_distance(phase_of(edge, reference), static[code]))
        worst = max(worst, distance)
        if distance > LSB:
            count += 1
    return count, worst


def pulse_widths(t, wave, vdd, start):
    """Widths of the complete high and low pulses after start, between 50% crossings."""
    rises = crossings(t, wave, vdd / 2, True)
    falls = crossings(t, wave, vdd / 2, False)
    turns = np.sort(np.concatenate((rises[rises > start], falls[falls > start])))
    return np.diff(turns)


def shortest_pulse(t, waves, vdd, start):
    widths = [pulse_widths(t, wave, vdd, start) for wave in waves]
    if any(width.size < 2 for width in widths):
        raise MeasurementError("a clock shows fewer than two complete pulses")
    return float(min(width.min() for width in widths))


def divider_slips(phase_rises, word_rises):
    """clk_word cycles that do not span exactly four ph0 cycles."""
    phase_rises = np.asarray(phase_rises, dtype=float)
    word_rises = np.asarray(word_rises, dtype=float)
    if word_rises.size < 2:
        raise MeasurementError("clk_word shows fewer than two rising edges")
    counts = [np.count_nonzero((phase_rises >= first) & (phase_rises < second))
              for first, second in zip(word_rises[:-1], word_rises[1:])]
    return int(sum(count != 4 for count in counts))


def first_edges(edges, codes, reference, steps, static, count=3):
    """Per step, the first edges made by the new code, against the old and new static phases."""
    rows = []
    for time, old, new, launch in steps:
        chosen = []
        for edge, code in zip(edges, codes):
            if edge <= time or (code != new and not chosen):
                continue
            if code != new or len(chosen) == count:
                break
            chosen.append(edge)
        if not chosen:
            raise MeasurementError(f"no edge from code {new} after the step at {time:.5g} s")
        phase = phase_of(chosen, reference)
        rows.append({"time_s": float(chosen[0]), "old": int(old), "new": int(new), "launch_s": float(launch),
                     "from_new_ps": [float(value) for value in signed(phase - static[new]) * 1e12],
                     "old_from_new_ps": float(signed(static[old] - static[new]) * 1e12)})
    return rows


def signed(difference):
    return np.mod(difference + PERIOD / 2, PERIOD) - PERIOD / 2


def static_phases(record, name):
    """Code to phase from a table record, first measurement of each code."""
    static = {}
    for code, value in zip(record["codes"], record[f"{name}_s"]):
        static.setdefault(code, float(np.mod(value, PERIOD)))
    return static


def step_run(raw, record, plan, vdd):
    """Figures of one step run against the table."""
    t = raw["time"]
    run_in = plan["run_in_s"]
    bus = {name: raw[f"bus_{name}"] for name in BUS_NAMES}
    latches = {name: raw[f"latch_{name}"] for name in LATCH_NODES}
    reference = clock_reference()
    steps = bus_steps(t, bus, raw["word"], vdd, plan["start"], SETTLE)
    sent = [(code, launch) for code, launch in plan["sequence"]]
    made = [new for _, _, new, _ in steps]
    if made != [code for code, _ in sent]:
        raise MeasurementError(f"the bus took codes {made} where {[code for code, _ in sent]} were planned")
    if steps[0][0] < run_in:
        raise MeasurementError("the first step came before the run-in ended")
    figures = {"steps": len(steps)}
    rows = {}
    for name, wave in (("out", raw["ph"]), ("outb", raw["phb"])):
        edges = crossings(t, wave, vdd / 2, True)
        edges = edges[edges > run_in]
        static = static_phases(record, name)
        codes = edge_codes(t, edges, raw["mix"], raw["win"], latches, vdd)
        count, worst = misplaced(edges, codes, reference, plan["start"], static)
        figures[f"misplaced_{name}"] = count
        figures[f"worst_edge_{name}_ps"] = worst * 1e12
        count, worst = off_code(edges, codes, reference, static)
        figures[f"off_code_{name}"] = count
        figures[f"off_code_worst_{name}_ps"] = worst * 1e12
        rows[name] = first_edges(edges, codes, reference, steps, static)
    figures["misplaced_edges"] = figures["misplaced_out"] + figures["misplaced_outb"]
    figures["off_code_edges"] = figures["off_code_out"] + figures["off_code_outb"]
    waves = [raw[name] for name in ("out", "outb", "ph", "phb", "word")]
    figures["shortest_pulse_s"] = shortest_pulse(t, waves, vdd, run_in)
    phase_rises = crossings(t, raw["ph"], vdd / 2, True)
    word_rises = crossings(t, raw["word"], vdd / 2, True)
    figures["divider_slips"] = divider_slips(phase_rises[phase_rises > run_in], word_rises[word_rises > run_in])
    launches = {}
    for (time, old, new, launch), (_, kind) in zip(steps, sent):
        launches.setdefault(kind, []).append(launch)
    figures["launch_s"] = {kind: [min(values), max(values)] for kind, values in launches.items()}
    figures["static_offset_s"] = max(
        held_offset(crossings(t, wave, vdd / 2, True), reference, static_phases(record, name)[plan["start"]],
                    steps[0][0]) for name, wave in (("out", raw["ph"]), ("outb", raw["phb"])))
    return figures, [dict(row, launch=kind) for row, (_, kind) in zip(rows["out"], sent)], rows["outb"]


def held_offset(edges, reference, static, first_step, periods=4):
    """Worst distance of the start code's last edges before the first step from its table phase."""
    edges = np.asarray(edges, dtype=float)
    held = edges[(edges > first_step - periods * PERIOD) & (edges < first_step)]
    if held.size == 0:
        raise MeasurementError(f"no edge of the start code in the {periods} periods before the first step")
    return float(np.max(np.abs(signed(phase_of(held, reference) - static))))


def combine(results):
    """Bench figures over every step run."""
    if not results:
        raise MeasurementError("no step run to combine")
    launches = {}
    for result in results:
        for kind, (low, high) in result["launch_s"].items():
            entry = launches.setdefault(kind, [low, high])
            launches[kind] = [min(entry[0], low), max(entry[1], high)]
    return {"shortest_pulse_ps": min(result["shortest_pulse_s"] for result in results) * 1e12,
            "misplaced_edges": sum(result["misplaced_edges"] for result in results),
            "divider_slips": sum(result["divider_slips"] for result in results),
            "worst_edge_ps": max(max(result["worst_edge_out_ps"], result["worst_edge_outb_ps"]) for result in results),
            "off_code_edges": sum(result["off_code_edges"] for result in results),
            "off_code_worst_ps": max(max(result["off_code_worst_out_ps"], result["off_code_worst_outb_ps"])
                                     for result in results),
            "static_offset_ps": max(result["static_offset_s"] for result in results) * 1e12,
            "steps": sum(result["steps"] for result in results),
            "launch_ps": {kind: [value * 1e12 for value in pair] for kind, pair in launches.items()}}


# COMMANDS

def raw_vectors(path, names):
    raw = read_raw(path)
    return {name: raw[name] for name in names}


TABLE_VECTORS = ["time", "ph", "phb", "mix", "win"] + [f"latch_{name}" for name in LATCH_NODES]
STEP_VECTORS = TABLE_VECTORS + ["out", "outb", "word"] + [f"bus_{name}" for name in BUS_NAMES]


def _probe_sources(arguments):
    Path(arguments.output).write_text(probe_sources(arguments.vdd))
    print(f"tstop = {PROBE_TSTOP:.6g}")


def _table_sources(arguments):
    raw = raw_vectors(arguments.probe, ["time", "win"])
    openings = window_openings(raw["time"], raw["win"], arguments.vdd)
    rise_phase = word_rise_phase(openings)
    codes = None if arguments.codes is None else [int(code) for code in arguments.codes.split(",")]
    words = table_schedule(codes, arguments.dwell)
    text, tstop = table_sources(arguments.vdd, rise_phase, words)
    Path(arguments.output).write_text(text)
    Path(arguments.schedule).write_text(json.dumps({"words": words, "openings_s": openings,
                                                    "word_rise_s": rise_phase}))
    print(f"tstop = {tstop:.6g}")


def _table(arguments):
    raw = raw_vectors(arguments.raw, TABLE_VECTORS)
    schedule = json.loads(Path(arguments.schedule).read_text())
    latches = {name: raw[f"latch_{name}"] for name in LATCH_NODES}
    record = table(raw["time"], raw["ph"], raw["phb"], raw["mix"], raw["win"], latches, arguments.vdd,
                   expected_runs(schedule["words"]))
    Path(arguments.output).write_text(json.dumps(record))
    if arguments.figures:
        figures = table_figures(record)
        for name in ("inl_ui", "inl_out_ui", "inl_outb_ui"):
            print(f"{name} = {figures[name]:.4f}")
        for name in ("step_min_lsb", "step_min_out_lsb", "step_min_outb_lsb"):
            print(f"{name} = {figures[name]:.3f}")
        print(f"codes = {figures['codes']}")
        for name in ("spacing_error_ui", "phase_spacing_error_ui", "complement_error_ui"):
            print(f"{name} = {figures[name]:.4f}")
        print(f"wrap_repeat_ps = {figures['wrap_repeat_ps']:.3f}")


def _compare(arguments):
    result = compare_tables(json.loads(Path(arguments.first).read_text()),
                            json.loads(Path(arguments.second).read_text()))
    print(f"codes_compared = {result['codes_compared']}")
    print(f"worst_phase_difference_ps = {result['worst_phase_difference_ps']:.3f}")


def _step_sources(arguments):
    if arguments.crossings is not None:
        if arguments.crossings not in CROSSING_RUNS:
            raise MeasurementError(f"no crossing run {arguments.crossings}")
        start, sequence = CROSSING_RUNS[arguments.crossings]
    else:
        start = arguments.start
        sequence = turn_sequence(start, arguments.step, arguments.words)
    text, tstop = step_sources(arguments.folder, arguments.name, start, sequence, arguments.vdd)
    Path(arguments.folder, f"{arguments.name}_sources.sp").write_text(text)
    print(f"tstop = {tstop:.6g}")


def _step(arguments):
    raw = raw_vectors(arguments.raw, STEP_VECTORS)
    record = json.loads(Path(arguments.table).read_text())
    plan = json.loads(Path(arguments.plan).read_text())
    figures, out_rows, outb_rows = step_run(raw, record, plan, arguments.vdd)
    Path(arguments.output).write_text(json.dumps({"figures": figures, "first_out": out_rows,
                                                  "first_outb": outb_rows}))


def _steps(arguments):
    results = [json.loads(Path(path).read_text()) for path in arguments.results]
    total = combine([result["figures"] for result in results])
    print(f"shortest_pulse_ps = {total['shortest_pulse_ps']:.2f}")
    print(f"misplaced_edges = {total['misplaced_edges']}")
    print(f"divider_slips = {total['divider_slips']}")
    print(f"step_worst_edge_ps = {total['worst_edge_ps']:.2f}")
    print(f"off_code_edges = {total['off_code_edges']}")
    print(f"off_code_worst_ps = {total['off_code_worst_ps']:.2f}")
    print(f"step_static_offset_ps = {total['static_offset_ps']:.2f}")
    print(f"steps = {total['steps']}")
    for kind, (low, high) in sorted(total["launch_ps"].items()):
        print(f"launch_{kind}_min_ps = {low:.1f}")
        print(f"launch_{kind}_max_ps = {high:.1f}")
    if arguments.evidence:
        rows = []
        for path, result in zip(arguments.results, results):
            for row in result["first_out"]:
                edges = ", ".join(f"{value:+6.2f}" for value in row["from_new_ps"])
                rows.append(f"{Path(path).stem} {row['old']:>3} to {row['new']:>3} {row['launch']:<8} "
                            f"launch {row['launch_s'] * 1e12:5.1f} ps: old code at {row['old_from_new_ps']:+6.2f} ps, "
                            f"first edges at {edges} ps from the new code")
        Path(arguments.evidence).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pi_bench")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("probe-sources", help="sources of the window probe")
    command.add_argument("output")
    command.add_argument("--vdd", type=float, required=True)
    command.set_defaults(run=_probe_sources)

    command = commands.add_parser("table-sources", help="sources of a table run, timed from the probe")
    command.add_argument("probe")
    command.add_argument("output")
    command.add_argument("schedule")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--codes", help="codes after the run-in, with commas; a full turn by default")
    command.add_argument("--dwell", type=int, default=DWELL, help="words a code")
    command.set_defaults(run=_table_sources)

    command = commands.add_parser("table", help="phase of each code from a table run")
    command.add_argument("raw")
    command.add_argument("schedule")
    command.add_argument("output")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--figures", action="store_true", help="print the linearity of a full turn")
    command.set_defaults(run=_table)

    command = commands.add_parser("compare", help="worst phase difference of two tables")
    command.add_argument("first")
    command.add_argument("second")
    command.set_defaults(run=_compare)

    command = commands.add_parser("step-sources", help="clocks and logic stand-in of a step run")
    command.add_argument("folder")
    command.add_argument("name")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--crossings", help="a crossing run: " + ", ".join(CROSSING_RUNS))
    command.add_argument("--start", type=int, default=0)
    command.add_argument("--step", type=int, default=4, help="codes a word through the turns")
    command.add_argument("--words", type=int, default=64)
    command.set_defaults(run=_step_sources)

    command = commands.add_parser("step", help="figures of one step run against the table")
    command.add_argument("raw")
    command.add_argument("table")
    command.add_argument("plan")
    command.add_argument("output")
    command.add_argument("--vdd", type=float, required=True)
    command.set_defaults(run=_step)

    command = commands.add_parser("steps", help="bench figures over every step run")
    command.add_argument("results", nargs="+")
    command.add_argument("--evidence", help="file for the first edge after each step")
    command.set_defaults(run=_steps)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (MeasurementError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"pi_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
