import json

import pytest

from measure.lane_sources import pi_code_bits, trim_bits, write
from measure.prbs import prbs


def test_pi_code_corners():
    assert pi_code_bits(0) == [0, 0, 0, 0, 0, 0, 0]
    assert pi_code_bits(31) == [0, 0, 1, 1, 1, 1, 1]
    assert pi_code_bits(32) == [0, 1, 1, 1, 1, 1, 1]
    assert pi_code_bits(63) == [0, 1, 0, 0, 0, 0, 0]
    assert pi_code_bits(64) == [1, 1, 0, 0, 0, 0, 0]
    assert pi_code_bits(127) == [1, 0, 0, 0, 0, 0, 0]


def test_pi_code_range():
    with pytest.raises(ValueError):
        pi_code_bits(128)
    with pytest.raises(ValueError):
        pi_code_bits(-1)


def test_trim_is_offset_binary():
    assert trim_bits(64) == [1, 0, 0, 0, 0, 0, 0]
    assert trim_bits(63) == [0, 1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        trim_bits(200)


def test_written_sources(tmp_path):
    write(tmp_path, 2e-9, code=0, trim=64)
    deck = (tmp_path / "sources.sp").read_text()
    for name in ["Vtx_vp", "Vtx_vn", "Vtx_ap", "Vtx_bp", "Vck0", "Vck270", "Vpi3_wt0", "Vs7_trim6"]:
        assert f"\n{name} " in deck
    assert "Rtx_b_p tx_b_p far_bp 50" in deck
    assert "Rterm_bp near_bp term_cm 50" in deck
    assert "Vs0_trim6 s0_trim6 0 {vdd}" in deck
    assert "Vs0_trim5 s0_trim5 0 0" in deck
    tx = json.loads((tmp_path / "tx.json").read_text())
    assert tx["ui"] == pytest.approx(125e-12)
    assert tx["bits"] == [int(bit) for bit in prbs(7, len(tx["bits"]), 0x7F)]
    assert len(tx["bits"]) == 18
