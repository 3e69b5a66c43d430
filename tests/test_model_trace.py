import numpy as np
import pytest

from model.trace import align, bit_errors, first_good_word, selected_bits, worst


def test_first_good_word_on_a_known_pattern():
    errors = np.array([-1, 1, 1, 0, 1, 0, 0, 0, -1])
    first_bit = np.array([-16, -8, 0, 8, 16, 24, 32, 40, 48])
    assert first_good_word(errors, first_bit) == 24
    assert first_good_word(np.array([-1, 0, 0, 0]), np.array([-8, 0, 8, 16])) == 0
    assert first_good_word(np.array([0, 0, 1]), np.array([0, 8, 16])) is None
    with pytest.raises(ValueError):
        first_good_word(np.array([-1, -1]), np.array([0, 8]))


def test_an_unchecked_word_between_errors_does_not_count():
    errors = np.array([1, 0, -1, 1, -1, 0])
    first_bit = np.array([0, 8, 16, 16, 24, 24])
    assert first_good_word(errors, first_bit) == 24


def test_worst_in_both_orders():
    assert worst([12, 40, 7]) == 40 and worst([7, 40, 12]) == 40
    assert worst([3, None, 5]) is None and worst([None, 5]) is None
    with pytest.raises(ValueError):
        worst([])


def test_selected_bits_of_7_8_and_9_bit_words():
    samples = np.array([0x80000000, 0x11111111, 0x0000000F, 0x88888888], dtype=np.int64)
    phase = np.array([0, 0, 3, 3])
    count = np.array([8, 8, 9, 8])
    selected = selected_bits(samples, phase, count)
    assert selected.first_bit.tolist() == [0, 8, 16, 25]
    assert selected.bits[8:16].tolist() == [1] * 8
    # a 9-bit word starts with the last word's sample 31, then samples 3, 7, ...
    assert selected.position[16:25].tolist() == [-1, 3, 7, 11, 15, 19, 23, 27, 31]
    assert selected.bits[16:25].tolist() == [0, 1, 0, 0, 0, 0, 0, 0, 0]
    assert selected.bits[25:].tolist() == [1] * 8

    seven = selected_bits(np.array([0xFFFFFFFE], dtype=np.int64), np.array([0]), np.array([7]))
    assert seven.position.tolist() == [4, 8, 12, 16, 20, 24, 28] and seven.bits.tolist() == [1] * 7
    with pytest.raises(ValueError):
        selected_bits(np.array([0]), np.array([0]), np.array([6]))


def test_alignment_and_errors():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, 400).astype(np.uint8)
    bits = np.concatenate((np.ones(10, dtype=np.uint8), sent[5:200]))
    estimate = np.concatenate((np.full(10, -1), np.arange(5, 200) + 1))   # timing off by one
    lag = align(bits, estimate, sent)
    assert lag == -5
    errors = bit_errors(bits, lag, sent, 0, 150)
    assert errors[:5].tolist() == [1] * 5                 # before the first sent bit
    assert np.all(errors[10:155] == 0) and np.all(errors[155:] == -1)
    damaged = bits.copy()
    damaged[50] ^= 1
    assert bit_errors(damaged, lag, sent, 0, 150)[50] == 1
    assert bit_errors(bits, lag, sent, 0, 150, early_is_error=False)[:5].tolist() == [-1] * 5
