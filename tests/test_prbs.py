import numpy as np
import pytest

from measure.prbs import Lfsr, check, period, prbs


def test_periods_are_maximal():
    for order in (7, 9, 11):
        length = period(order)
        sequence = prbs(order, 2 * length, seed=1)
        assert np.array_equal(sequence[:length], sequence[length:])
        assert not any(np.array_equal(sequence[:length], np.roll(sequence[:length], shift))
                       for shift in range(1, length))
        assert sequence[:length].sum() == 2 ** (order - 1)


def test_prbs7_from_all_ones():
    expected = "0000001000001100001010001111001000101100111010100111110100001110"
    assert "".join(map(str, prbs(7, 64, seed=0x7F))) == expected


def test_clean_stream_from_any_start():
    stream = prbs(7, 400, seed=0x55)
    for start in (0, 1, 13, 126, 200):
        assert check(stream[start:start + 134]) == (0, 127)


def test_one_flipped_bit_is_one_error():
    stream = prbs(7, 134, seed=0x2A)
    for index in (7, 70, 133):
        damaged = stream.copy()
        damaged[index] ^= 1
        assert check(damaged) == (1, 127)


def test_flipped_seed_bit_gives_many_errors():
    # An error inside the seed makes a wrong register state, so the whole prediction slips.
    stream = prbs(7, 134, seed=0x2A)
    for index in (0, 6):
        damaged = stream.copy()
        damaged[index] ^= 1
        errors, compared = check(damaged)
        assert compared == 127 and errors > 30


def test_inverted_stream_fails():
    errors, _ = check(1 - prbs(7, 134, seed=0x11))
    assert errors > 30


def test_other_polynomial_fails():
    errors, _ = check(prbs(9, 134, seed=0x1FF))
    assert errors > 30


def test_short_input_raises():
    with pytest.raises(ValueError, match="134"):
        check(prbs(7, 133, seed=1))


def test_garbled_input_raises():
    with pytest.raises(ValueError, match="all zero"):
        check(np.zeros(134, dtype=int))
    with pytest.raises(ValueError):
        check([2] * 134)
    with pytest.raises(ValueError):
        prbs(8, 10, seed=1)
    with pytest.raises(ValueError):
        Lfsr(7, 0)
