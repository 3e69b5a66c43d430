import json

import numpy as np
import pytest

from measure import loop_sources
from measure.lane_sources import UI
from measure.patterns import read_sources, evaluate


def test_register_writes_pair_samplers_and_end_with_control():
    writes = loop_sources.register_writes([1, 2, 3, 4, 5, 6, 7, 127])
    assert writes[0] == (0x08, (2 << 8) | 1)
    assert writes[3] == (0x0B, (127 << 8) | 7)
    assert writes[-1] == (0x00, 0x8)


@pytest.mark.parametrize("trims", [[64] * 7, [64] * 7 + [128], [64] * 7 + [True], [64] * 7 + [-1]])
def test_register_writes_refuse_bad_trims(trims):
    with pytest.raises(ValueError):
        loop_sources.register_writes(trims)


def test_each_write_slot_holds_exactly_one_word_edge():
    release, slots, wake = loop_sources.port_timing(loop_sources.register_writes([64] * 8))
    widths = [end - begin for begin, end in slots]
    assert all(width > 1e-9 for width in widths) and all(width < 2e-9 for width in widths)
    assert release < slots[0][0] and wake > slots[-1][1]


def test_digital_points_refuse_changes_too_close():
    with pytest.raises(ValueError):
        loop_sources.digital_points([(1e-9, 1), (1.005e-9, 0)], 5e-9)
    with pytest.raises(ValueError):
        loop_sources.digital_points([(6e-9, 1)], 5e-9)


def written(tmp_path, ppm, phase_ui=2.0):
    wake, start = loop_sources.write(tmp_path, 40e-9, ppm, phase_ui, [64] * 8, form="pwl")
    sources = read_sources((tmp_path / "sources.sp").read_text(), {"vdd": 0.7}, 40e-9)
    tx = json.loads((tmp_path / "tx.json").read_text())
    return wake, start, sources, tx


def test_far_end_is_idle_until_its_start_then_keeps_its_own_period(tmp_path):
    wake, start, sources, tx = written(tmp_path, -5000)
    assert start == pytest.approx(wake + 2 * UI)
    assert tx["period"] == pytest.approx(UI / 0.995)
    _, _, positive = sources["Vtx_vp"]
    _, _, negative = sources["Vtx_vn"]
    before = np.linspace(0, start - 20e-12, 50)
    assert np.allclose(evaluate(positive, before) - evaluate(negative, before), 0)
    # bit k sits at the middle of its own slot
    middles = start + (np.arange(len(tx["bits"]) - 2) + 0.5) * tx["period"]
    difference = evaluate(positive, middles) - evaluate(negative, middles)
    assert np.all(np.sign(difference) == 2 * np.array(tx["bits"][:middles.size]) - 1)


def test_positive_offset_is_a_faster_far_end(tmp_path):
    _, _, _, tx = written(tmp_path, 5000)
    assert tx["period"] < UI


def test_port_writes_the_register_values(tmp_path):
    written(tmp_path, 0)
    port = json.loads((tmp_path / "port.json").read_text())
    sources = read_sources((tmp_path / "sources.sp").read_text(), {"vdd": 0.7}, 40e-9)
    for (begin, end), (address, data) in zip(port["write_slots_s"], port["register_writes"]):
        middle = np.array([(begin + end) / 2])
        read = sum(int(evaluate(sources[f"Vport_reg_wdata{bit}"][2], middle)[0] > 0.35) << bit for bit in range(16))
        where = sum(int(evaluate(sources[f"Vport_reg_addr{bit}"][2], middle)[0] > 0.35) << bit for bit in range(6))
        assert (where, read) == (address, data)
        assert evaluate(sources["Vport_reg_write"][2], middle)[0] == pytest.approx(0.7)
    wake = evaluate(sources["Vport_wake"][2], np.array([port["wake_s"] - 20e-12, port["wake_s"] + 1e-12]))
    assert wake[0] == pytest.approx(0) and wake[1] == pytest.approx(0.7)


def test_start_outside_the_word_is_refused(tmp_path):
    with pytest.raises(ValueError):
        loop_sources.write(tmp_path, 40e-9, 0, 8.0, [64] * 8)
