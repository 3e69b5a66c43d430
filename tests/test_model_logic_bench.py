from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import loop
from model.params import ParamsError
from model.sim import Lane, run
from tb import logic_bench as B

CASE = Path(__file__).parent / "cases" / "model_params_synthetic.json"


@pytest.fixture(scope="module")
def corner():
    return B.Corner(CASE)


def test_bus_decodes_to_the_codes_of_the_four_pis():
    for code in (0, 5, 31, 32, 63, 64, 100, 127):
        bus = 0
        for k, pi_code in enumerate(loop.pi_codes(code)):
            sel1, sel0, weight = loop.encode(pi_code)
            bus |= (sel1 << 6 | sel0 << 5 | weight) << (7 * k)
        assert B.decode_bus(bus) == loop.pi_codes(code)


def test_switched_transmitter_changes_its_period_at_the_switch(corner):
    ui = corner.params.ui
    transmitter = B.transmitter_for(corner, 5000, 1, 0, 400, rj_ui=0.0, kind=B.SwitchedTransmitter,
                                    ppm_after=-5000, switch_slot=200)
    spacing = np.diff(transmitter.edges) / ui
    assert spacing[:199] == pytest.approx(1 / 1.005) and spacing[201:] == pytest.approx(1 / 0.995)


def estimate_stub(preset):
    trace = SimpleNamespace(done=np.array([0, 1, 1]), preset=np.array([0, preset, preset]))
    return SimpleNamespace(case=lambda: SimpleNamespace(trace=trace))


def test_estimate_rule_takes_the_sign_and_the_reach():
    # a falling code (negative preset) is a faster far end
    assert B.estimate_rule(estimate_stub(-655), 5000)[0]
    assert not B.estimate_rule(estimate_stub(-655), -5000)[0]
    assert not B.estimate_rule(estimate_stub(-1310), 5000)[0]
    assert B.estimate_rule(estimate_stub(0), 1000)[0] and not B.estimate_rule(estimate_stub(0), 5000)[0]
    assert not B.estimate_rule(estimate_stub(0), 1000, quiet_words=128)[0]


@pytest.fixture(scope="module")
def locked(corner):
    """A short closed loop of the model at 0 ppm, as a case the bench's checks can read."""
    words = 300
    transmitter = B.transmitter_for(corner, 0, 3, 6, (words - 10) * 8)
    link = B.link_for(corner, transmitter)
    lane = Lane(link, B.wake_of(transmitter, words, corner.params.ui))
    trace = run([lane])[0]
    return SimpleNamespace(lane=lane, trace=trace, transmitter=transmitter, ppm=0)


def test_window_errors_count_a_wrong_a_dropped_and_no_bit(corner, locked):
    first, last = 200, 2000
    assert B.window_errors(locked, corner, first, last)[0] == 0
    assert B.placement(locked, corner, first, last) < 0.2

    # a wrong bit: one selected sample flipped
    selected, slot, _, _ = B.bit_map(locked, corner)
    index = int(np.flatnonzero(slot == 1000)[0])
    word, position = int(selected.word[index]), int(selected.position[index])
    samples = list(locked.lane.samples)
    locked.lane.samples[word] ^= 1 << position
    errors, bits, good = B.window_errors(locked, corner, first, last)
    assert errors == 1 and good == 1001
    locked.lane.samples[:] = samples

    # a dropped bit: a word given as 7 bits with the phase held
    records = list(locked.lane.records)
    locked.lane.records[8 * word + 6] = 7
    errors, _, _ = B.window_errors(locked, corner, first, last)
    assert errors >= 1
    locked.lane.records[:] = records

    # no bit in the window
    assert B.window_errors(locked, corner, 10 ** 6, 10 ** 6 + 10) == (None, 0, None)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        B.Corner(tmp_path / "absent.json")
