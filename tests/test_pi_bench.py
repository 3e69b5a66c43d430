import json
from pathlib import Path

import numpy as np
import pytest

from measure import pi_bench
from measure.blocks import MeasurementError, clock_reference
from measure.pi_bench import CODES, LATCH_NODES, LSB, PERIOD, TOLERANCE, UI
from waves import PS, VDD, clock


# HELPERS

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


def levels(t, changes, initial):
    """Steps between rails: changes is a list of (time, value)."""
    times, values = [0.0], [initial]
    level = initial
    for time, value in changes:
        times += [time - 1 * PS, time + 1 * PS]
        values += [level, value]
        level = value
    times.append(t[-1] + 1e-9)
    values.append(level)
    return np.interp(t, times, values)


def latch_bits(code):
    """Latch levels of a code as loaded: the unit cell's side is sel1 ^ sel0."""
    bits = pi_bench.code_bits(code)
    return bits + [bits[0] ^ bits[1]]


def ideal_turn(deviation=None):
    """Out and outb phases of codes 0..127 and the wrap, ideal plus a deviation a code."""
    codes = np.arange(CODES + 1)
    phase = 20 * PS + codes * LSB
    if deviation is not None:
        extra = np.asarray(deviation, dtype=float)
        phase[:CODES] += extra
        phase[CODES] += extra[0]
    return phase, phase + UI


def synthetic_table_run(codes_by_word, phase_of_code, tmax):
    """Waves of a table run: one code a period, loaded in a window after each falling blend.

    Each period has a rising blend (mix rises 60 ps before the ph edge) and a falling one half
    a period later, with a window after each. The latch takes the word's code in the window
    after the falling blend, so the next rising blend carries it.
    """
    t = np.arange(0, tmax, 0.5 * PS)
    reference = clock_reference()
    ph_rises, mix_turns, opens, changes = [], [], [], []
    previous = None
    for word, code in enumerate(codes_by_word):
        start = reference + word * PERIOD
        fall_blend = start + PERIOD / 2 - 40 * PS
        window = fall_blend + 30 * PS
        opens.append(window)
        if code != previous:
            changes.append((window + 10 * PS, code))
            previous = code
        edge = start + PERIOD + phase_of_code(code)
        ph_rises.append(edge)
        mix_turns += [edge - 60 * PS, edge - 60 * PS + PERIOD / 2]
        opens.append(edge - 20 * PS)
    ph = clock(t, ph_rises, PERIOD / 2)
    phb = clock(t, [edge + UI for edge in ph_rises], PERIOD / 2)
    mix = clock(t, mix_turns[0::2], PERIOD / 2)
    win = clock(t, opens, 25 * PS)
    bits = {name: [] for name in LATCH_NODES}
    first = latch_bits(codes_by_word[0])
    for time, code in changes[1:]:
        for name, bit in zip(LATCH_NODES, latch_bits(code)):
            bits[name].append((time, VDD * bit))
    latches = {name: levels(t, bits[name], VDD * bit) for name, bit in zip(LATCH_NODES, first)}
    return t, ph, phb, mix, win, latches


# CODES

def test_code_bits_decode_back_to_every_code():
    for code in range(CODES):
        bits = pi_bench.code_bits(code)
        assert pi_bench.decode([VDD * bit for bit in bits], VDD) == code


def test_latch_levels_with_the_unit_side_decode_back_to_every_code():
    for code in range(CODES):
        assert pi_bench.decode([VDD * bit for bit in latch_bits(code)], VDD) == code


def test_states_inside_a_crossing_decode_to_the_boundary_code():
    all_odd = [1, 1, 1, 1, 1, 1]
    all_even = [0, 0, 0, 0, 0, 0]
    assert pi_bench.decode([VDD * bit for bit in [0, 0] + all_odd], VDD) == 32      # even mux at ck0
    assert pi_bench.decode([VDD * bit for bit in [0, 1] + all_odd], VDD) == 32      # even mux at ck180
    assert pi_bench.decode([VDD * bit for bit in [1, 1] + all_even], VDD) == 64
    assert pi_bench.decode([VDD * bit for bit in [0, 1] + all_even], VDD) == 64
    assert pi_bench.decode([VDD * bit for bit in [1, 0] + all_odd], VDD) == 96
    assert pi_bench.decode([VDD * bit for bit in [1, 0] + all_even], VDD) == 0
    assert pi_bench.decode([VDD * bit for bit in [0, 0] + all_even], VDD) == 0
    assert pi_bench.decode([VDD * bit for bit in [0, 0, 0, 0, 0, 0, 1, 1]], VDD) == 2
    assert pi_bench.decode([VDD * bit for bit in [1, 0, 0, 0, 0, 0, 1, 1]], VDD) == 126


def test_decode_refuses_a_wrong_number_of_levels():
    with pytest.raises(MeasurementError):
        pi_bench.decode([0.0] * 6, VDD)


def test_decode_refuses_a_level_between_rails():
    levels_ = [VDD * bit for bit in pi_bench.code_bits(45)]
    levels_[3] = 0.5 * VDD
    assert pi_bench.decode(levels_, VDD) is None


@pytest.mark.parametrize("code, moving", [(32, 1), (96, 1), (0, 0), (64, 0)])
def test_decode_takes_a_moving_sel_bit_whose_line_carries_no_cell(code, moving):
    # Every cell parked on the line that stays: the moving mux carries nothing.
    levels_ = [VDD * bit for bit in latch_bits(code)]
    levels_[moving] = 0.5 * VDD
    assert pi_bench.decode(levels_, VDD) == code


@pytest.mark.parametrize("code, moving", [(32, 0), (96, 0), (0, 1), (64, 1), (45, 1), (45, 0), (31, 1)])
def test_decode_refuses_a_moving_sel_bit_under_a_cell(code, moving):
    levels_ = [VDD * bit for bit in latch_bits(code)]
    levels_[moving] = 0.5 * VDD
    assert pi_bench.decode(levels_, VDD) is None


# PHASE READER

def test_table_reads_the_phase_of_each_code():
    def phase_of_code(code):
        return 30 * PS + code * LSB + (1.5 * PS if code == 2 else 0.0)

    words = [0] * 6 + [1, 2, 2, 3, 0]
    t, ph, phb, mix, win, latches = synthetic_table_run(words, phase_of_code, 5e-9)
    record = pi_bench.table(t, ph, phb, mix, win, latches, VDD, [0, 1, 2, 3, 0])
    assert record["codes"] == [0, 1, 2, 3, 0]
    expected = np.array([phase_of_code(code) for code in [0, 1, 2, 3, 0]])
    expected[-1] += PERIOD
    assert np.allclose(record["out_s"], expected, atol=0.05 * PS)
    assert np.allclose(np.array(record["outb_s"]) - record["out_s"], UI, atol=0.05 * PS)


def test_table_fails_when_a_code_is_missing():
    words = [0] * 6 + [1, 2, 3]
    t, ph, phb, mix, win, latches = synthetic_table_run(words, lambda code: 30 * PS + code * LSB, 4e-9)
    with pytest.raises(MeasurementError, match="code runs"):
        pi_bench.table(t, ph, phb, mix, win, latches, VDD, [0, 1, 2, 4])


def test_edge_codes_reads_the_latch_at_the_window_opening_when_the_mix_is_late():
    t = np.arange(0, 1e-9, 0.5 * PS)
    edge = 600 * PS
    mix = clock(t, [edge - 60 * PS], 200 * PS)
    win = clock(t, [edge - 100 * PS], 80 * PS)           # open from 500 to 580 ps
    latches = {name: levels(t, [(edge - 80 * PS, VDD * bit)], VDD * old)
               for name, bit, old in zip(LATCH_NODES, latch_bits(9), latch_bits(8))}
    assert pi_bench.edge_codes(t, [edge], mix, win, latches, VDD) == [8]


# LINEARITY

def test_inl_of_a_sine_is_its_amplitude():
    amplitude = 6 * PS
    out, outb = ideal_turn(amplitude * np.sin(2 * np.pi * np.arange(CODES) / 32))
    figures = pi_bench.linearity(out, outb)
    assert figures["inl_out_ui"] == pytest.approx(amplitude / UI, rel=1e-3)
    assert figures["inl_ui"] == pytest.approx(amplitude / UI, rel=1e-3)


def test_inl_holds_the_ideal_slope_of_one_lsb_a_code():
    codes = np.arange(CODES + 1)
    out = 20 * PS + codes * LSB * 1.02
    figures = pi_bench.linearity(out, out + UI)
    assert figures["inl_out_ui"] == pytest.approx(0.02 * LSB * 63.5 / UI, rel=1e-6)


def test_inl_takes_the_worse_of_out_and_outb():
    bump = np.zeros(CODES)
    bump[40] = 5 * PS
    out, _ = ideal_turn(bump)
    _, outb = ideal_turn(-2 * bump)
    figures = pi_bench.linearity(out, outb)
    assert figures["inl_out_ui"] == pytest.approx(5 * PS * (1 - 1 / CODES) / UI)
    assert figures["inl_outb_ui"] == pytest.approx(10 * PS * (1 - 1 / CODES) / UI)
    assert figures["inl_ui"] == figures["inl_outb_ui"]


@pytest.mark.parametrize("out_step, outb_step", [(0.3, 0.5), (0.5, 0.3)])
def test_step_min_is_the_smallest_step_of_either_output(out_step, outb_step):
    out_dev = np.zeros(CODES)
    out_dev[11:] = -(1 - out_step) * LSB
    outb_dev = np.zeros(CODES)
    outb_dev[21:] = -(1 - outb_step) * LSB
    out, _ = ideal_turn(out_dev)
    _, outb = ideal_turn(outb_dev)
    figures = pi_bench.linearity(out, outb)
    assert figures["step_min_lsb"] == pytest.approx(0.3)
    assert figures["step_min_out_lsb"] == pytest.approx(out_step)


def test_step_min_counts_the_wrap_from_127_to_0():
    out, outb = ideal_turn()
    out[CODES] -= 1.4 * LSB
    figures = pi_bench.linearity(out, outb)
    assert figures["step_min_lsb"] == pytest.approx(-0.4)


def test_linearity_refuses_a_short_turn():
    out, outb = ideal_turn()
    with pytest.raises(MeasurementError):
        pi_bench.linearity(out[:-1], outb[:-1])


# SPACING

@pytest.mark.parametrize("first, second", [(3 * PS, -5 * PS), (-5 * PS, 3 * PS)])
def test_spacing_error_is_the_worst_adjacent_phase(first, second):
    deviation = np.zeros(CODES)
    deviation[16] = first
    deviation[40] = second
    out, outb = ideal_turn(deviation)
    figures = pi_bench.linearity(out, outb)
    assert figures["phase_spacing_error_ui"] == pytest.approx(5 * PS / UI)
    assert figures["complement_error_ui"] == pytest.approx(0.0, abs=1e-9)


def test_complement_offset_enters_the_spacing_error():
    out, outb = ideal_turn()
    outb = outb + 4 * PS
    figures = pi_bench.linearity(out, outb)
    assert figures["complement_error_ui"] == pytest.approx(4 * PS / UI)
    assert figures["phase_spacing_error_ui"] == pytest.approx(4 * PS / UI)
    assert figures["spacing_error_ui"] == pytest.approx(4 * PS / UI)


def test_slice_spacing_is_zero_for_an_ideal_interpolator():
    out, outb = ideal_turn()
    assert pi_bench.slice_spacing_error(out[:CODES], outb[:CODES]) == pytest.approx(0.0, abs=1e-18)


# PULSES, EDGES AND THE DIVIDER

def test_shortest_pulse_finds_a_narrow_pulse_after_start():
    t = np.arange(0, 3e-9, 0.5 * PS)
    rises = [100 * PS + k * PERIOD for k in range(10)]
    wave = clock(t, rises, 125 * PS)
    narrow = clock(t, [2800 * PS], 80 * PS)
    early = clock(t, [5 * PS], 30 * PS)
    assert pi_bench.shortest_pulse(t, [np.maximum(wave, narrow)], VDD, 0) == pytest.approx(80 * PS, abs=0.1 * PS)
    assert pi_bench.shortest_pulse(t, [np.maximum(wave, early)], VDD, 50 * PS) == pytest.approx(125 * PS, abs=0.1 * PS)


def test_shortest_pulse_fails_on_a_flat_clock():
    t = np.arange(0, 1e-9, 1 * PS)
    with pytest.raises(MeasurementError):
        pi_bench.shortest_pulse(t, [np.zeros_like(t)], VDD, 0)


def static_pair():
    return {28: 10 * PS, 32: 10 * PS + 4 * LSB}


def test_misplaced_counts_edges_far_from_both_codes():
    offsets = [0, 0, 4 * LSB + TOLERANCE * 0.99,                # new code, inside its tolerance
               -TOLERANCE * 0.99,                                # back near the old code
               4 * LSB + TOLERANCE * 1.01,                       # beyond both
               4 * LSB]
    codes = [28, 28, 32, 32, 32, 32]
    edges = [k * PERIOD + 10 * PS + offset for k, offset in enumerate(offsets)]
    count, worst = pi_bench.misplaced(edges, codes, 0.0, 28, static_pair())
    assert count == 1
    assert worst == pytest.approx(TOLERANCE * 1.01, rel=1e-6)


def test_misplaced_holds_edges_to_the_latched_code_not_the_next_one():
    edges = [k * PERIOD + 10 * PS + (4 * LSB if k == 2 else 0) for k in range(5)]
    count, _ = pi_bench.misplaced(edges, [28] * 5, 0.0, 28, static_pair())
    assert count == 1
    count, _ = pi_bench.misplaced(edges, [28, 28, 32, 32, 32], 0.0, 28, static_pair())
    assert count == 0


def test_misplaced_counts_a_swallowed_edge_and_an_invalid_latch():
    edges = [250 * PS + 10 * PS, 750 * PS + 10 * PS, 1000 * PS + 10 * PS]
    count, _ = pi_bench.misplaced(edges, [28, 28, None], 0.0, 28, static_pair())
    assert count == 2


def test_off_code_counts_edges_beyond_one_code_of_their_own_static_phase():
    static = {28: 10 * PS, 32: 10 * PS + 4 * LSB}
    offsets = [0.0, 0.9 * LSB, 4 * LSB - 0.9 * LSB, 4 * LSB + 1.2 * LSB, 4 * LSB]
    codes = [28, 28, 32, 32, 32]
    edges = [k * PERIOD + 10 * PS + offset for k, offset in enumerate(offsets)]
    count, worst = pi_bench.off_code(edges, codes, 0.0, static)
    assert count == 1
    assert worst == pytest.approx(1.2 * LSB, rel=1e-6)


@pytest.mark.parametrize("late, early", [(1.5, -2.5), (2.5, -1.5)])
def test_off_code_takes_the_worst_edge_in_either_order_and_sign(late, early):
    static = {40: 30 * PS}
    edges = [PERIOD + 30 * PS + late * LSB, 2 * PERIOD + 30 * PS + early * LSB]
    count, worst = pi_bench.off_code(edges, [40, 40], 0.0, static)
    assert count == 2
    assert worst == pytest.approx(2.5 * LSB, rel=1e-6)


def test_off_code_holds_an_edge_to_its_own_code_not_the_one_it_left():
    static = {28: 10 * PS, 32: 10 * PS + 4 * LSB}
    edges = [PERIOD + 10 * PS]                                   # at code 28 with code 32 latched
    assert pi_bench.off_code(edges, [32], 0.0, static)[0] == 1
    assert pi_bench.off_code(edges, [28], 0.0, static)[0] == 0


def test_off_code_counts_an_edge_without_a_code_and_refuses_unequal_lists():
    static = {28: 10 * PS}
    assert pi_bench.off_code([PERIOD + 10 * PS], [None], 0.0, static)[0] == 1
    with pytest.raises(MeasurementError):
        pi_bench.off_code([PERIOD, 2 * PERIOD], [28], 0.0, static)


def test_first_edges_reports_the_new_code_against_both_positions():
    steps = [(900 * PS, 28, 32, 50 * PS)]
    edges = [k * PERIOD + 10 * PS + (4 * LSB + 1 * PS if k >= 4 else 0) for k in range(7)]
    codes = [28] * 4 + [32] * 3
    rows = pi_bench.first_edges(edges, codes, 0.0, steps, static_pair())
    assert rows[0]["from_new_ps"] == pytest.approx([1.0, 1.0, 1.0])
    assert rows[0]["old_from_new_ps"] == pytest.approx(-4 * LSB / PS)


def test_held_offset_reads_the_word_before_the_first_step():
    edges = np.array([k * PERIOD + 10 * PS for k in range(12)])
    edges[2] += 9 * PS                                           # settling, before the last word
    edges[7] -= 1.5 * PS
    edges[9] += 20 * PS                                          # after the step
    assert pi_bench.held_offset(edges, 0.0, 10 * PS, 8.5 * PERIOD) == pytest.approx(1.5 * PS, abs=1e-15)
    edges[6] += 2.5 * PS
    assert pi_bench.held_offset(edges, 0.0, 10 * PS, 8.5 * PERIOD) == pytest.approx(2.5 * PS, abs=1e-15)
    assert pi_bench.held_offset(edges, 0.0, 13 * PS, 8.5 * PERIOD) == pytest.approx(4.5 * PS, abs=1e-15)


def test_held_offset_fails_without_an_edge_before_the_step():
    with pytest.raises(MeasurementError):
        pi_bench.held_offset(np.array([5 * PERIOD]), 0.0, 10 * PS, 2 * PERIOD)


def test_divider_slips():
    phase = np.arange(40) * PERIOD + 10 * PS
    word = np.arange(10) * 4 * PERIOD + 60 * PS
    assert pi_bench.divider_slips(phase, word) == 0
    assert pi_bench.divider_slips(np.delete(phase, 13), word) == 1
    assert pi_bench.divider_slips(np.sort(np.append(phase, 13.5 * PERIOD)), word) == 1
    with pytest.raises(MeasurementError):
        pi_bench.divider_slips(phase, word[:1])


def test_bus_steps_reads_codes_and_launch():
    t = np.arange(0, 4e-9, 0.5 * PS)
    word = clock(t, [0.5e-9, 1.5e-9, 2.5e-9], 500 * PS)
    bus = {}
    for name, old, mid, new in zip(pi_bench.BUS_NAMES, pi_bench.code_bits(28), pi_bench.code_bits(32),
                                   pi_bench.code_bits(28)):
        bus[name] = levels(t, [(1.0e-9 + 50 * PS, VDD * mid), (2.0e-9 + 30 * PS, VDD * new)], VDD * old)
    steps = pi_bench.bus_steps(t, bus, word, VDD, 28, 0.2e-9)
    assert [(old, new) for _, old, new, _ in steps] == [(28, 32), (32, 28)]
    assert [launch for *_, launch in steps] == pytest.approx([50 * PS, 30 * PS], abs=0.5 * PS)
    with pytest.raises(MeasurementError, match="start code"):
        pi_bench.bus_steps(t, bus, word, VDD, 60, 0.2e-9)


# PLANNING

def test_word_rise_sits_in_the_widest_gap():
    openings = [7.3 * PS, 68.0 * PS, 143.1 * PS, 202.7 * PS]
    assert pi_bench.word_rise_phase(openings) == pytest.approx((68.0 + 75.1 / 2) * PS)
    assert pi_bench.word_rise_phase([240 * PS, 60 * PS]) == pytest.approx(150 * PS)


def test_table_schedule_runs_a_turn_and_back_to_code_0():
    words = pi_bench.table_schedule()
    assert words[:pi_bench.RUN_IN_WORDS] == [0] * pi_bench.RUN_IN_WORDS
    assert pi_bench.expected_runs(words) == list(range(CODES)) + [0]
    assert words.count(30) == pi_bench.DWELL and words.count(33) == pi_bench.DWELL


def test_one_word_a_code_holds_the_quadrant_ends_twice():
    words = pi_bench.table_schedule(dwell=1)
    assert words.count(31) == 2 and words.count(32) == 2 and words.count(33) == 1


def test_two_words_a_code_hold_only_the_first_code_of_a_quadrant_longer():
    words = pi_bench.table_schedule(dwell=2)
    assert words.count(31) == 2 and words.count(32) == 4 and words.count(33) == 2


def test_table_word_spans_a_whole_window_of_every_quadrant():
    # One window a period where both lines are low, 62.5 ps long, at any phase.
    assert pi_bench.TABLE_WORD_HIGH >= PERIOD + PERIOD / 4 + 30 * PS
    assert pi_bench.TABLE_WORD - pi_bench.TABLE_WORD_HIGH > pi_bench.TABLE_BUS_DELAY + 50 * PS


def probe_window(t, first, second):
    """Window wave of a probe run: one opening a period at phase first, then at phase second."""
    reference = clock_reference()
    opens = [reference + first + k * PERIOD for k in range(8)
             if reference + first + k * PERIOD < pi_bench.PROBE_SWITCH]
    opens += [reference + second + k * PERIOD for k in range(8)
              if pi_bench.PROBE_SWITCH < reference + second + k * PERIOD < pi_bench.PROBE_TSTOP]
    return clock(t, opens, 40 * PS)


def test_window_openings_take_one_opening_a_period_for_each_code():
    t = np.arange(0, pi_bench.PROBE_TSTOP, 0.5 * PS)
    found = pi_bench.window_openings(t, probe_window(t, 180 * PS, 117.5 * PS), VDD)
    assert found == pytest.approx([117.5 * PS, 180 * PS], abs=0.5 * PS)


def test_window_openings_refuse_two_windows_a_period():
    t = np.arange(0, pi_bench.PROBE_TSTOP, 0.5 * PS)
    both = np.maximum(probe_window(t, 180 * PS, 117.5 * PS), probe_window(t, 55 * PS, 242.5 * PS))
    with pytest.raises(MeasurementError, match="more than one window"):
        pi_bench.window_openings(t, both, VDD)


def test_window_openings_refuse_coinciding_parities():
    t = np.arange(0, pi_bench.PROBE_TSTOP, 0.5 * PS)
    with pytest.raises(MeasurementError, match="coincide"):
        pi_bench.window_openings(t, probe_window(t, 180 * PS, 181 * PS), VDD)


def test_compare_tables_removes_the_mean():
    first = {"codes": [0, 1, 2], "out_s": [0, LSB, 2 * LSB], "outb_s": [UI, UI + LSB, UI + 2 * LSB]}
    second = {"codes": [1, 2, 3], "out_s": [LSB + 1 * PS, 2 * LSB + 3 * PS, 0], "outb_s": [UI + LSB + 1 * PS,
                                                                                          UI + 2 * LSB + 3 * PS, 0]}
    result = pi_bench.compare_tables(first, second)
    assert result["codes_compared"] == 2
    assert result["worst_phase_difference_ps"] == pytest.approx(1.0)


# INPUTS

def test_missing_raw_fails(tmp_path):
    schedule = tmp_path / "schedule.json"
    schedule.write_text(json.dumps({"words": [0, 1]}))
    assert pi_bench.main(["table", str(tmp_path / "none.raw"), str(schedule), str(tmp_path / "t.json"),
                          "--vdd", "0.7"]) == 1


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "table.raw"
    raw.write_text("Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                   "No. Points: 3\nVariables:\n\t0\ttime\tvoltage\n\t1\tph\tvoltage\nValues:\n 0\t0\t0\n 1\t1e-12\n")
    schedule = tmp_path / "schedule.json"
    schedule.write_text(json.dumps({"words": [0, 1]}))
    assert pi_bench.main(["table", str(raw), str(schedule), str(tmp_path / "t.json"), "--vdd", "0.7"]) == 1


def test_raw_without_the_mixing_node_fails(tmp_path):
    t = np.arange(0, 1e-9, 1 * PS)
    vectors = {"time": t, "ph": clock(t, [100 * PS], 100 * PS), "phb": clock(t, [200 * PS], 100 * PS),
               "win": np.zeros_like(t)}
    vectors.update({f"latch_{name}": np.zeros_like(t) for name in LATCH_NODES})
    raw = tmp_path / "table.raw"
    write_ascii_raw(raw, vectors)
    schedule = tmp_path / "schedule.json"
    schedule.write_text(json.dumps({"words": [0, 1]}))
    assert pi_bench.main(["table", str(raw), str(schedule), str(tmp_path / "t.json"), "--vdd", "0.7"]) == 1
    assert not (tmp_path / "t.json").exists()


def test_steps_fails_without_results(tmp_path):
    assert pi_bench.main(["steps", str(tmp_path / "none.json")]) == 1


def test_state_file_holds_the_start_code_then_one_state_a_word():
    start, sequence = pi_bench.CROSSING_RUNS["cross_0_96"]
    assert start == 0 and [code for code, _ in sequence][:4] == [127, 0, 126, 0]
    lines = pi_bench.state_file(124, sequence[:6], lambda state, code: pi_bench.code_bits(code)).splitlines()
    assert len(lines) == 7
    assert lines[0] == "0 1s 0s 0s 0s 0s 1s 1s 0 -> 1"      # code 124: quadrant 3, weight 31 - 28
    assert lines[1].startswith("1 1s 0s 0s 0s 0s 0s 0s ")      # code 127
    assert lines[2].startswith("2 0s 0s 0s 0s 0s 0s 0s ")      # code 0
    assert lines[-1].endswith("-> 6")


def crossing_steps():
    """(boundary, size, direction, launch) of every step of the crossing runs that crosses a boundary."""
    found = []
    for start, sequence in pi_bench.CROSSING_RUNS.values():
        old = start
        for code, launch in sequence:
            for boundary in (0, 32, 64, 96):
                below = (code - boundary) % CODES >= 64 and (old - boundary) % CODES < 64
                above = (old - boundary) % CODES >= 64 and (code - boundary) % CODES < 64
                if below or above:
                    size = min((code - old) % CODES, (old - code) % CODES)
                    found.append((boundary, size, "down" if below else "up", launch))
            old = code
    return found


def test_crossing_runs_step_every_size_both_ways_across_every_crossing():
    found = crossing_steps()
    for boundary in (0, 32, 64, 96):
        for size in (1, 2, 3, 4):
            for direction in ("up", "down"):
                assert any(step[:3] == (boundary, size, direction) for step in found), (boundary, size, direction)
        for direction in ("up", "down"):
            launches = {step[3] for step in found if step[:3] == (boundary, 4, direction)}
            assert launches == set(pi_bench.LAUNCH_KINDS)
    for size in (1, 2, 3):
        assert {step[3] for step in found if step[1] == size} == set(pi_bench.LAUNCH_KINDS)


def test_crossing_runs_move_at_most_four_codes_a_word_and_step_inside_a_quadrant():
    inside = set()
    for start, sequence in pi_bench.CROSSING_RUNS.values():
        old = start
        for code, _ in sequence:
            step = (code - old) % CODES
            assert step != 0 and min(step, CODES - step) <= 4
            if code // 32 == old // 32 and min(step, CODES - step) == 4:
                inside.add("up" if step == 4 else "down")
            old = code
    assert inside == {"up", "down"}


def test_launches_stay_in_the_code_bus_window():
    assert min(pi_bench.LAUNCHES.values()) >= 45 * PS
    assert max(pi_bench.LAUNCHES.values()) <= 450 * PS


def test_turn_sequence_wraps_both_ways():
    up = pi_bench.turn_sequence(0, 4, 64)
    down = pi_bench.turn_sequence(0, -4, 64)
    assert [code for code, _ in up][30:34] == [124, 0, 4, 8]
    assert [code for code, _ in down][:3] == [124, 120, 116]
    assert [code for code, _ in up].count(0) == 2


def step_result(pulse_ps, off_code, off_worst_ps, misplaced=0):
    return {"shortest_pulse_s": pulse_ps * PS, "misplaced_edges": misplaced, "divider_slips": 0,
            "worst_edge_out_ps": 1.0, "worst_edge_outb_ps": 2.0, "off_code_edges": off_code,
            "off_code_worst_out_ps": off_worst_ps, "off_code_worst_outb_ps": 0.5, "static_offset_s": 0.4 * PS,
            "steps": 34, "launch_s": {"early": [45 * PS, 47 * PS], "late": [430 * PS, 431 * PS]}}


@pytest.mark.parametrize("order", [1, -1])
def test_combine_sums_the_counts_and_takes_the_worst_of_either_run(order):
    results = [step_result(112.0, 0, 1.5), step_result(108.5, 3, 4.2, misplaced=1)][::order]
    total = pi_bench.combine(results)
    assert total["shortest_pulse_ps"] == pytest.approx(108.5)
    assert total["off_code_edges"] == 3
    assert total["off_code_worst_ps"] == pytest.approx(4.2)
    assert total["misplaced_edges"] == 1
    assert total["steps"] == 68
    assert total["launch_ps"]["early"] == pytest.approx([45, 47])


def test_combine_refuses_a_result_without_the_off_code_count():
    result = step_result(112.0, 0, 1.5)
    del result["off_code_edges"]
    with pytest.raises(KeyError):
        pi_bench.combine([result])


def test_edge_codes_gives_no_code_for_a_latch_between_rails():
    t = np.arange(0, 1e-9, 0.5 * PS)
    edge = 600 * PS
    mix = clock(t, [edge - 60 * PS], 200 * PS)
    win = clock(t, [edge - 100 * PS], 80 * PS)           # opens at 500 ps
    before = [0, 1, 1, 1, 1, 1, 1, 1]                     # code 32 with the even mux at ck180
    after = [0, 0, 1, 1, 1, 1, 1, 1]                      # code 32 with it at ck0
    latches = {name: levels(t, [(400 * PS, VDD * new)], VDD * old)
               for name, old, new in zip(LATCH_NODES, before, after)}
    assert pi_bench.edge_codes(t, [edge], mix, win, latches, VDD) == [32]
    # The even mux moving with every cell on the odd line leaves the code as it is, but the odd
    # mux moving under all 32 units does not.
    latches["even_sel"] = np.interp(t, [0, 470 * PS, 530 * PS, 1e-9], [VDD, 0.5 * VDD, 0.5 * VDD, 0])
    assert pi_bench.edge_codes(t, [edge], mix, win, latches, VDD) == [32]
    latches["odd_sel"] = np.interp(t, [0, 470 * PS, 530 * PS, 1e-9], [0, 0.5 * VDD, 0.5 * VDD, 0])
    assert pi_bench.edge_codes(t, [edge], mix, win, latches, VDD) == [None]
