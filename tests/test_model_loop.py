import math

import pytest

from model import loop
from model.loop import (ACQUIRE, COAST, FAST_WORDS, K1_PULL, K2_FAST, QUIET_WORDS, SLIP_LIMIT, STEP_LIMIT, TRACK,
                        UNIT_PPM, Logic, decode, encode, gains, gather, pi_codes, ppm_of, preset_of, slip_units)

ALTERNATING = (0, 1)


def word(edge_class, pattern=ALTERNATING, shift=0):
    """32 samples a quarter UI apart of data whose edges fall in `edge_class` (between samples 4m + class - 1
    and 4m + class), bit 0 the earliest."""
    phase = ((edge_class - 0.5) / 4) % 1
    samples = 0
    for i in range(32):
        samples |= pattern[(math.floor(i / 4 - phase) + shift) % len(pattern)] << i
    return samples


def acquiring(**settings):
    """A twin that has just entered ACQUIRE, with the kept samples filled by a class 1 word."""
    logic = Logic(**settings)
    logic.step(word(1), 0)
    logic.step(word(1), 1)
    assert logic.state == ACQUIRE
    return logic


def feed(logic, classes, wake=1):
    for edge_class in classes:
        logic.step(word(edge_class), wake)
    return logic


# OSPD AND BBPD
@pytest.mark.parametrize("edge_class, vote", [(0, 1), (1, -1), (2, -1), (3, 1)])
def test_position_and_vote(edge_class, vote):
    logic = Logic()
    logic.step(word(edge_class), 0)
    logic.step(word(edge_class), 0)
    assert logic.position == edge_class
    assert logic.counts[edge_class] == 8 and sum(logic.counts) == 8
    assert logic.vote == vote
    assert (logic.early, logic.late) == ((8, 0) if vote > 0 else (0, 8))


def test_tie_goes_to_the_lowest_class():
    logic = Logic()
    logic.step(0, 0)
    samples = (1 << 2) | (1 << 6) | (1 << 7)          # edges at 2, 3, 6 and 8: classes 2, 3, 2, 0
    logic.step(samples, 0)
    assert logic.counts == (1, 0, 2, 1) and logic.position == 2
    logic.step(0, 0)
    logic.step((1 << 1) | (1 << 3), 0)                 # edges at 1, 2, 3, 4: one in each class
    assert logic.counts == (1, 1, 1, 1) and logic.position == 0


def test_no_edge_word():
    logic = Logic()
    logic.step(0, 0)
    logic.step(0, 0)
    assert logic.no_edge and logic.vote == 0
    assert not logic.acquired and logic.count == 0 and logic.data == 0


def test_bbpd_uses_the_last_word_samples():
    # Only the pair (D(-1), E(-1), D(0)) switches: s[28] and s[30] of the last word are 1, s[0] is 0.
    logic = Logic()
    logic.step((1 << 28) | (1 << 30) | (1 << 31), 0)
    logic.step(0, 0)
    assert (logic.early, logic.late, logic.vote) == (1, 0, 1)
    logic.step(1 << 28, 0)
    logic.step(0, 0)
    assert (logic.early, logic.late, logic.vote) == (0, 1, -1)


# ESTIMATOR
def test_two_slips_up_give_the_preset():
    logic = feed(acquiring(), [1] * 3 + [2] * 10 + [3] * 10 + [0] * 2)
    assert logic.done and not logic.small
    span = 20                           # reference at the second class 2 word, second slip 20 words later
    assert logic.span == span
    assert logic.preset == 8192 // span == 409
    assert (logic.k1, logic.k2) == gains(409)
    assert ppm_of(logic.preset) == pytest.approx(-409 * UNIT_PPM)


def test_two_slips_down_give_a_negative_preset():
    # the first slip comes 34 words after the clear, so the window is widened from its reset value
    logic = feed(acquiring(quiet_words=64), [1] * 3 + [0] * 30 + [3] * 30 + [2] * 2)
    assert logic.done and logic.preset == -(8192 // 60) == -136
    assert (logic.k1, logic.k2) == gains(-136)


def test_a_move_must_be_held_two_words():
    logic = feed(acquiring(), [1] * 3 + [2, 1] + [1] * 5)
    assert not logic.dir_valid and logic.q == 1
    feed(logic, [2, 2])
    assert logic.dir_valid and logic.last_dir == 1 and logic.slips == 0 and logic.age == 0


def test_a_reversal_restarts_the_count():
    logic = feed(acquiring(), [1] * 3 + [2] * 6 + [1] * 8)
    assert logic.dir_valid and logic.last_dir == 0 and logic.slips == 0 and logic.age == 6
    feed(logic, [0] * 12 + [3] * 2)
    assert logic.done and logic.span == 8 + 12
    assert logic.preset == -(8192 // 20)


def test_a_jump_of_two_classes_clears_the_direction():
    logic = feed(acquiring(), [1] * 3 + [2] * 4 + [0] * 4)
    assert not logic.dir_valid and logic.slips == 0 and logic.q == 0


def test_short_span_is_limited_to_eight_words():
    logic = feed(acquiring(), [1] * 3 + [2] * 2 + [3] * 2 + [0] * 2)
    assert logic.span == 4 and logic.preset == 8192 // 8 == 1024
    feed(logic, [0] * 3)
    assert logic.state == TRACK and logic.I == 1023


@pytest.mark.parametrize("quiet_words, words", [(QUIET_WORDS, QUIET_WORDS), (128, 128), (255, 255), (1, 1), (0, 1)])
def test_quiet_line_reads_as_small(quiet_words, words):
    logic = feed(acquiring(quiet_words=quiet_words), [2] * (words - 1))
    assert not logic.done
    feed(logic, [2])
    assert logic.done and logic.small and logic.preset == 0 and (logic.k1, logic.k2) == gains(0)


def test_the_first_slip_must_come_within_the_window():
    # the first slip is held on word 31, the last word of a 32-word window
    logic = feed(acquiring(quiet_words=32), [1] * 3 + [2] * 27 + [3] * 27 + [0] * 2)
    assert logic.done and not logic.small and logic.span == 54
    # a word later, the window has closed
    logic = feed(acquiring(quiet_words=32), [1] * 3 + [2] * 28 + [3] * 2)
    assert logic.done and logic.small and logic.preset == 0


def test_a_long_window_gives_spans_past_255_words():
    logic = feed(acquiring(quiet_words=255), [0] * 97 + [1] * 100 + [2] * 250 + [3] * 2)
    assert logic.done and not logic.small and logic.span == 350 and logic.preset == 8192 // 350


def test_gains_table():
    assert gains(0) == (3, 1) and gains(130) == (3, 1) and gains(-131) == (3, 1)
    assert gains(392) == (3, 1) and gains(393) == (2, 1) and gains(-1024) == (2, 1)
    assert preset_of(20, 1) == 409 and preset_of(3, 0) == -1024 and preset_of(350, 1) == 23


# SEQUENCER AND LOOP FILTER
def test_load_then_track_then_coast():
    logic = feed(acquiring(), [1] * 3 + [2] * 10 + [3] * 10 + [0] * 2)
    assert logic.state == ACQUIRE and logic.done
    feed(logic, [0])
    k1, _ = gains(409)
    assert logic.state == TRACK and logic.I == 409 and (logic.K1, logic.K2) == gains(409) and logic.P == 0
    assert not logic.centred

    # class 0 edges vote early: the code rises by I + 32 K1_PULL up to the step limit, and I holds until centred
    before = logic.P
    feed(logic, [0])
    assert logic.vote == 1 and not logic.centred
    assert logic.P == before + min(409 + 32 * K1_PULL, STEP_LIMIT) and logic.I == 409

    # class 1 edges vote late, but sample 0 sits near the data edge there, so the loop is not centred
    before = logic.P
    feed(logic, [1])
    assert logic.vote == -1 and not logic.centred
    assert logic.P == before + 409 - 32 * K1_PULL and logic.I == 409

    # class 3 edges vote early again: centred, still at the pull-in gain for this word
    before = logic.P
    feed(logic, [3])
    assert logic.vote == 1 and logic.centred and logic.fast == FAST_WORDS
    assert logic.P == before + min(409 + 32 * K1_PULL, STEP_LIMIT) and logic.I == 409
    before = logic.P
    feed(logic, [0])
    assert logic.P == before + 409 + 32 * k1 and logic.I == 409 + K2_FAST and logic.fast == FAST_WORDS - 1

    # wake low: this word still tracks, then the PIs turn at I with the votes frozen
    integral = logic.I
    feed(logic, [0], wake=0)
    assert logic.state == COAST and logic.I == integral + K2_FAST
    integral = logic.I
    position = logic.P
    feed(logic, [0, 1, 2, 3, 0], wake=0)
    assert logic.I == integral and logic.P == (position + 5 * integral) % 32768

    feed(logic, [0], wake=1)
    assert logic.state == TRACK and logic.P == (position + 6 * integral) % 32768 and logic.centred


def small_tracking():
    """A twin tracking after a small estimate, with no vote taken yet."""
    logic = feed(acquiring(), [2] * (QUIET_WORDS + 1))
    assert logic.state == TRACK and logic.small and logic.I == 0 and not logic.centred
    return logic


def test_pull_in_waits_for_a_reversal_near_the_centre():
    logic = small_tracking()
    position = logic.P
    feed(logic, [1, 1, 2])                       # late votes
    assert not logic.centred and logic.I == 0 and logic.P == (position - 3 * 32 * K1_PULL) % 32768

    # the last vote is kept through a coast and a word without edges
    feed(logic, [2], wake=0)
    feed(logic, [2, 2], wake=0)
    assert logic.state == COAST and not logic.centred
    logic.step(0, 0)
    logic.step(0, 1)
    logic.step(0, 1)
    assert logic.state == TRACK and logic.vote == 0 and not logic.centred

    # reversals with the edges in class 0 or 1 leave the pull-in running
    feed(logic, [0])
    assert logic.vote == 1 and logic.position == 0 and not logic.centred
    feed(logic, [1])
    assert logic.vote == -1 and logic.position == 1 and not logic.centred
    assert logic.I == 0 and logic.fast == 0

    # one in class 3 ends it
    feed(logic, [3])
    assert logic.vote == 1 and logic.centred and logic.fast == FAST_WORDS and logic.I == 0


def test_a_reversal_in_class_2_centres():
    logic = feed(small_tracking(), [0, 2])
    assert logic.vote == -1 and logic.position == 2 and logic.centred


def test_integral_gear():
    logic = feed(small_tracking(), [2, 3])
    assert logic.centred and logic.fast == FAST_WORDS and logic.I == 0

    # K2_FAST a vote in track, the count held through coast
    feed(logic, [3] * 10)
    assert logic.I == 10 * K2_FAST and logic.fast == FAST_WORDS - 10
    feed(logic, [3], wake=0)
    assert logic.state == COAST and logic.I == 11 * K2_FAST and logic.fast == FAST_WORDS - 11
    feed(logic, [3] * 5, wake=0)
    feed(logic, [3], wake=1)
    assert logic.state == TRACK and logic.I == 11 * K2_FAST and logic.fast == FAST_WORDS - 11

    # the rest of the fast words, then the loaded K2
    feed(logic, [2] * (FAST_WORDS - 11))
    assert logic.fast == 0 and logic.I == (11 - (FAST_WORDS - 11)) * K2_FAST
    integral = logic.I
    k2 = gains(0)[1]
    feed(logic, [2, 2, 0])
    assert logic.K2 == k2 and logic.I == integral - k2

    # a later reversal does not start the fast words again
    feed(logic, [2, 3, 2])
    assert logic.centred and logic.fast == 0


# SLIP CORRECTION IN TRACK
WIDE_LIMIT = 512             # a limit at which the correction follows the gap


@pytest.fixture(params=[SLIP_LIMIT, WIDE_LIMIT], ids=["shipped limit", "wide limit"])
def limit(request, monkeypatch):
    monkeypatch.setattr(loop, "SLIP_LIMIT", request.param)
    return request.param


def centred_tracking_from_small():
    """A twin tracking and centred after a small estimate, whose track detector holds class 3 with no direction."""
    logic = feed(small_tracking(), [2, 3, 3])
    assert logic.centred and logic.t_valid and logic.t_pos == 3 and not logic.t_dir_valid
    return logic


def step_integral(logic, edge_class, wake=1):
    """Feeds one word and returns the change of I that is not the vote's."""
    k2 = (K2_FAST if logic.fast else logic.K2) if logic.centred and logic.state == TRACK else 0
    before = logic.I
    feed(logic, [edge_class], wake)
    return logic.I - before - k2 * logic.vote


def integral_steps(logic, classes, wake=1):
    return [step_integral(logic, edge_class, wake) for edge_class in classes]


def test_slip_table(limit):
    assert SLIP_LIMIT == 16 and slip_units(0) == slip_units(6) == limit
    expected = {7: 512, 8: 455, 31: 128, 254: 16, 255: 16}
    assert {gap: slip_units(gap) for gap in expected} == {gap: min(units, limit) for gap, units in expected.items()}


@pytest.mark.parametrize("classes, sign", [((0, 1), 1), ((2, 1), -1)])
def test_a_slip_reaches_the_integral_two_words_later(limit, classes, sign):
    logic = centred_tracking_from_small()
    first, second = classes
    assert step_integral(logic, first) == 0
    assert step_integral(logic, first) == 0 and logic.t_dir == (sign > 0) and logic.gap == 0
    assert integral_steps(logic, [first] * 30) == [0] * 30
    assert step_integral(logic, second) == 0 and logic.gap == 31

    # the move is held in its second word, 32 words after the move before it: 4096 / 32 units
    units = sign * min(128, limit)
    assert step_integral(logic, second) == 0 and logic.slip == units and logic.gap == 0
    assert (logic.waiting, logic.due) == (units, 0)
    assert step_integral(logic, second) == 0 and (logic.waiting, logic.due) == (0, units)
    assert step_integral(logic, second) == units and (logic.waiting, logic.due) == (0, 0)


def test_a_slip_soon_after_the_last_is_clamped(limit):
    logic = centred_tracking_from_small()
    feed(logic, [0, 0])
    assert integral_steps(logic, [1] * 4) == [0, 0, 0, limit]


def test_a_long_gap_saturates(limit):
    logic = centred_tracking_from_small()
    feed(logic, [2, 2] + [2] * 300)
    assert logic.gap == 255
    assert integral_steps(logic, [1] * 4) == [0, 0, 0, -16]


def test_a_reversal_or_a_jump_adds_nothing(limit):
    logic = centred_tracking_from_small()
    feed(logic, [0, 0])
    assert logic.t_dir == 1 and logic.t_dir_valid
    assert integral_steps(logic, [3, 3]) == [0, 0]
    assert logic.t_dir == 0 and logic.t_dir_valid and logic.gap == 0

    # 3 to 1 is two classes: the direction is cleared, so the move after it only takes a direction
    assert integral_steps(logic, [1, 1]) == [0, 0]
    assert not logic.t_dir_valid and logic.t_pos == 1 and logic.gap == 0
    assert integral_steps(logic, [2, 2]) == [0, 0]
    assert logic.t_dir == 1 and logic.t_dir_valid
    assert integral_steps(logic, [3] * 4) == [0, 0, 0, limit]


def test_a_move_must_be_held_in_track(limit):
    logic = centred_tracking_from_small()
    feed(logic, [0, 0])
    assert integral_steps(logic, [1, 0, 1, 0]) == [0, 0, 0, 0]
    assert logic.t_pos == 0 and logic.gap == 4

    # words without edges count in the gap and keep the last position
    logic.step(0, 1)
    logic.step(0, 1)
    assert logic.no_edge and logic.gap == 6 and logic.t_prev == 0
    assert integral_steps(logic, [1] * 4) == [0, 0, 0, min(4096 // 8, limit)]


def test_no_slip_correction_during_pull_in(limit):
    # the reversal comes with the edges in class 0, so the loop stays in its pull-in
    logic = small_tracking()
    feed(logic, [2, 2, 1, 1, 0])
    assert not logic.centred and logic.t_dir == 0 and logic.t_dir_valid and logic.gap == 1
    feed(logic, [0])
    assert not logic.centred and logic.vote == 1 and logic.gap == 0
    assert logic.slip == 0 and logic.waiting == 0 and logic.I == 0


def test_centring_forgets_the_pull_in_direction(limit):
    # the pull-in moves the edges up from class 1 to 2, and the reversal in class 3 centres the loop
    logic = feed(small_tracking(), [1, 1, 2, 2])
    assert not logic.centred and logic.t_pos == 2 and logic.t_dir == 1 and logic.t_dir_valid
    feed(logic, [3])
    assert logic.centred and logic.t_pos == 2 and logic.t_valid and not logic.t_dir_valid

    # the next move up only takes the direction, and the one after it is the first slip
    assert step_integral(logic, 3) == 0
    assert logic.t_pos == 3 and logic.t_dir == 1 and logic.t_dir_valid and logic.slip == 0 and logic.waiting == 0
    assert integral_steps(logic, [0] * 4) == [0, 0, 0, limit]


@pytest.mark.parametrize("words_to_wake_low, reaches", [(0, False), (1, False), (2, True)])
def test_a_pending_correction_needs_track_when_due(limit, words_to_wake_low, reaches):
    logic = centred_tracking_from_small()
    feed(logic, [0, 0, 1])
    wakes = [1] * words_to_wake_low + [0] + [0] * (2 - words_to_wake_low)
    steps = [step_integral(logic, 1, wake) for wake in wakes]
    assert logic.state == COAST and (logic.waiting, logic.due) == (0, 0)
    assert steps == [0, 0, limit if reaches else 0]

    # nothing arrives in later coast words or after the next wake
    integral = logic.I
    feed(logic, [1, 1], wake=0)
    assert logic.I == integral
    assert integral_steps(logic, [1] * 3) == [0, 0, 0]


def test_slip_registers_held_in_coast_and_cleared_on_entry_to_track(limit):
    logic = centred_tracking_from_small()
    feed(logic, [0, 0, 0, 0])
    assert logic.t_dir_valid and logic.gap == 2

    # the word in which wake falls still tracks, then coast holds everything
    feed(logic, [1], wake=0)
    assert logic.state == COAST and logic.gap == 3 and logic.t_prev == 1
    feed(logic, [1, 2, 2, 3, 3], wake=0)
    assert logic.state == COAST and logic.gap == 3 and logic.t_pos == 0 and logic.t_prev == 1 and logic.t_dir_valid

    # entry into track clears them, so the first moves of a burst take no slip
    feed(logic, [3], wake=1)
    assert logic.state == TRACK
    assert (logic.t_valid, logic.t_prev_valid, logic.t_dir_valid, logic.gap) == (0, 0, 0, 0)
    assert integral_steps(logic, [0, 0, 1, 1, 2, 2, 2, 2]) == [0] * 7 + [limit]


def test_slip_registers_cleared_on_entry_from_acquire():
    logic = feed(acquiring(), [2] * QUIET_WORDS)
    logic.gap, logic.t_dir_valid, logic.t_valid = 9, 1, 1
    assert logic.state == ACQUIRE
    feed(logic, [2])
    assert logic.state == TRACK and (logic.gap, logic.t_dir_valid, logic.t_valid) == (0, 0, 0)


def test_slip_and_vote_share_the_clamp(limit):
    logic = centred_tracking_from_small()
    feed(logic, [0, 0, 1, 1, 1])
    assert logic.due == limit
    logic.I = 1020
    feed(logic, [1])
    assert logic.vote == -1 and logic.I == 1023

    # a slip up, a reversal, and a slip down
    feed(logic, [2, 2, 1, 1, 0, 0, 0])
    assert logic.due == -limit
    logic.I = -1020
    feed(logic, [0])
    assert logic.vote == 1 and logic.I == -1023


def test_wake_low_in_acquire_coasts_as_for_a_small_offset():
    logic = feed(acquiring(), [1] * 3 + [2] * 4)
    assert logic.dir_valid
    feed(logic, [2], wake=0)
    assert logic.state == COAST and logic.locked_once and not logic.acq_timed_out
    assert logic.I == 0 and (logic.K1, logic.K2) == (2, 1) and not logic.done
    feed(logic, [2, 2], wake=0)
    assert logic.P == 0 and logic.I == 0

    # later wakes track at once, and the estimator stays as it was
    feed(logic, [2], wake=1)
    assert logic.state == TRACK and logic.dir_valid and not logic.done


def test_wake_low_wins_over_done():
    logic = feed(acquiring(), [1] * 3 + [2] * 10 + [3] * 10 + [0] * 2)
    assert logic.done and logic.preset == 409
    feed(logic, [0], wake=0)
    assert logic.state == COAST and logic.I == 0 and (logic.K1, logic.K2) == (2, 1)


def test_step_is_clamped_to_four_codes():
    logic = feed(acquiring(), [1] * 3 + [2] * 2 + [3] * 2 + [0] * 2 + [0])
    assert logic.state == TRACK and logic.I == 1023
    position = logic.P
    feed(logic, [0])
    assert logic.P == position + 1024 and logic.I == 1023


def test_acquisition_time_out():
    logic = Logic(acq_timeout=10)
    logic.step(word(1), 0)
    logic.step(word(1), 1)
    feed(logic, [1, 2] * 4 + [1])
    assert logic.state == ACQUIRE
    feed(logic, [2])
    assert logic.state == TRACK and logic.acq_timed_out and logic.I == 0 and (logic.K1, logic.K2) == (2, 1)


# BIT SELECTOR
def test_selector_acquires_opposite_the_edges():
    logic = Logic()
    logic.step(word(3, pattern=(1, 1, 0, 1, 0, 0)), 0)
    assert logic.acquired and logic.phase == 1 and logic.count == 8


def test_selector_steps_toward_the_centre_and_picks_bits():
    logic = Logic()
    pattern = (1, 0, 0, 1, 1, 1, 0)
    logic.step(word(2, pattern), 0)
    assert logic.phase == 0
    expected = [pattern[(n - 1) % 7] for n in range(8)]
    assert [(logic.data >> n) & 1 for n in range(8)] == expected

    # edges at the selected phase: step one sample later
    logic.step(word(0, pattern, shift=8), 0)
    assert logic.phase == 1 and logic.count == 8


def test_seven_and_nine_bit_words():
    logic = Logic()
    logic.step(word(1), 0)                       # acquires at phase 3
    assert logic.phase == 3
    logic.step(word(3), 0)                       # edges at class 3: phase 3 moves on to 0, dropping sample 0
    assert logic.phase == 0 and logic.count == 7
    assert logic.data == gather(word(3) >> 4) & 0x7F
    logic.step(word(1), 0)                       # edges at class 1, next to phase 0: back to 3, nine bits
    assert logic.phase == 3 and logic.count == 9
    assert logic.data & 1 == word(3) >> 31


def centred_tracking():
    logic = feed(acquiring(), [1] * 3 + [2] * 2 + [3] * 2 + [0] * 4 + [2])
    assert logic.state == TRACK and logic.centred
    return logic


@pytest.mark.parametrize("phase, edge_class", [(1, 3), (3, 2)])
def test_centre_rule_only_while_tracking_and_centred(phase, edge_class):
    # The edges sit inside the zone of the phase and inside the zone of phase 0.
    uncentred = feed(acquiring(), [1] * 3 + [2] * 2 + [3] * 2 + [0] * 3)
    assert uncentred.state == TRACK and not uncentred.centred
    for logic, wake in ((Logic(), 0), (uncentred, 1), (centred_tracking(), 1)):
        logic.step(word(edge_class), wake)
        logic.phase = phase
        centre = logic.state == TRACK and logic.centred
        logic.step(word(edge_class), wake)
        if centre:
            assert logic.phase == 0 and logic.count == (7 if phase == 3 else 8)
        else:
            assert logic.phase == phase and logic.count == 8


@pytest.mark.parametrize("phase", [1, 3])
def test_centre_rule_holds_on_a_word_without_edges(phase):
    logic = centred_tracking()
    logic.step(0, 1)
    logic.phase = phase
    logic.step(0, 1)
    assert logic.no_edge and logic.phase == phase and logic.count == 8


# CODE BUS
def test_pi_codes_and_encoding():
    assert pi_codes(120) == [120, 8, 24, 40]
    assert encode(0) == (0, 0, 0) and encode(31) == (0, 0, 31) and encode(32) == (0, 1, 31)
    assert encode(64) == (1, 1, 0) and encode(96) == (1, 0, 31) and encode(127) == (1, 0, 0)
    assert all(decode(*encode(code)) == code for code in range(128))
