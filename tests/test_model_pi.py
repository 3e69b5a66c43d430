import numpy as np
import pytest

from model import pi as pi_model

UI = 125e-12


def test_ideal_table_spaces_samples_a_quarter_ui():
    table = pi_model.ideal(UI)
    assert np.allclose(table.spacing(), 0.25)
    assert table.spacing_error() == pytest.approx(0, abs=1e-12)
    assert table.worst_inl() == pytest.approx(0, abs=1e-12)
    assert np.allclose(table.sample_offsets(37), 0)


def test_made_up_table_alternates():
    table = pi_model.alternating(UI)
    spacing = table.spacing()
    assert spacing[0, :4] == pytest.approx([0.17, 0.33, 0.17, 0.33])
    assert spacing[16, :4] == pytest.approx([0.33, 0.17, 0.33, 0.17])
    assert spacing[8] == pytest.approx([0.25] * 8)
    assert table.spacing_error() == pytest.approx(0.08)
    assert table.worst_inl() == pytest.approx(0.04)
    # PIs 32 codes apart share their INL, so samples 0.5 UI apart stay 0.5 UI apart
    offsets = table.sample_offsets(5)
    assert offsets[0] == pytest.approx(offsets[2]) and offsets[1] == pytest.approx(offsets[3])


def test_each_pi_at_its_own_code():
    phase = np.arange(33) / 64 * UI
    phase[16] += 3e-12                        # code 16 of every quadrant is 3 ps late
    table = pi_model.PiTable(UI, phase, np.zeros(33))
    offsets = table.sample_offsets(0)         # PIs at codes 0, 16, 32, 48: PIs 1 and 3 sit at weight 16
    assert offsets[[1, 3, 5, 7]] == pytest.approx([3e-12] * 4)
    assert offsets[[0, 2, 4, 6]] == pytest.approx([0] * 4)
    assert table.sample_offsets(16)[[0, 2]] == pytest.approx([3e-12] * 2)


def test_complement_edges_take_samples_0_to_3_of_each_8():
    complement = np.full(33, 2e-12)
    table = pi_model.PiTable(UI, np.arange(33) / 64 * UI, complement)
    offsets = table.sample_offsets(0)
    assert offsets[:4] == pytest.approx([2e-12] * 4)
    assert offsets[4:8] == pytest.approx([0] * 4)
    assert offsets[8:12] == pytest.approx([2e-12] * 4)


def test_table_shape_is_checked():
    with pytest.raises(ValueError):
        pi_model.PiTable(UI, np.zeros(32), np.zeros(33))
    with pytest.raises(ValueError):
        pi_model.PiTable(UI, np.full(33, np.nan), np.zeros(33))


def test_every_pi_shares_a_plain_table():
    table = pi_model.alternating(UI)
    code = np.arange(128)
    for pi in range(4):
        assert np.array_equal(table.error_of(pi, code), table.error(code))
        assert np.array_equal(table.complement_error_of(pi, code), table.complement_error(code))


def test_drawn_table_moves_the_samples_of_one_output():
    plain = pi_model.ideal(UI)
    out_offset, outb_offset = np.zeros((4, 4)), np.zeros((4, 4))
    outb_offset[1, 0] = 2e-12                 # PI 1's complement in quadrant 0
    out_offset[3, 2] = -1e-12                 # PI 3's true output in quadrant 2
    table = pi_model.DrawnTable(plain, out_offset, outb_offset)
    offsets = table.sample_offsets(0)         # PI 1 at 16, PI 3 at 48: quadrants 0 and 1
    expected = np.zeros(32)
    expected[[1, 9, 17, 25]] = 2e-12          # samples of PI 1 with i mod 8 < 4
    assert offsets == pytest.approx(expected, abs=1e-18)
    offsets = table.sample_offsets(20)        # PI 1 at 36, PI 3 at 68: quadrants 1 and 2
    expected = np.zeros(32)
    expected[[7, 15, 23, 31]] = -1e-12        # samples of PI 3 with i mod 8 >= 4
    assert offsets == pytest.approx(expected, abs=1e-18)
    assert table.spacing_error() == pytest.approx(2e-12 / UI)


def test_drawn_table_shape_is_checked():
    with pytest.raises(ValueError):
        pi_model.DrawnTable(pi_model.ideal(UI), np.zeros((4, 3)), np.zeros((4, 4)))
    with pytest.raises(ValueError):
        pi_model.DrawnTable(pi_model.ideal(UI), np.zeros((4, 4)), np.full((4, 4), np.nan))
