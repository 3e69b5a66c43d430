import json
import math
from pathlib import Path

import numpy as np
import pytest

from measure import blocks, lane_sources
from measure.blocks import MeasurementError

VDD = 0.7
CELLS = Path(__file__).parent.parent / "cells"


# HELPERS

def pwl(text, name):
    """Points of one PWL source in a sources file."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    values = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        values += [float(word) for word in line[1:].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def at(points, time):
    return float(np.interp(time, *points))


def write_ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(points):
        lines.append(f" {row}\t{float(vectors[names[0]][row])!r}")
        lines += [f"\t{float(vectors[name][row])!r}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def edges_wave(t, rises, width, vdd=VDD, edge=2e-12):
    """A clock-like wave that crosses vdd/2 upward at each time in rises and falls width later."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - edge, 0.0), (rise + edge, vdd), (rise + width - edge, vdd), (rise + width + edge, 0.0)]
    times, values = zip(*corners)
    return np.interp(t, times, values)


# PULSE RUN

def test_pulse_sources_send_one_symbol_from_idle():
    text = blocks.pulse_sources()
    starts = blocks.pulse_starts()
    positive, negative = pwl(text, "Vtx_v_p"), pwl(text, "Vtx_v_n")
    times = np.linspace(0, blocks.pulse_tstop(), 200001)
    difference = np.interp(times, *positive) - np.interp(times, *negative)
    common = (np.interp(times, *positive) + np.interp(times, *negative)) / 2
    assert difference.max() == pytest.approx(0.4)
    assert difference.min() == pytest.approx(0.0)
    assert common == pytest.approx(lane_sources.COMMON_MODE)
    rise = blocks.crossings(times, difference, 0.2, rising=True)
    fall = blocks.crossings(times, difference, 0.2, rising=False)
    assert rise == pytest.approx([starts["victim"]], abs=1e-14)
    assert fall == pytest.approx([starts["victim"] + blocks.UI], abs=1e-14)
    ramp = blocks.crossings(times, difference, 0.4 * 0.8, rising=True) - blocks.crossings(times, difference, 0.4 * 0.2, rising=True)
    assert ramp == pytest.approx([20e-12], abs=1e-14)


def test_pulse_pairs_are_driven_from_their_own_ends():
    text = blocks.pulse_sources()
    assert "Rtx_v_p tx_v_p near_vp 50" in text
    assert "Rtx_a_p tx_a_p near_ap 50" in text
    assert "Rtx_b_p tx_b_p far_bp 50" in text
    assert "Rterm_ap far_ap term_cm 50" in text
    assert "Rterm_bp near_bp term_cm 50" in text


def test_pulses_do_not_overlap_their_windows():
    starts = blocks.pulse_starts()
    order = sorted(starts.values())
    ramp = blocks.ramp_time(blocks.EDGE)
    for earlier, later in zip(order, order[1:]):
        assert earlier + blocks.RESPONSE_LENGTH <= later - ramp / 2
    assert blocks.pulse_tstop() >= order[-1] + blocks.RESPONSE_LENGTH
    assert starts["next"] < starts["fext"] < starts["victim"]


def synthetic_pulse_run(baseline=1e-3):
    starts = blocks.pulse_starts()
    t = np.arange(0, blocks.pulse_tstop(), 0.5e-12)
    vin = np.full_like(t, baseline)
    shapes = {"victim": (0.15, 180e-12), "fext": (-0.005, 90e-12), "next": (0.004, 280e-12)}
    for name, (height, delay) in shapes.items():
        vin += height * np.exp(-((t - starts[name] - delay) / 30e-12) ** 2)
    return t, vin, shapes


def test_pulse_responses_known_shapes():
    t, vin, shapes = synthetic_pulse_run()
    responses = blocks.pulse_responses(t, vin)
    for name, (height, delay) in shapes.items():
        wave = responses[name]
        assert len(wave) == 3001
        assert blocks.peak(wave) == pytest.approx(height, rel=1e-3)
        assert np.argmax(np.abs(wave)) == round(delay / blocks.GRID)
        assert wave[0] == pytest.approx(0, abs=1e-6)


def test_pulse_baseline_must_be_quiet():
    t, vin, _ = synthetic_pulse_run()
    vin[(t > 100e-12)] += 1e-4
    with pytest.raises(MeasurementError, match="before the first pulse"):
        blocks.pulse_responses(t, vin)


def test_pulse_run_must_cover_the_responses():
    t, vin, _ = synthetic_pulse_run()
    keep = t < blocks.pulse_tstop() - 100e-12
    with pytest.raises(MeasurementError, match="short of"):
        blocks.pulse_responses(t[keep], vin[keep])
    with pytest.raises(MeasurementError, match="time axis"):
        blocks.pulse_responses(t[::-1], vin)


def test_peak_keeps_the_sign_of_the_largest_sample():
    assert blocks.peak([3e-3, -5e-3]) == pytest.approx(-5e-3)
    assert blocks.peak([-5e-3, 3e-3]) == pytest.approx(-5e-3)
    assert blocks.peak([5e-3, -3e-3]) == pytest.approx(5e-3)
    assert blocks.peak([-3e-3, 5e-3]) == pytest.approx(5e-3)


def test_pulse_command_reads_a_raw_file(tmp_path, capsys):
    t, vin, _ = synthetic_pulse_run()
    write_ascii_raw(tmp_path / "pulse.raw", {"time": t[::4], "vin": vin[::4]})
    assert blocks.main(["pulse", str(tmp_path / "pulse.raw"), str(tmp_path / "pulse.json")]) == 0
    printed = capsys.readouterr().out
    assert "pulse_main_cursor_mv = 150.0" in printed
    assert "fext_peak_mv = -5.0" in printed
    assert "next_peak_mv = 4.0" in printed
    responses = json.loads((tmp_path / "pulse.json").read_text())
    assert set(responses) == {"victim", "fext", "next"}


def test_pulse_command_fails_on_missing_or_garbled_raw(tmp_path):
    assert blocks.main(["pulse", str(tmp_path / "absent.raw"), str(tmp_path / "pulse.json")]) == 1
    (tmp_path / "garbled.raw").write_text("Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: x\n")
    assert blocks.main(["pulse", str(tmp_path / "garbled.raw"), str(tmp_path / "pulse.json")]) == 1
    assert not (tmp_path / "pulse.json").exists()


# SAMPLER SOURCES AND READING

def test_sampler_sources_place_levels_steps_and_trims():
    trials = [{"kind": "preset", "code": 64, "level": -0.05},
              {"kind": "level", "code": 60, "sweep": "60/up", "level": 0.003},
              {"kind": "step", "code": 64, "fraction": 0.1, "before": -0.002, "after": 0.018, "time": 10e-12}]
    text, tstop = blocks.sampler_sources(trials, VDD)
    assert tstop > blocks.clock_source_rise(2) + 200e-12
    positive, negative = pwl(text, "Vinp"), pwl(text, "Vinn")

    def vin(time):
        return at(positive, time) - at(negative, time)

    def common(time):
        return (at(positive, time) + at(negative, time)) / 2

    assert vin(blocks.clock_source_rise(0)) == pytest.approx(-0.05)
    assert vin(blocks.clock_source_rise(1)) == pytest.approx(0.003)
    assert vin(blocks.clock_source_rise(2) + 9e-12) == pytest.approx(-0.002)
    assert vin(blocks.clock_source_rise(2) + 10e-12 + blocks.STEP_RAMP / 2) == pytest.approx(0.008)
    assert vin(blocks.clock_source_rise(2) + 15e-12) == pytest.approx(0.018)
    assert common(blocks.clock_source_rise(2)) == pytest.approx(lane_sources.COMMON_MODE)
    sixty = [0, 1, 1, 1, 1, 0, 0]
    for position, bit in zip(range(6, -1, -1), sixty):
        trim = pwl(text, f"Vtrim{position}")
        assert at(trim, blocks.clock_source_rise(1)) == pytest.approx(VDD * bit)
        assert at(trim, blocks.clock_source_rise(2)) == pytest.approx(VDD * (position == 6))
    assert "PULSE(0 {vdd} 2e-10" in text


def test_clock_pins_match_source_edges():
    t = np.arange(0, 2e-9, 0.25e-12)
    rises = [blocks.clock_source_rise(cycle) + 19e-12 for cycle in range(6)]
    clock = edges_wave(t, rises, 125e-12)
    pins = blocks.cycle_pins(t, clock, 6, VDD)
    assert pins == pytest.approx(rises, abs=1e-15)
    with pytest.raises(MeasurementError, match="cycle 3"):
        blocks.cycle_pins(t, edges_wave(t, rises[:3] + rises[4:], 125e-12), 6, VDD)


def test_decisions_and_clock_to_q_take_the_later_output():
    t = np.arange(0, 1e-9, 0.25e-12)
    pin = 200e-12
    outp = np.interp(t, [0, pin + 48e-12, pin + 52e-12, 1e-9], [0, 0, VDD, VDD])
    outn = np.interp(t, [0, pin + 43e-12, pin + 47e-12, 1e-9], [VDD, VDD, 0, 0])
    assert blocks.decisions(t, outp, outn, [pin], VDD) == [1]
    assert blocks.clock_to_q(t, outp, outn, pin, 1, VDD) == pytest.approx(50e-12, abs=1e-15)
    assert blocks.clock_to_q(t, VDD - outp, VDD - outn, pin, 0, VDD) == pytest.approx(50e-12, abs=1e-15)
    late_fall = np.interp(t, [0, pin + 58e-12, pin + 62e-12, 1e-9], [VDD, VDD, 0, 0])
    assert blocks.clock_to_q(t, outp, late_fall, pin, 1, VDD) == pytest.approx(60e-12, abs=1e-15)
    with pytest.raises(MeasurementError, match="no decision"):
        blocks.decisions(t, outp * 0 + VDD / 2, outn * 0 + VDD / 2, [pin], VDD)


def test_integration_phase_known_window():
    t = np.arange(0, 1e-9, 0.1e-12)
    pin = 300e-12
    latp = np.interp(t, [0, pin + 20e-12, pin + 30e-12, 1e-9], [VDD, VDD, 0.56, 0.0])
    latn = np.full_like(t, VDD)
    xp = np.interp(t, [0, pin, pin + 25e-12, 1e-9], [VDD, VDD, 0.45, 0.0])
    current = np.where((t > pin - 10e-12) & (t < pin + 100e-12), 130e-6, 0.0)
    result = blocks.integration_phase(t, latp, latn, xp, xp, current, np.array([pin]), VDD)
    assert result["window_s"] == pytest.approx(25e-12, abs=0.01e-12)
    assert result["current_a"] == pytest.approx(130e-6, rel=1e-3)
    assert result["drain_v"] == pytest.approx(0.575, abs=1e-3)


def test_sweep_takes_only_the_first_change():
    assert blocks.sweep_bracket([1, 2, 3, 4, 5], [0, 0, 1, 0, 1], 0) == (2, 3)
    assert blocks.sweep_bracket([5, 4, 3, 2, 1], [1, 1, 0, 1, 0], 1) == (3, 4)
    with pytest.raises(MeasurementError, match="starts beyond"):
        blocks.sweep_bracket([1, 2, 3], [1, 1, 1], 0)
    with pytest.raises(MeasurementError, match="beyond the end"):
        blocks.sweep_bracket([1, 2, 3], [0, 0, 0], 0)
    with pytest.raises(MeasurementError, match="one way"):
        blocks.sweep_bracket([1, 3, 2], [0, 0, 1], 0)
    with pytest.raises(MeasurementError, match="0 or 1"):
        blocks.sweep_bracket([1, 2, 3], [0, 2, 1], 0)


def virtual_search(offsets, memory, instant, width, delay=19e-12, wobble=0.3e-12):
    """Every round of the sampler search on a behavioural sampler with a known answer.

    The sampler integrates over a uniform window of width centred instant after its clock pin,
    and its trip point rises by memory after a high decision.
    """
    state = {"rounds": {}, "offset": {}, "timing": {}}
    previous = 0
    for number in range(1, len(blocks.SAMPLER_ROUNDS) + 1):
        trials = blocks.plan_round(state, number)
        pins, outcomes = [], []
        for cycle, trial in enumerate(trials):
            pin = blocks.clock_source_rise(cycle) + delay + (wobble if previous else 0)
            trip = offsets[trial["code"]] + (memory if previous else 0)
            if trial["kind"] == "step":
                after_share = np.clip((instant + width / 2 - (trial["time"] + blocks.clock_source_rise(cycle) - pin))
                                      / width, 0, 1)
                level = trial["before"] + (trial["after"] - trial["before"]) * after_share
            else:
                level = trial["level"]
            previous = int(level > trip)
            pins.append(pin)
            outcomes.append(previous)
        blocks.record_round(state, number, np.array(pins), outcomes)
    state["clock_to_q_s"] = [52e-12, 50e-12]
    return blocks.sampler_figures(state)


@pytest.mark.parametrize("offset, memory", [(-0.4e-3, 1e-3), (2.3e-3, 0.0), (-7e-3, -0.5e-3)])
def test_search_recovers_a_known_sampler(offset, memory):
    step = 1.7e-3
    offsets = {code: offset + step * (code - 64) for code in blocks.SAMPLER_CODES}
    figures = virtual_search(offsets, memory, instant=12e-12, width=30e-12)
    assert figures["offset_v"] == pytest.approx(offset + memory / 2, abs=0.13e-3)
    assert figures["hysteresis_v"] == pytest.approx(memory, abs=0.26e-3)
    assert figures["trim_step_v"] == pytest.approx(step, abs=0.04e-3)
    assert figures["sampling_delay_s"] == pytest.approx(12e-12, abs=0.3e-12)
    assert figures["aperture_s"] == pytest.approx(24e-12, abs=0.5e-12)
    assert figures["clk_to_q_s"] == pytest.approx(52e-12)


def test_search_sees_a_wider_window_and_a_later_instant():
    offsets = {code: 0.0 for code in blocks.SAMPLER_CODES}
    figures = virtual_search(offsets, 0.0, instant=30e-12, width=15e-12)
    assert figures["sampling_delay_s"] == pytest.approx(30e-12, abs=0.3e-12)
    assert figures["aperture_s"] == pytest.approx(12e-12, abs=0.5e-12)


def test_search_fails_when_the_trip_is_out_of_range():
    offsets = {code: 0.049 for code in blocks.SAMPLER_CODES}
    with pytest.raises(MeasurementError, match="beyond the end"):
        virtual_search(offsets, 0.0, instant=12e-12, width=30e-12)


def test_rounds_run_in_order_and_presets_must_hold():
    state = {"rounds": {}, "offset": {}, "timing": {}}
    with pytest.raises(MeasurementError, match="follows 0 finished"):
        blocks.plan_round(state, 2)
    trials = blocks.plan_round(state, 1)
    pins = np.array([blocks.clock_source_rise(cycle) + 19e-12 for cycle in range(len(trials))])
    outcomes = [1] * len(trials)
    with pytest.raises(MeasurementError, match="cycle 0 decided 1"):
        blocks.record_round(state, 1, pins, outcomes)
    with pytest.raises(MeasurementError, match="clock edges"):
        blocks.record_round(state, 1, pins[:-1], outcomes)


def test_figures_need_every_round():
    state = {"rounds": {"1": {}}, "offset": {}, "timing": {}}
    with pytest.raises(MeasurementError, match="1 of 6"):
        blocks.sampler_figures(state)


# NOISE FIXTURE

def test_integration_devices_found_by_connection():
    parts = blocks.integration_devices((CELLS / "sampler.sp").read_text())
    assert parts["tail"]["name"] == "Ntail"
    assert (parts["positive"]["name"], parts["positive"]["drain"]) == ("Nin_p", "xp")
    assert (parts["negative"]["name"], parts["negative"]["drain"]) == ("Nin_n", "xn")
    assert sorted(device["name"] for device in parts["latch"]) == ["Nlat_n", "Nlat_p"]
    assert any("aj=" in line for line in parts["parameters"])


def test_integration_devices_fail_without_a_pair():
    text = (CELLS / "sampler.sp").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("Nin_n"))
    with pytest.raises(MeasurementError, match="device on inn"):
        blocks.integration_devices(broken)
    with pytest.raises(MeasurementError, match="no subcircuit sampler"):
        blocks.integration_devices(text.replace(".subckt sampler", ".subckt other"))


def test_noise_deck_carries_the_cell_devices_and_the_bias():
    integration = {"window_s": 27e-12, "current_a": 130e-6, "drain_v": 0.52}
    deck = blocks.noise_deck((CELLS / "sampler.sp").read_text(), "/kit/header.spice", integration, 0.45)
    assert ".include /kit/header.spice" in deck
    assert "Ntail tail gate vss vss nmos_lvt nfin=24" in deck
    assert "Nin_p xp inp tail vss nmos_slvt nfin=4" in deck
    assert "Nin_n xn inn tail vss nmos_slvt nfin=4" in deck
    assert "Nlat_n top top side vss nmos_lvt nfin=2" in deck
    assert "Vdrain drain 0 0.52" in deck
    assert "let target = 0.00013" in deck
    assert "Vinp inp 0 DC 0.45 AC 1" in deck
    assert "klu" not in deck.lower()


def write_white_spectrum(path, density):
    frequency = np.logspace(6, 13, 141)
    lines = [" frequency inoise_spectrum onoise_spectrum"]
    lines += [f" {f:.8e} {density:.8e} {density * 10:.8e}" for f in frequency]
    path.write_text("\n".join(lines) + "\n")


def noise_log(current=130e-6, gm=4e-4):
    return (f"noise_tail_gate = 0.43\nnoise_tail_current = {current}\n"
            f"noise_pair_gm = {gm}\nnoise_latch_c = 9.3e-17\n")


def test_noise_figures_known_answer(tmp_path):
    write_white_spectrum(tmp_path / "noise.txt", 10e-9)
    integration = {"window_s": 20e-12, "current_a": 130e-6, "drain_v": 0.52}
    figures = blocks.noise_figures(tmp_path / "noise.txt", noise_log(), integration, 298.15)
    assert figures["noise_v_rms"] == pytest.approx(math.sqrt(1e-16 / 40e-12), rel=0.01)
    closed = math.sqrt(4 * 1.380649e-23 * 298.15 / (4e-4 * 20e-12))
    assert figures["closed_form_v_rms"] == pytest.approx(closed, rel=1e-6)


def test_noise_figures_fail_off_bias_or_without_figures(tmp_path):
    write_white_spectrum(tmp_path / "noise.txt", 10e-9)
    integration = {"window_s": 20e-12, "current_a": 130e-6, "drain_v": 0.52}
    with pytest.raises(MeasurementError, match="mean evaluation current"):
        blocks.noise_figures(tmp_path / "noise.txt", noise_log(current=147e-6), integration, 298.15)
    with pytest.raises(MeasurementError, match="lacks noise_pair_gm"):
        blocks.noise_figures(tmp_path / "noise.txt", "noise_tail_current = 1.3e-4\n", integration, 298.15)
    with pytest.raises(MeasurementError, match="unreadable"):
        blocks.noise_figures(tmp_path / "noise.txt", noise_log().replace("0.0004", "four"), integration, 298.15)
    with pytest.raises(FileNotFoundError):
        blocks.noise_figures(tmp_path / "absent.txt", noise_log(), integration, 298.15)


# PI RUN

def test_pi_bus_changes_only_while_clk_word_is_low():
    text, tstop = blocks.pi_sources(VDD)
    first_word = round(blocks.PI_RUN_IN / blocks.WORD_PERIOD)
    buses = {name: pwl(text, f"V{name}") for name in blocks.BUS_NAMES}
    highs = [(blocks.word_rise(word) - blocks.WORD_EDGE, blocks.word_rise(word) + blocks.WORD_HIGH + blocks.WORD_EDGE)
             for word in range(int(tstop / blocks.WORD_PERIOD) + 1)]
    for times, _ in buses.values():
        for time in times[1:-1]:
            assert not any(start < time < end for start, end in highs)
    for index, code in enumerate(blocks.PI_CODES):
        word = first_word + index - 1 if index else first_word - 1
        load = blocks.word_rise(word) + blocks.WORD_HIGH / 2
        bits = lane_sources.pi_code_bits(code)
        assert [round(at(buses[name], load) / VDD) for name in blocks.BUS_NAMES] == bits


def synthetic_pi_run(phase, error, latch_skip=None, drop=None):
    """out and outb edges of a stepping run where code c shows phase[c] after its load."""
    reference = blocks.clock_reference()
    period = blocks.PERIOD
    loads = {index: blocks.pi_load_cycle(index) for index in range(1, len(blocks.PI_CODES))}
    cycles = loads[len(blocks.PI_CODES) - 1] + 4

    def code_at(cycle, falling):
        current = 0
        for index, load in loads.items():
            if cycle >= load + (0 if falling else 1):
                current = index
        return current

    rises = [reference + m * period + phase[code_at(m, False)] for m in range(cycles)]
    complements = [reference + m * period + phase[code_at(m, True)] + period / 2 + error[code_at(m, True)]
                   for m in range(cycles)]
    if drop is not None:
        rises.pop(drop)
    t = np.arange(0, reference + cycles * period, 0.5e-12)
    out = edges_wave(t, rises, period / 2)
    outb = edges_wave(t, complements, period / 2)
    latches = {}
    for position, name in enumerate(blocks.LATCH_NODES):
        values = np.zeros_like(t)
        for index, code in enumerate(blocks.PI_CODES):
            start = 0.0 if index == 0 else reference + loads[index] * period + 150e-12
            if index == latch_skip:
                continue
            values[t >= start] = VDD * lane_sources.pi_code_bits(code)[position]
        latches[name] = values
    return t, out, outb, latches


def known_pi_table():
    codes = np.array(blocks.PI_CODES)
    phase = 150e-12 + codes * blocks.UI / 64 + 1.5e-12 * np.sin(codes / 32 * 2 * np.pi)
    error = 1e-12 * np.cos(codes / 8)
    return phase, error


def test_pi_table_recovers_each_code():
    phase, error = known_pi_table()
    t, out, outb, latches = synthetic_pi_run(phase, error)
    table = blocks.pi_table(t, out, outb, latches, VDD)
    assert table["codes"] == list(blocks.PI_CODES)
    assert table["phase_s"] == pytest.approx(list(phase - phase[0]), abs=0.01e-12)
    assert table["complement_s"] == pytest.approx(list(error), abs=0.01e-12)


def test_pi_table_fails_on_a_missing_edge_or_a_missed_load():
    phase, error = known_pi_table()
    t, out, outb, latches = synthetic_pi_run(phase, error, drop=40)
    with pytest.raises(MeasurementError, match="out edges"):
        blocks.pi_table(t, out, outb, latches, VDD)
    t, out, outb, latches = synthetic_pi_run(phase, error, latch_skip=5)
    with pytest.raises(MeasurementError, match="code 5: latch node"):
        blocks.pi_table(t, out, outb, latches, VDD)


def test_pi_figures_known_answer():
    codes = list(blocks.PI_CODES)
    lsb = blocks.UI / 64
    bow = np.array([0.5 * lsb * math.sin(math.pi * code / 32) for code in codes])
    phase = np.array(codes) * lsb + bow
    for complement in ([2e-12, -3e-12] + [0.0] * 31, [-3e-12, 2e-12] + [0.0] * 31):
        figures = blocks.pi_figures({"codes": codes, "phase_s": list(phase), "complement_s": complement})
        assert figures["complement_error_s"] == pytest.approx(-3e-12)
    deviation = bow - bow.mean()
    assert figures["inl_ui"] == pytest.approx(np.abs(deviation).max() / blocks.UI)
    assert figures["step_min_lsb"] == pytest.approx(np.diff(phase).min() / lsb)
    assert figures["step_min_lsb"] < 1


# PARAMETERS AND COUNTS

def record_parts():
    pulses = {name: [0.0, 1e-3, 0.0] for name in ("victim", "fext", "next")}
    sampler = {"offset_v": -3.75e-4, "hysteresis_v": 1e-3, "sampling_delay_s": 1.1e-11, "aperture_s": 2.3e-11,
               "clk_to_q_s": 5.1e-11, "trim_step_v": 1.66e-3}
    noise = {"noise_v_rms": 1.27e-3, "closed_form_v_rms": 1.2e-3}
    table = {"codes": [0, 1], "phase_s": [0.0, 1.9e-12], "complement_s": [1e-12, -1e-12]}
    return pulses, sampler, noise, table


def test_params_follow_the_schema():
    record = blocks.params("tt_0v70_25c", *record_parts())
    assert set(record) == {"corner", "source", "ui_s", "pulse", "sampler", "pi"}
    assert set(record["pulse"]) == {"dt_s", "amplitude_v", "victim_v", "fext_v", "next_v"}
    assert set(record["sampler"]) == {"offset_v", "sampling_delay_s", "aperture_s", "clk_to_q_s", "noise_v_rms",
                                      "trim_step_v"}
    assert set(record["pi"]) == {"codes", "phase_s", "complement_s"}
    assert record["ui_s"] == pytest.approx(125e-12)
    assert record["pulse"]["amplitude_v"] == pytest.approx(0.4)
    assert record["pulse"]["dt_s"] == pytest.approx(1e-12)
    json.dumps(record)


def test_params_refuse_nan_empty_or_uneven():
    pulses, sampler, noise, table = record_parts()
    with pytest.raises(MeasurementError, match="not finite"):
        blocks.params("tt", pulses, dict(sampler, aperture_s=float("nan")), noise, table)
    with pytest.raises(MeasurementError, match="empty"):
        blocks.params("tt", dict(pulses, fext=[]), sampler, noise, table)
    with pytest.raises(MeasurementError, match="differ in length"):
        blocks.params("tt", dict(pulses, next=[0.0]), sampler, noise, table)


def test_deck_finfets_counts_through_the_library():
    library = ".subckt leaf a b\nN1 a b a a nmos_lvt nfin=2\nN2 a b b b pmos_lvt nfin=1\n.ends\n" \
              ".subckt pair a b\nx1 a b leaf\nN3 a a b b nmos_lvt nfin=4\n.ends\n"
    deck = "title\n.include header\nx1 n1 n2 pair\nx2 n1 n2 leaf\nNload n1 n2 0 0 nmos_lvt nfin=1\n" \
           ".control\nnoise v(n1) vin dec 10 1 10\n.endc\n.end\n"
    assert blocks.deck_finfets(deck, [library]) == 6
    with pytest.raises(ValueError, match="not defined"):
        blocks.deck_finfets("title\nx1 a b absent\n.end\n", [library])
