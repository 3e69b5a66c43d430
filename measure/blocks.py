import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from measure import lane_sources
from measure.netlist_count import count as count_finfets
from measure.netlist_count import logical_lines
from measure.netlist_count import parse as parse_subcircuits
from measure.noise import read_spectrum, window_rms
from measure.patterns import nrz_points, pwl_source, ramp_time
from measure.raw import read_raw

UI = lane_sources.UI
PERIOD = lane_sources.CLOCK_PERIOD
EDGE = lane_sources.EDGE_20_80
COMMON_MODE = lane_sources.COMMON_MODE
PAD = lane_sources.PAD
BOLTZMANN = 1.380649e-23

# PULSE RUN
# The small responses go first, so that the victim's slow tail lands on nothing.
PULSES = (("next", "b", "far"), ("fext", "a", "near"), ("victim", "v", "near"))
PULSE_AMPLITUDE = lane_sources.OPEN_SWING_PP / 2    # one symbol from idle, open circuit
PULSE_FIRST = 250e-12
PULSE_SPACING = 26 * UI
RESPONSE_LENGTH = 3e-9
GRID = 1e-12
BASELINE = (50e-12, 200e-12)
BASELINE_FLAT = 20e-6                               # V of drift allowed before the first pulse

# SAMPLER RUNS
CLOCK_START = 200e-12
INPUT_CHANGE = 160e-12       # after the clock source's rise, once the decision is latched
INPUT_RAMP = 20e-12
STEP_RAMP = 4e-12
READ_DELAY = 230e-12         # after the clock pin's rise; the SR latch holds the decision
PIN_SEARCH = 100e-12
SAMPLER_CODES = (64, 60, 68)
PRESET_INPUT = 0.05
CLOCK_TO_Q_INPUT = 0.05
OFFSET_RANGE = 0.048
# Offset sweeps: code, direction. A sweep up follows a low decision and one down a high decision.
OFFSET_SWEEPS = ((64, "up"), (64, "down"), (60, "up"), (68, "up"))
STEP_AMPLITUDE = 0.02
STEP_FRACTIONS = (0.1, 0.5, 0.9)
STEP_RANGE = (-20e-12, 100e-12)
# Trial values of each round: the first spans the range, each later one splits the last bracket.
OFFSET_ROUNDS = (7, 7, 7)
TIMING_ROUNDS = (7, 7, 7)
SAMPLER_ROUNDS = tuple(("offset", n) for n in range(len(OFFSET_ROUNDS))) + \
    tuple(("timing", n) for n in range(len(TIMING_ROUNDS)))
LATCH_START = 0.9            # share of vdd at which a latch node is taken to start regenerating

# PI RUN
PI_RUN_IN = 6e-9            # code 0 until the output stage's duty correction has settled
WORD_PERIOD = 500e-12
WORD_RISE = 90e-12
WORD_HIGH = 140e-12
WORD_EDGE = 15e-12
BUS_DELAY = 20e-12           # after the clk_word fall, as from a flop on that edge
PI_CODES = tuple(range(33))
PI_SETTLED_BLEND = 2         # phase read on the second blend after the load
LATCH_NODES = ("odd_sel", "even_sel", "b4", "b3", "b2", "b1", "b0")
BUS_NAMES = ("sel1", "sel0", "wt4", "wt3", "wt2", "wt1", "wt0")


class MeasurementError(ValueError):
    pass


# WAVEFORM HELPERS

def crossings(t, wave, level, rising):
    """Linear-interpolated times where wave crosses level in one direction."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if rising:
        index = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    else:
        index = np.flatnonzero((wave[:-1] > level) & (wave[1:] <= level))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def window_mean(t, wave, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, wave)
    return float(np.trapezoid(values, times) / (end - start))


def pwl_points(events, initial):
    """PWL corners from (time, ramp, value) events in time order."""
    points = [(0.0, initial)]
    level = initial
    for time, ramp, value in events:
        if value == level:
            continue
        if time <= points[-1][0]:
            raise ValueError(f"input events overlap at {time:.4g} s")
        points.append((time, level))
        points.append((time + ramp, value))
        level = value
    return points


def finish(points, tstop):
    if points[-1][0] < tstop:
        points.append((tstop, points[-1][1]))
    return points


# PULSE RUN

def pulse_starts():
    return {name: PULSE_FIRST + index * PULSE_SPACING for index, (name, _, _) in enumerate(PULSES)}


def pulse_tstop():
    return max(pulse_starts().values()) + RESPONSE_LENGTH + 20e-12


def pulse_sources():
    tstop = pulse_tstop()
    lines = []
    for name, pair, source_end in PULSES:
        start = pulse_starts()[name]
        load_end = "far" if source_end == "near" else "near"
        source = f"tx_{pair}"
        lines.append(f"* PAIR {pair.upper()}, ONE UI FROM IDLE, SENT FROM THE {source_end.upper()} END")
        for leg, sign in (("p", 1), ("n", -1)):
            points = nrz_points([0, 1, 0], start - UI, UI, COMMON_MODE,
                                COMMON_MODE + sign * PULSE_AMPLITUDE / 2, EDGE)
            lines.append(pwl_source(f"V{source}_{leg}", f"{source}_{leg}", "0", finish(points, tstop)).rstrip())
            lines.append(f"R{source}_{leg} {source}_{leg} {source_end}_{pair}{leg} 50")
            lines.append(f"C{source}_{leg} {source_end}_{pair}{leg} 0 {PAD:.4g}")
        if pair != "v":
            for leg in "pn":
                lines.append(f"Rterm_{pair}{leg} {load_end}_{pair}{leg} term_cm 50")
                lines.append(f"Cpad_{pair}{leg} {load_end}_{pair}{leg} 0 {PAD:.4g}")
    lines.append(f"Vterm_cm term_cm 0 {COMMON_MODE}")
    return "\n".join(lines) + "\n"


def pulse_responses(t, vin):
    """Baseline-free responses on the uniform grid, each from the 50% point of its pulse's rising edge."""
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if t.size < 2 or vin.shape != t.shape or np.any(np.diff(t) <= 0):
        raise MeasurementError("the pulse run has no usable time axis")
    starts = pulse_starts()
    if t[0] > BASELINE[0] or t[-1] < max(starts.values()) + RESPONSE_LENGTH:
        raise MeasurementError(f"the pulse run covers {t[0]:.4g} to {t[-1]:.4g} s, short of the responses")
    quiet = (t >= BASELINE[0]) & (t <= BASELINE[1])
    if np.count_nonzero(quiet) < 2:
        raise MeasurementError("the pulse run has no points before the first pulse")
    if np.ptp(vin[quiet]) > BASELINE_FLAT:
        raise MeasurementError(f"inp - inn moves by {np.ptp(vin[quiet]) * 1e3:.3g} mV before the first pulse")
    baseline = float(np.mean(vin[quiet]))
    count = int(round(RESPONSE_LENGTH / GRID)) + 1
    responses = {}
    for name, _, _ in PULSES:
        grid = starts[name] + GRID * np.arange(count)
        responses[name] = np.interp(grid, t, vin) - baseline
    return responses


def peak(wave):
    """The sample of largest magnitude, with its sign."""
    wave = np.asarray(wave, dtype=float)
    return float(wave[np.argmax(np.abs(wave))])


# SAMPLER RUNS

def clock_source_rise(cycle):
    return CLOCK_START + ramp_time(EDGE) / 2 + cycle * PERIOD


def clock_source():
    ramp = ramp_time(EDGE)
    return (f"Vclk clk_source 0 PULSE(0 {{vdd}} {CLOCK_START:.6g} {ramp:.6g} {ramp:.6g} "
            f"{PERIOD / 2 - ramp:.6g} {PERIOD:.6g})")


# The sampler remembers its last decision: at the slow corner a high decision lowers the next
# one's chance of going high by about 1 mV of input. Each sweep therefore starts from a preset
# decision and walks toward the trip, and only its first change counts, so both trials that
# bracket the trip follow the same decision. The trip after a low decision and the trip after a
# high one are both measured at code 64, and the offset is their mean.

def offset_trials(state, round_index):
    trials = []
    if round_index == 0:
        trials += [{"kind": "preset", "code": 64, "level": -PRESET_INPUT},
                   {"kind": "clock_to_q", "code": 64, "level": CLOCK_TO_Q_INPUT},
                   {"kind": "clock_to_q", "code": 64, "level": -CLOCK_TO_Q_INPUT}]
    for code, direction in OFFSET_SWEEPS:
        key = f"{code}/{direction}"
        if round_index == 0:
            levels = list(np.linspace(-OFFSET_RANGE, OFFSET_RANGE, OFFSET_ROUNDS[0]))
        else:
            low, high = state["offset"][key]
            levels = inner_points(low, high, OFFSET_ROUNDS[round_index])
        if direction == "down":
            levels = levels[::-1]
        preset = -PRESET_INPUT if direction == "up" else PRESET_INPUT
        trials.append({"kind": "preset", "code": code, "level": preset})
        trials += [{"kind": "level", "code": code, "sweep": key, "level": float(level)} for level in levels]
    return trials


def timing_trials(state, round_index):
    """Steps across the trip, walked from late to early after a low decision."""
    offset = state_trip(state, "64/up")
    trials = []
    for fraction in STEP_FRACTIONS:
        if round_index == 0:
            times = list(np.linspace(STEP_RANGE[0], STEP_RANGE[1], TIMING_ROUNDS[0]))
        else:
            low, high = state["timing"][str(fraction)]
            times = inner_points(low, high, TIMING_ROUNDS[round_index])
        before = offset - fraction * STEP_AMPLITUDE
        after = offset + (1 - fraction) * STEP_AMPLITUDE
        trials.append({"kind": "preset", "code": 64, "level": -PRESET_INPUT})
        trials += [{"kind": "step", "code": 64, "fraction": fraction, "before": before, "after": after,
                    "time": float(time)} for time in times[::-1]]
    return trials


def inner_points(low, high, count):
    return [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]


def state_trip(state, key):
    low, high = state["offset"][key]
    return (low + high) / 2


def trip_point(state, code):
    """Trip of a code after a low decision, or at code 64 the mean over both histories."""
    if code == 64:
        return (state_trip(state, "64/up") + state_trip(state, "64/down")) / 2
    return state_trip(state, f"{code}/up")


def sampler_sources(trials, vdd):
    """Clock, input and trim sources for one trial a clock cycle, and the run's stop time."""
    tstop = clock_source_rise(len(trials)) + 20e-12
    input_events = []
    trim_events = []
    for cycle, trial in enumerate(trials):
        change = clock_source_rise(cycle - 1) + INPUT_CHANGE if cycle else 0.0
        input_events.append((change, INPUT_RAMP, trial.get("before", trial.get("level"))))
        trim_events.append((change, INPUT_RAMP, trial["code"]))
        if trial["kind"] == "step":
            input_events.append((clock_source_rise(cycle) + trial["time"], STEP_RAMP, trial["after"]))
    level = finish(pwl_points(input_events[1:], input_events[0][2]), tstop)
    lines = [clock_source()]
    for name, sign in (("inp", 1), ("inn", -1)):
        points = [(time, COMMON_MODE + sign * value / 2) for time, value in level]
        lines.append(pwl_source(f"V{name}", f"{name}_source", "0", points).rstrip())
    for position in range(6, -1, -1):
        bits = [(time, ramp, vdd * ((code >> position) & 1)) for time, ramp, code in trim_events]
        points = finish(pwl_points(bits[1:], bits[0][2]), tstop)
        lines.append(pwl_source(f"Vtrim{position}", f"trim{position}", "0", points).rstrip())
    return "\n".join(lines) + "\n", tstop


def cycle_pins(t, clock, cycles, vdd):
    """Clock pin 50% rise of each trial, matched to the bench source's rise."""
    rises = crossings(t, clock, vdd / 2, rising=True)
    pins = []
    for cycle in range(cycles):
        source = clock_source_rise(cycle)
        found = rises[(rises >= source) & (rises < source + PIN_SEARCH)]
        if found.size != 1:
            raise MeasurementError(f"clock pin has {found.size} rises within {PIN_SEARCH * 1e12:.0f} ps "
                                   f"of the source edge of cycle {cycle}")
        pins.append(float(found[0]))
    return np.array(pins)


def decisions(t, outp, outn, pins, vdd):
    """outp high or low just before the next clock edge; both outputs must be at opposite rails."""
    values = []
    for cycle, pin in enumerate(pins):
        high = float(np.interp(pin + READ_DELAY, t, outp))
        low = float(np.interp(pin + READ_DELAY, t, outn))
        if abs(high - low) < 0.8 * vdd:
            raise MeasurementError(f"no decision in cycle {cycle}: outp {high:.3f} V, outn {low:.3f} V")
        values.append(1 if high > low else 0)
    return values


def first_change(outcomes, start):
    """Index of the first decision that differs from start, in sweep order."""
    outcomes = list(outcomes)
    if any(outcome not in (0, 1) for outcome in outcomes):
        raise MeasurementError("decisions must be 0 or 1")
    if not outcomes or outcomes[0] != start:
        raise MeasurementError("the sweep starts beyond the trip")
    if all(outcome == start for outcome in outcomes):
        raise MeasurementError("the trip lies beyond the end of the sweep")
    return next(index for index, outcome in enumerate(outcomes) if outcome != start)


def sweep_bracket(values, outcomes, start):
    """The two trial values around the first change, in the order (decided 0, decided 1)."""
    if len(values) != len(outcomes) or len(values) < 2:
        raise MeasurementError("a sweep needs matching values and decisions, at least two")
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("sweep values must move one way")
    change = first_change(outcomes, start)
    pair = (values[change - 1], values[change])
    return pair if start == 0 else pair[::-1]


def update_brackets(state, kind, trials, outcomes, pins):
    """Narrow each sweep from one round's decisions.

    The previous bracket's ends stand at both ends of the new sweep. A step time is set against
    the bench source's edge, but the clock pin's delay moves by a few tenths of a ps with the data,
    so each end of a timing bracket also keeps its time against the pin edge of its own cycle.
    """
    if kind == "offset":
        for code, direction in OFFSET_SWEEPS:
            key = f"{code}/{direction}"
            chosen = [(trial["level"], outcome) for trial, outcome in zip(trials, outcomes)
                      if trial["kind"] == "level" and trial["sweep"] == key]
            values = [value for value, _ in chosen]
            found = [outcome for _, outcome in chosen]
            start = 0 if direction == "up" else 1
            if key in state["offset"]:
                low, high = state["offset"][key]
                ends = (low, high) if direction == "up" else (high, low)
                values, found = [ends[0]] + values + [ends[1]], [start] + found + [1 - start]
            state["offset"][key] = list(sweep_bracket(values, found, start))
        return
    for fraction in STEP_FRACTIONS:
        chosen = [(trial["time"], outcome, trial["time"] + clock_source_rise(cycle) - pins[cycle])
                  for cycle, (trial, outcome) in enumerate(zip(trials, outcomes))
                  if trial["kind"] == "step" and trial["fraction"] == fraction]
        values = [value for value, _, _ in chosen]
        found = [outcome for _, outcome, _ in chosen]
        against_pin = [value for _, _, value in chosen]
        key = str(fraction)
        if key in state["timing"]:
            early, late = state["timing"][key]
            pin_early, pin_late = state["timing_pin"][key]
            values, found = [late] + values + [early], [0] + found + [1]
            against_pin = [pin_late] + against_pin + [pin_early]
        if len(values) < 2 or np.any(np.diff(values) >= 0):
            raise MeasurementError("step times must fall through a sweep")
        change = first_change(found, 0)
        state["timing"][key] = [values[change], values[change - 1]]
        state.setdefault("timing_pin", {})[key] = [against_pin[change], against_pin[change - 1]]


def clock_to_q(t, outp, outn, pin, decision, vdd):
    """Clock pin rise to the later of the two outputs' 50% crossings."""
    window = (pin, pin + PERIOD - 20e-12)
    rising, falling = (outp, outn) if decision else (outn, outp)
    up = crossings(t, rising, vdd / 2, rising=True)
    down = crossings(t, falling, vdd / 2, rising=False)
    up = up[(up > window[0]) & (up < window[1])]
    down = down[(down > window[0]) & (down < window[1])]
    if up.size != 1 or down.size != 1:
        raise MeasurementError(f"outputs of the decision at {pin:.4g} s do not switch once each")
    return float(max(up[0], down[0]) - pin)


def integration_phase(t, latp, latn, xp, xn, current, pins, vdd):
    """Window, mean tail current and mean integrating-node voltage of each evaluation.

    The window runs from the clock pin's 50% rise until a latch node has fallen to LATCH_START of
    vdd, where regeneration takes over from integration. The tail current is taken as the input
    pair's sum: the tail device's own current also carries the first discharge of the tail node.
    """
    rows = []
    lower = np.minimum(latp, latn)
    for pin in pins:
        falls = crossings(t, lower, LATCH_START * vdd, rising=False)
        falls = falls[(falls > pin) & (falls < pin + PERIOD / 2)]
        if falls.size == 0:
            raise MeasurementError(f"the latch does not regenerate after the clock edge at {pin:.4g} s")
        end = float(falls[0])
        rows.append((end - pin, window_mean(t, current, pin, end), window_mean(t, (xp + xn) / 2, pin, end)))
    rows = np.array(rows)
    if np.any(rows[:, 1] <= 0):
        raise MeasurementError("the tail current is not positive while integrating")
    return {"window_s": float(rows[:, 0].mean()), "current_a": float(rows[:, 1].mean()),
            "drain_v": float(rows[:, 2].mean())}


def plan_round(state, round_number):
    """Trials of the next round, kept in the state for the reading that follows the run."""
    if len(state["rounds"]) != round_number - 1:
        raise MeasurementError(f"round {round_number} follows {len(state['rounds'])} finished rounds")
    kind, index = SAMPLER_ROUNDS[round_number - 1]
    trials = offset_trials(state, index) if kind == "offset" else timing_trials(state, index)
    state["rounds"][str(round_number)] = {"kind": kind, "trials": trials}
    return trials


def record_round(state, round_number, pins, outcomes):
    kind, _ = SAMPLER_ROUNDS[round_number - 1]
    record = state["rounds"][str(round_number)]
    trials = record["trials"]
    if len(pins) != len(trials) or len(outcomes) != len(trials):
        raise MeasurementError(f"round {round_number} has {len(trials)} trials, {len(pins)} clock edges "
                               f"and {len(outcomes)} decisions")
    for cycle, (trial, outcome) in enumerate(zip(trials, outcomes)):
        if trial["kind"] in ("preset", "clock_to_q") and outcome != int(trial["level"] > 0):
            raise MeasurementError(f"cycle {cycle} decided {outcome} on {trial['level'] * 1e3:.0f} mV")
    record["decisions"] = list(outcomes)
    record["pin_delay_s"] = [float(pin - clock_source_rise(cycle)) for cycle, pin in enumerate(pins)]
    update_brackets(state, kind, trials, outcomes, pins)


def read_sampler_round(state, round_number, raw, vdd):
    kind, _ = SAMPLER_ROUNDS[round_number - 1]
    trials = state["rounds"][str(round_number)]["trials"]
    t = raw["time"]
    pins = cycle_pins(t, raw["clk"], len(trials), vdd)
    outcomes = decisions(t, raw["outp"], raw["outn"], pins, vdd)
    record_round(state, round_number, pins, outcomes)
    if round_number == 1:
        state["clock_to_q_s"] = [clock_to_q(t, raw["outp"], raw["outn"], pins[cycle], outcomes[cycle], vdd)
                                 for cycle, trial in enumerate(trials) if trial["kind"] == "clock_to_q"]
    if kind == "offset" and round_number == len(OFFSET_ROUNDS):
        chosen = [pins[cycle] for cycle, trial in enumerate(trials)
                  if trial["kind"] == "level" and trial["code"] == 64]
        state["integration"] = integration_phase(t, raw["latp"], raw["latn"], raw["xp"], raw["xn"],
                                                 raw["ipair"], np.array(chosen), vdd)
    return state


def sampler_figures(state):
    """Trip point, sampling instant, aperture, clock to output and trim step from the finished search."""
    if len(state["rounds"]) != len(SAMPLER_ROUNDS) or "timing_pin" not in state:
        raise MeasurementError(f"{len(state['rounds'])} of {len(SAMPLER_ROUNDS)} sampler rounds ran")
    instants = {}
    for fraction in STEP_FRACTIONS:
        low, high = state["timing_pin"][str(fraction)]
        instants[fraction] = (low + high) / 2
    aperture = instants[min(STEP_FRACTIONS)] - instants[max(STEP_FRACTIONS)]
    if aperture <= 0:
        raise MeasurementError("the 10% point of the sampling window does not follow the 90% point")
    figures = {"offset_v": trip_point(state, 64),
               "hysteresis_v": state_trip(state, "64/down") - state_trip(state, "64/up"),
               "sampling_delay_s": instants[0.5],
               "aperture_s": aperture,
               "clk_to_q_s": max(state["clock_to_q_s"])}
    low, high = min(SAMPLER_CODES), max(SAMPLER_CODES)
    figures["trim_step_v"] = (trip_point(state, high) - trip_point(state, low)) / (high - low)
    return figures


# NOISE FIXTURE

def subcircuit_lines(text, name):
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name), None)
    if start is None:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    end = next((index for index in range(start, len(lines)) if lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    return lines[start], lines[start + 1:end]


def integration_devices(text):
    """Tail, input pair, latch pair and parameter lines of the sampler, found by their connections."""
    header, body = subcircuit_lines(text, "sampler")
    ports = [word.lower() for word in header.split()[2:]]
    for port in ("inp", "inn", "clk", "vss"):
        if port not in ports:
            raise MeasurementError(f"the sampler has no port {port}")
    parameters = [line for line in body if line.split()[0].lower() == ".param"]
    devices = []
    for line in body:
        words = line.split()
        if words[0][0].lower() == "n":
            if len(words) < 6:
                raise MeasurementError(f"short FinFET line in the sampler: {line}")
            devices.append({"name": words[0], "drain": words[1].lower(), "gate": words[2].lower(),
                            "source": words[3].lower(), "bulk": words[4].lower(), "model": words[5],
                            "rest": " ".join(words[6:])})

    def single(matches, role):
        if len(matches) != 1:
            raise MeasurementError(f"expected one {role} in the sampler, found {len(matches)}")
        return matches[0]

    positive = single([d for d in devices if d["gate"] == "inp"], "device on inp")
    negative = single([d for d in devices if d["gate"] == "inn"], "device on inn")
    if positive["source"] != negative["source"]:
        raise MeasurementError("the input pair does not share a tail node")
    tail = single([d for d in devices if d["drain"] == positive["source"] and d["gate"] == "clk"], "tail")
    latch = [d for d in devices if d["source"] in (positive["drain"], negative["drain"])
             and d["model"].lower().startswith("nmos") and d not in (positive, negative)]
    if len(latch) != 2:
        raise MeasurementError(f"expected a latch pair on the integrating nodes, found {len(latch)} devices")
    return {"parameters": parameters, "tail": tail, "positive": positive, "negative": negative,
            "latch": latch}


def device_line(device, drain, gate, source, bulk):
    return f"{device['name']} {drain} {gate} {source} {bulk} {device['model']} {device['rest']}"


def noise_deck(netlist_text, header, integration, common_mode):
    """The integration phase alone, biased at the mean evaluation current, for .noise."""
    parts = integration_devices(netlist_text)
    positive, negative, tail = parts["positive"], parts["negative"], parts["tail"]
    latch_on_positive = next(d for d in parts["latch"] if d["source"] == positive["drain"])
    latch_on_negative = next(d for d in parts["latch"] if d["source"] == negative["drain"])
    parameters = "\n".join(parts["parameters"])
    window = integration["window_s"]
    lines = [
        "prelock model bench, sampler integration phase for .noise",
        f".include {header}",
        "",
        "* INPUT PAIR AND TAIL, FROM THE SAMPLER",
        ".subckt sampler_integration inp inn gate xp xn vss",
        parameters,
        device_line(tail, "tail", "gate", "vss", "vss"),
        device_line(positive, "xp", "inp", "tail", "vss"),
        device_line(negative, "xn", "inn", "tail", "vss"),
        ".ends",
        "",
        "* LATCH PAIR, PRECHARGED, WHOSE SOURCE CAPACITANCE LOADS THE INTEGRATING NODES",
        ".subckt sampler_latch_side side top vss",
        parameters,
        device_line(latch_on_positive, "top", "top", "side", "vss"),
        ".ends",
        "",
        "* BIAS",
        "* The drains sit at their mean over the integration window through inductors, which are",
        "* noiseless, and the tail gate is searched for the mean tail current of that window.",
        "Vsupply vdd 0 {vdd}",
        "Vgate gate 0 {vdd}",
        f"Vinp inp 0 DC {common_mode:.6g} AC 1",
        f"Vinn inn 0 DC {common_mode:.6g}",
        f"Vdrain drain 0 {integration['drain_v']:.6g}",
        "Lp drain xp 1",
        "Ln drain xn 1",
        "Cp xp 0 1e-18",
        "Cn xn 0 1e-18",
        "xfix inp inn gate xp xn 0 sampler_integration",
        "xside drain vdd 0 sampler_latch_side",
        "",
        ".control",
        "* Every op starts a plot of its own, so the search keeps its vectors in the const plot.",
        f"let target = {integration['current_a']:.6g}",
        "let low = 0",
        "let high = 0",
        "let middle = 0",
        "let step = 0",
        "let latch_c = 0",
        "let current = 0",
        "op",
        f"let const.latch_c = @n.xside.{latch_on_positive['name'].lower()}[css]",
        "let const.high = v(vdd)",
        "setplot const",
        "alter cp = latch_c",
        "alter cn = latch_c",
        "while step < 40",
        "  let middle = (low + high)/2",
        "  alter vgate dc = middle",
        "  op",
        f"  let const.current = @n.xfix.{tail['name'].lower()}[ids]",
        "  setplot const",
        "  if current > target",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  let step = step + 1",
        "end",
        "op",
        f"let tail_current = @n.xfix.{tail['name'].lower()}[ids]",
        f"let pair_gm = @n.xfix.{positive['name'].lower()}[gm]",
        "echo \"noise_tail_gate = $&const.middle\"",
        "echo \"noise_tail_current = $&tail_current\"",
        "echo \"noise_pair_gm = $&pair_gm\"",
        "echo \"noise_latch_c = $&const.latch_c\"",
        f"noise v(xp,xn) vinp dec 20 1e6 {max(1e13, 50 / window):.3g}",
        "* The spectrum is the plot before the integrated noise that noise leaves current.",
        "setplot previous",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata noise.txt inoise_spectrum onoise_spectrum",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_echoes(text, names):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"unreadable {name.strip()}: {value!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"the noise log lacks {', '.join(missing)}")
    return values


def noise_figures(spectrum_path, log_text, integration, kelvin):
    """Input-referred noise over the integration window, and the closed form 4kT/(gm T) beside it."""
    echoes = read_echoes(log_text, ("noise_tail_current", "noise_pair_gm", "noise_latch_c"))
    target = integration["current_a"]
    if abs(echoes["noise_tail_current"] - target) > 0.01 * target:
        raise MeasurementError(f"the fixture carries {echoes['noise_tail_current']:.4g} A, "
                               f"not the mean evaluation current {target:.4g} A")
    if echoes["noise_pair_gm"] <= 0:
        raise MeasurementError("the input pair has no transconductance at the fixture's bias")
    spectrum = read_spectrum(spectrum_path, ["inoise_spectrum"])
    window = integration["window_s"]
    rms = window_rms(spectrum["frequency"], spectrum["inoise_spectrum"], window)
    # Two devices of 4kT/gm each (gamma of 1) averaged over the window: 2 x 4kT/gm / (2T).
    closed_form = math.sqrt(4 * BOLTZMANN * kelvin / (echoes["noise_pair_gm"] * window))
    return {"noise_v_rms": rms, "closed_form_v_rms": closed_form, "pair_gm_s": echoes["noise_pair_gm"],
            "latch_c_f": echoes["noise_latch_c"]}


# PI RUN

def pi_load_cycle(code_index):
    """Index of the clock cycle (from the ck0 source's first rise) whose window loads a code."""
    first_word = int(round(PI_RUN_IN / WORD_PERIOD))
    return 2 * (first_word + code_index - 1) if code_index else None


def word_rise(word):
    return WORD_RISE + WORD_EDGE / 2 + word * WORD_PERIOD


def bus_change(code_index):
    """The bus moves BUS_DELAY after the clk_word fall that precedes the load of code_index."""
    first_word = int(round(PI_RUN_IN / WORD_PERIOD))
    fall = word_rise(first_word + code_index - 2) + WORD_HIGH
    return fall + BUS_DELAY


def pi_tstop():
    return clock_reference() + (pi_load_cycle(len(PI_CODES) - 1) + PI_SETTLED_BLEND + 2) * PERIOD


def clock_reference():
    return ramp_time(EDGE) / 2        # ck0 source 50% rise, as written by lane_sources.clocks


def pi_sources(vdd):
    tstop = pi_tstop()
    ramp = ramp_time(EDGE)
    lines = [lane_sources.clocks(), "", "* WORD CLOCK AT 2 GHZ"]
    lines.append(f"Vword word_source 0 PULSE(0 {{vdd}} {WORD_RISE:.6g} {WORD_EDGE:.6g} {WORD_EDGE:.6g} "
                 f"{WORD_HIGH - WORD_EDGE:.6g} {WORD_PERIOD:.6g})")
    lines += ["", "* CODE BUS, ONE CODE A WORD FROM THE LOW HALF OF CLK_WORD"]
    for bit, name in enumerate(BUS_NAMES):
        events = [(bus_change(index), ramp, vdd * lane_sources.pi_code_bits(code)[bit])
                  for index, code in enumerate(PI_CODES) if index]
        points = finish(pwl_points(events, vdd * lane_sources.pi_code_bits(PI_CODES[0])[bit]), tstop)
        lines.append(pwl_source(f"V{name}", f"{name}_source", "0", points).rstrip())
    return "\n".join(lines) + "\n", tstop


def pi_table(t, out, outb, latches, vdd, reference=None):
    """Phase of each code and its complement's error, from the settled edges after each load.

    A rising edge of the out path comes from one rising blend of the two selected clocks, and the
    blend cycle of each edge is counted from code 0's edge. Code c is read on the blend
    PI_SETTLED_BLEND cycles after the clock cycle whose window loaded it; the out-path edge before
    it by half a period comes from the falling blend one cycle earlier.
    """
    reference = clock_reference() if reference is None else reference
    rises = crossings(t, out, vdd / 2, rising=True)
    complements = crossings(t, outb, vdd / 2, rising=True)
    first_change = bus_change(1)
    before = rises[rises < first_change]
    if before.size == 0:
        raise MeasurementError("no out-path edge at code 0")
    anchor = float(before[-1])
    phase0 = (anchor - reference) % PERIOD
    blend = np.floor((rises - reference - phase0) / PERIOD + 0.5 - 0.15).astype(int)
    blend_complement = np.floor((complements - reference - phase0 - PERIOD / 2) / PERIOD + 0.5 - 0.15).astype(int)
    anchor_blend = int(np.floor((anchor - reference - phase0) / PERIOD + 0.5 - 0.15))
    phases = []
    errors = []
    for index, code in enumerate(PI_CODES):
        cycle = anchor_blend if index == 0 else pi_load_cycle(index) + PI_SETTLED_BLEND
        edge = rises[blend == cycle]
        complement = complements[blend_complement == cycle - 1]
        if edge.size != 1 or complement.size != 1:
            raise MeasurementError(f"code {code}: {edge.size} out edges and {complement.size} outb edges "
                                   f"where one each was expected")
        check_latched(t, latches, float(complement[0]), code, vdd)
        phases.append(float(edge[0]) - reference - cycle * PERIOD)
        errors.append(float(((complement[0] - edge[0]) % PERIOD) - UI))
    phases = np.array(phases)
    return {"codes": list(PI_CODES), "phase_s": list(phases - phases[0]), "complement_s": errors,
            "phase0_s": float(phases[0])}


def check_latched(t, latches, time, code, vdd):
    bits = lane_sources.pi_code_bits(code)
    for name, bit in zip(LATCH_NODES, bits):
        level = float(np.interp(time, t, latches[name]))
        if (bit and level < 0.8 * vdd) or (not bit and level > 0.2 * vdd):
            raise MeasurementError(f"code {code}: latch node {name} is at {level:.3f} V at {time:.4g} s")


def pi_figures(table):
    phase = np.asarray(table["phase_s"])
    codes = np.asarray(table["codes"])
    lsb = UI / 64
    deviation = phase - codes * lsb
    deviation -= deviation.mean()
    steps = np.diff(phase) / lsb
    return {"inl_ui": float(np.max(np.abs(deviation)) / UI), "step_min_lsb": float(steps.min()),
            "complement_error_s": peak(table["complement_s"])}


# PARAMETERS OF THE MODEL

def params(corner, pulses, sampler, noise, table):
    record = {
        "corner": corner,
        "source": "transistor schematic, model bench block runs",
        "ui_s": UI,
        "pulse": {"dt_s": GRID, "amplitude_v": PULSE_AMPLITUDE,
                  "victim_v": [float(v) for v in pulses["victim"]],
                  "fext_v": [float(v) for v in pulses["fext"]],
                  "next_v": [float(v) for v in pulses["next"]]},
        "sampler": {"offset_v": sampler["offset_v"], "sampling_delay_s": sampler["sampling_delay_s"],
                    "aperture_s": sampler["aperture_s"], "clk_to_q_s": sampler["clk_to_q_s"],
                    "noise_v_rms": noise["noise_v_rms"]},
        "pi": {"codes": list(table["codes"]), "phase_s": list(table["phase_s"]),
               "complement_s": list(table["complement_s"])},
    }
    if "trim_step_v" in sampler:
        record["sampler"]["trim_step_v"] = sampler["trim_step_v"]
    check_params(record)
    return record


def check_params(record):
    def walk(value, where):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{where}.{key}")
        elif isinstance(value, list):
            if not value:
                raise MeasurementError(f"{where} is empty")
            for item in value:
                walk(item, where)
        elif isinstance(value, float) and not math.isfinite(value):
            raise MeasurementError(f"{where} is not finite")
    walk(record, "params")
    lengths = {len(record["pulse"][key]) for key in ("victim_v", "fext_v", "next_v")}
    if len(lengths) != 1:
        raise MeasurementError("the pulse responses differ in length")
    if len(record["pi"]["codes"]) != len(record["pi"]["phase_s"]):
        raise MeasurementError("the PI table's codes and phases differ in length")


# DECK SIZE

def deck_finfets(deck_text, library_texts):
    """FinFETs of a deck: its own devices and every instance, counted through the library's cells."""
    subcircuits = parse_subcircuits(list(library_texts) + [deck_text])
    total = 0
    depth = 0
    for line in logical_lines(deck_text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".control":
            break
        elif depth == 0 and keyword.startswith("n"):
            total += 1
        elif depth == 0 and keyword.startswith("x"):
            cell = next(word for word in reversed(words) if "=" not in word)
            total += count_finfets(subcircuits, cell)[0]
    return total


# COMMANDS

def load_state(folder):
    path = Path(folder) / "sampler.json"
    if not path.is_file():
        return {"rounds": {}, "offset": {}, "timing": {}}
    return json.loads(path.read_text())


def save_state(folder, state):
    (Path(folder) / "sampler.json").write_text(json.dumps(state, indent=1))


def _pulse_sources(arguments):
    Path(arguments.output).write_text(pulse_sources())
    print(f"tstop = {pulse_tstop():.6g}")


def _pulse(arguments):
    raw = read_raw(arguments.raw)
    responses = pulse_responses(raw["time"], raw["vin"])
    Path(arguments.output).write_text(json.dumps({name: list(map(float, wave)) for name, wave in responses.items()}))
    print(f"pulse_main_cursor_mv = {max(responses['victim']) * 1e3:.3f}")
    print(f"fext_peak_mv = {peak(responses['fext']) * 1e3:.4f}")
    print(f"next_peak_mv = {peak(responses['next']) * 1e3:.4f}")


def _sampler_round(arguments):
    state = load_state(arguments.folder)
    trials = plan_round(state, arguments.round)
    text, tstop = sampler_sources(trials, arguments.vdd)
    Path(arguments.output).write_text(text)
    save_state(arguments.folder, state)
    print(f"tstop = {tstop:.6g}")


def _sampler_read(arguments):
    state = load_state(arguments.folder)
    if str(arguments.round) not in state["rounds"]:
        raise MeasurementError(f"round {arguments.round} was never planned")
    read_sampler_round(state, arguments.round, read_raw(arguments.raw), arguments.vdd)
    save_state(arguments.folder, state)


def _noise_deck(arguments):
    state = load_state(arguments.folder)
    if "integration" not in state:
        raise MeasurementError("the sampler runs gave no integration window")
    text = noise_deck(Path(arguments.netlist).read_text(), arguments.header, state["integration"], COMMON_MODE)
    Path(arguments.output).write_text(text)


def _pi_sources(arguments):
    text, tstop = pi_sources(arguments.vdd)
    Path(arguments.output).write_text(text)
    print(f"tstop = {tstop:.6g}")


def _pi(arguments):
    raw = read_raw(arguments.raw)
    latches = {name: raw[f"latch_{name}"] for name in LATCH_NODES}
    table = pi_table(raw["time"], raw["ph"], raw["phb"], latches, arguments.vdd)
    Path(arguments.output).write_text(json.dumps(table))


def _params(arguments):
    folder = Path(arguments.folder)
    pulses = json.loads((folder / "pulse.json").read_text())
    state = load_state(folder)
    sampler = sampler_figures(state)
    noise = noise_figures(folder / "noise.txt", (folder / "noise.log").read_text(), state["integration"],
                          arguments.temp + 273.15)
    table = json.loads((folder / "pi.json").read_text())
    record = params(arguments.corner, pulses, sampler, noise, table)
    (folder / "params.json").write_text(json.dumps(record))
    pi = pi_figures(table)
    integration = state["integration"]
    print(f"sampler_offset_mv = {sampler['offset_v'] * 1e3:.3f}")
    print(f"sampler_aperture_ps = {sampler['aperture_s'] * 1e12:.2f}")
    print(f"sampler_sampling_delay_ps = {sampler['sampling_delay_s'] * 1e12:.2f}")
    print(f"sampler_clk_to_q_ps = {sampler['clk_to_q_s'] * 1e12:.2f}")
    print(f"sampler_hysteresis_mv = {sampler['hysteresis_v'] * 1e3:.3f}")
    if "trim_step_v" in sampler:
        print(f"trim_step_mv = {sampler['trim_step_v'] * 1e3:.3f}")
    print(f"sampler_noise_mv_rms = {noise['noise_v_rms'] * 1e3:.3f}")
    print(f"sampler_noise_closed_form_mv_rms = {noise['closed_form_v_rms'] * 1e3:.3f}")
    print(f"sampler_integration_ps = {integration['window_s'] * 1e12:.2f}")
    print(f"sampler_tail_current_ua = {integration['current_a'] * 1e6:.2f}")
    print(f"pi_quadrant_inl_ui = {pi['inl_ui']:.4f}")
    print(f"pi_quadrant_step_min_lsb = {pi['step_min_lsb']:.3f}")
    print(f"pi_complement_error_ps = {pi['complement_error_s'] * 1e12:.2f}")


def _finfets(arguments):
    libraries = [Path(path).read_text() for path in arguments.library]
    print(deck_finfets(Path(arguments.deck).read_text(), libraries))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("pulse-sources", help="transmitters of the pulse run")
    command.add_argument("output")
    command.set_defaults(run=_pulse_sources)

    command = commands.add_parser("pulse", help="pulse responses at the sampler inputs")
    command.add_argument("raw")
    command.add_argument("output")
    command.set_defaults(run=_pulse)

    command = commands.add_parser("sampler-round", help="sources of one sampler search round")
    command.add_argument("folder")
    command.add_argument("round", type=int)
    command.add_argument("output")
    command.add_argument("--vdd", type=float, required=True)
    command.set_defaults(run=_sampler_round)

    command = commands.add_parser("sampler-read", help="decisions of one sampler search round")
    command.add_argument("folder")
    command.add_argument("round", type=int)
    command.add_argument("raw")
    command.add_argument("--vdd", type=float, required=True)
    command.set_defaults(run=_sampler_read)

    command = commands.add_parser("noise-deck", help="the sampler's integration phase for .noise")
    command.add_argument("folder")
    command.add_argument("netlist")
    command.add_argument("header")
    command.add_argument("output")
    command.set_defaults(run=_noise_deck)

    command = commands.add_parser("pi-sources", help="clocks, clk_word and code bus of the PI run")
    command.add_argument("output")
    command.add_argument("--vdd", type=float, required=True)
    command.set_defaults(run=_pi_sources)

    command = commands.add_parser("pi", help="code to phase table of one quadrant")
    command.add_argument("raw")
    command.add_argument("output")
    command.add_argument("--vdd", type=float, required=True)
    command.set_defaults(run=_pi)

    command = commands.add_parser("params", help="params.json for the model, and the block figures")
    command.add_argument("folder")
    command.add_argument("--corner", required=True)
    command.add_argument("--temp", type=float, required=True)
    command.set_defaults(run=_params)

    command = commands.add_parser("finfets", help="FinFETs of a deck")
    command.add_argument("deck")
    command.add_argument("library", nargs="+")
    command.set_defaults(run=_finfets)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (MeasurementError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
