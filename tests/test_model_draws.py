import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import draws
from model import figures as F
from model import pi as pi_model
from model.link import Channel, Link
from model.params import load
from model.stimulus import Transmitter

CASE = Path(__file__).parent / "cases" / "model_params_synthetic.json"
UI = 125e-12
PS = 1e-12
CODES = [4, 36, 68, 100]
LINE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.e+-]+|none)$")


def quadrant_table():
    """A quadrant table with errors of its own on both outputs, so that a swap of them shows."""
    weight = np.arange(33)
    phase = weight / 64 * UI + 2 * PS * np.sin(2 * np.pi * weight / 32)
    complement = 1.5 * PS * np.cos(2 * np.pi * weight / 32)
    return pi_model.PiTable(UI, phase, complement)


def table_edges(table, codes=CODES, reference=41 * PS):
    """Edges of ph0..ph7 in each window where the table puts them, modulo 2 UI."""
    ui = table.ui
    pi_codes = pi_model.window_codes(np.array(codes))
    code = np.concatenate((pi_codes, pi_codes), axis=1)
    complement = np.arange(8) >= 4
    edges = reference + code / 64 * ui + table.error(code) + complement * (ui + table.complement_error(code))
    return edges % (2 * ui)


def record(edges_of, ui=UI, corner="synthetic", codes=CODES):
    chips = [{"name": "nominal", "seed": None, "edges_s": np.asarray(edges_of[0]).tolist()}]
    chips += [{"name": f"draw{number}", "seed": 9000 + number, "edges_s": np.asarray(edges).tolist()}
              for number, edges in enumerate(edges_of[1:], start=1)]
    return {"ui_s": ui, "corner": corner, "sigma_one_fin_v": 0.02, "codes": list(codes), "draws": chips}


# OFFSETS OF EACH OUTPUT
@pytest.mark.parametrize("reference", [41 * PS, 2 * UI - 0.3 * PS, 0.2 * PS])
def test_no_mismatch_gives_no_offset(reference):
    table = quadrant_table()
    offsets = pi_model.output_offsets(table, CODES, table_edges(table, reference=reference))
    assert np.abs(offsets).max() < 1e-18
    drawn = pi_model.drawn(table, CODES, table_edges(table, reference=reference))
    code = np.arange(128)
    for pi in range(4):
        assert drawn.error_of(pi, code) == pytest.approx(table.error(code), abs=1e-18)
        assert drawn.complement_error_of(pi, code) == pytest.approx(table.complement_error(code), abs=1e-18)


@pytest.mark.parametrize("shift", [3 * PS, -3 * PS])
@pytest.mark.parametrize("window, phase", [(1, 2), (1, 6), (3, 5), (0, 0)])
def test_one_shifted_output_moves_that_output_alone(shift, window, phase):
    table = quadrant_table()
    edges = table_edges(table)
    edges[window, phase] += shift
    drawn = pi_model.drawn(table, CODES, edges % (2 * UI))

    # PI and quadrant of the shifted output
    shifted_pi = phase % 4
    shifted_quadrant = ((CODES[window] + 16 * shifted_pi) % 128) // 32
    from_complement = phase >= 4

    # The common part removed takes shift / 32 off every output.
    common = -shift / 32
    code = np.arange(128)
    for pi in range(4):
        out = drawn.error_of(pi, code) - table.error(code)
        outb = out + drawn.complement_error_of(pi, code) - table.complement_error(code)
        moved = (pi == shifted_pi) & (code // 32 == shifted_quadrant)
        assert out == pytest.approx(common + (moved & (not from_complement)) * shift, abs=1e-18)
        assert outb == pytest.approx(common + (moved & from_complement) * shift, abs=1e-18)


def test_complement_error_follows_a_shifted_outb_and_a_shifted_out():
    table = quadrant_table()
    code = np.arange(32, 64)                     # PI 1 at 52 in window 1 sits in quadrant 1
    for phase, sign in ((5, +1), (1, -1)):
        edges = table_edges(table)
        edges[1, phase] += 4 * PS
        drawn = pi_model.drawn(table, CODES, edges)
        assert drawn.complement_error_of(1, code) - table.complement_error(code) == pytest.approx(
            np.full(32, sign * 4 * PS), abs=1e-18)
        for pi in (0, 2, 3):
            assert drawn.complement_error_of(pi, code) == pytest.approx(table.complement_error(code), abs=1e-18)


def test_offsets_about_the_wrap_are_not_split():
    table = quadrant_table()
    edges = table_edges(table, reference=2 * UI - 1 * PS)
    edges[2, 3] += 2 * PS                        # now past the wrap, near 0
    offsets = pi_model.output_offsets(table, CODES, edges % (2 * UI))
    expected = np.full((4, 8), -2 * PS / 32)
    expected[2, 3] += 2 * PS
    assert offsets == pytest.approx(expected, abs=1e-18)


# CODE WINDOWS
def test_each_pi_meets_each_quadrant_once():
    assert pi_model.window_codes(np.array(CODES))[:, 1].tolist() == [20, 52, 84, 116]
    assert pi_model.window_codes(np.array([100, 68, 36, 4]))[:, 3].tolist() == [20, 116, 84, 52]
    for codes in ([4, 20, 68, 100], [20, 32, 68, 100], [4, 36, 68], [4, 36, 68, 128], [4, 36, 68, 4]):
        with pytest.raises(ValueError):
            pi_model.window_codes(np.array(codes))


# READER
def good_record():
    table = quadrant_table()
    return record([table_edges(table), table_edges(table)])


def garbled(change):
    value = good_record()
    change(value)
    return value


BROKEN = {
    "a missing key": lambda value: value.pop("sigma_one_fin_v"),
    "an unknown key": lambda value: value.update(edges=[]),
    "a chip without edges": lambda value: value["draws"][1].pop("edges_s"),
    "a short row": lambda value: value["draws"][1]["edges_s"][2].pop(),
    "a missing window": lambda value: value["draws"][1]["edges_s"].pop(),
    "a NaN": lambda value: value["draws"][1]["edges_s"][0].__setitem__(3, math.nan),
    "an edge past the period": lambda value: value["draws"][1]["edges_s"][0].__setitem__(3, 2.5 * UI),
    "a negative edge": lambda value: value["draws"][1]["edges_s"][0].__setitem__(3, -1 * PS),
    "a string edge": lambda value: value["draws"][1]["edges_s"][0].__setitem__(3, "1e-12"),
    "an empty draws list": lambda value: value.update(draws=[]),
    "a quadrant met twice": lambda value: value.update(codes=[4, 20, 68, 100]),
    "a code that is not whole": lambda value: value.update(codes=[4, 36.0, 68, 100]),
    "a boolean code": lambda value: value.update(codes=[True, 36, 68, 100]),
    "a name twice": lambda value: value["draws"][1].update(name="nominal"),
    "a seed on the nominal chip": lambda value: value["draws"][0].update(seed=1),
    "a drawn chip without a seed": lambda value: value["draws"][1].update(seed=None),
    "a name unfit for a figure": lambda value: value["draws"][1].update(name="Draw 1"),
    "a negative UI": lambda value: value.update(ui_s=-UI),
}


@pytest.mark.parametrize("what", sorted(BROKEN))
def test_garbled_draws_are_rejected(what):
    with pytest.raises(draws.DrawsError):
        draws.from_record(garbled(BROKEN[what]))


def test_a_good_record_reads():
    chips = draws.from_record(good_record())
    assert [draw.name for draw in chips.draws] == ["nominal", "draw1"]
    assert [draw.seed for draw in chips.draws] == [None, 9001]
    assert chips.draws[1].edges.shape == (4, 8) and chips.codes == CODES


def test_nan_in_the_file_is_rejected(tmp_path):
    path = tmp_path / "draws.json"
    path.write_text(json.dumps(garbled(BROKEN["a NaN"])))
    assert "NaN" in path.read_text()
    with pytest.raises(draws.DrawsError, match="finite"):
        draws.read(path)
    with pytest.raises(draws.DrawsError):
        draws.read(tmp_path / "absent.json")
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(draws.DrawsError):
        draws.read(tmp_path / "broken.json")


def test_draws_must_match_the_params():
    params = load(CASE)
    draws.check_against(draws.from_record(good_record()), params)
    with pytest.raises(draws.DrawsError, match="corner"):
        draws.check_against(draws.from_record(garbled(lambda value: value.update(corner="tt_0v70_25c"))), params)
    with pytest.raises(draws.DrawsError, match="UI"):
        draws.check_against(draws.from_record(garbled(lambda value: value.update(ui_s=UI * 1.01))), params)


# INSTANTS ON THE LINK
@pytest.fixture(scope="module")
def params():
    return load(CASE)


@pytest.fixture(scope="module")
def channel(params):
    return Channel(params)


def link_of(params, channel, table):
    transmitter = Transmitter(ui=params.ui, slots=200, start=10 * params.ui, seed=3)
    return Link(params, transmitter, pi_table=table, channel=channel)


def test_a_common_shift_moves_every_instant_alike(params, channel):
    table = quadrant_table()
    plain = link_of(params, channel, table)
    shift = 2.5 * PS
    shifted = pi_model.DrawnTable(table, np.full((4, 4), shift), np.full((4, 4), shift))
    assert link_of(params, channel, shifted).instants == pytest.approx(plain.instants + shift / plain.dt,
                                                                      abs=1e-9)

    # from edges the common part is the reference's, so it goes
    edges = table_edges(table) + shift
    assert link_of(params, channel, pi_model.drawn(table, CODES, edges)).instants == pytest.approx(
        plain.instants, abs=1e-9)


def test_one_output_moves_its_own_samples(params, channel):
    table = quadrant_table()
    plain = link_of(params, channel, table)
    for outb, a_moved in ((False, 1), (True, 0)):
        out_offset, outb_offset = np.zeros((4, 4)), np.zeros((4, 4))
        (outb_offset if outb else out_offset)[2, 1] = 3 * PS
        moved = link_of(params, channel, pi_model.DrawnTable(table, out_offset, outb_offset))
        expected = plain.instants.copy()
        # PI 2 at codes 32..63 on its true output (a odd) or its complement (a even)
        expected[2, 32:64, a_moved::2] += 3 * PS / plain.dt
        assert moved.instants == pytest.approx(expected, abs=1e-9)


# SUMMARY OVER THE CHIPS
def chip(name, seed, good, errors, checked):
    return {"name": name, "seed": seed, "first_good_word_ui": good,
            "error_runs": [{"errors": value, "checked_bits": bits} for value, bits in zip(errors, checked)]}


def test_worst_over_the_chips_in_both_orders():
    results = [chip("nominal", None, 7, [0, 0], [1000, 1000]), chip("draw1", 9001, 12, [0, 2], [1000, 40]),
               chip("draw2", 9002, 9, [1, 0], [300, 1000])]
    for order in (results, results[::-1]):
        summary = draws.overall(order)
        assert summary == {"model_first_good_word_ui": 12, "model_errors": 3, "model_bits_per_case": 40,
                           "model_draws": 2}


def test_a_chip_that_never_locks_stays_in_the_worst():
    results = [chip("nominal", None, 7, [0], [1000]), chip("draw1", 9001, None, [0], [1000])]
    for order in (results, results[::-1]):
        assert draws.overall(order)["model_first_good_word_ui"] == draws.NEVER_LOCKED_UI


# THE COMMAND
@pytest.fixture
def short_runs(monkeypatch):
    """Lock and error cases short enough for seconds; a 1,000-bit case needs a shorter settling span."""
    monkeypatch.setattr(F, "LOCK_UI", 400)
    monkeypatch.setattr(F, "JTOL_SETTLE_UI", 200)


def write_draws(tmp_path, shifts=((1, 0, 5, 6 * PS),)):
    params = load(CASE)
    table = pi_model.from_params(params)
    edges = [table_edges(table, reference=30 * PS) for _ in range(3)]
    for number, window, phase, shift in shifts:
        edges[number][window, phase] += shift
    path = tmp_path / "draws.json"
    path.write_text(json.dumps(record([value % (2 * UI) for value in edges])))
    return path


def test_command_prints_figures_for_every_chip(short_runs, tmp_path, capsys):
    path = write_draws(tmp_path)
    assert draws.main([str(CASE), str(path), "--out", str(tmp_path / "out"), "--bits", "1000",
                       "--lock-seeds", "1"]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed line {line!r}"
        printed[match.group(1)] = float(match.group(2))
    for name in ("nominal", "draw1", "draw2"):
        for figure in ("first_good_word_ui", "errors_rj", "errors_sj", "bits_per_case"):
            assert f"model_{name}_{figure}" in printed
    assert printed["model_draws"] == 2
    assert printed["model_bits_per_case"] == 1000
    assert printed["model_errors"] == 0
    assert printed["model_first_good_word_ui"] < 64

    result = json.loads((tmp_path / "out" / "draws_model.json").read_text())
    assert [chip["name"] for chip in result["chips"]] == ["nominal", "draw1", "draw2"]
    runs = result["chips"][1]["error_runs"]
    assert [run["ppm"] for run in runs] == [0, 5000, -5000] * 2
    assert [run["uipp"] for run in runs] == [0.0] * 3 + [0.3] * 3
    assert all(run["checked_bits"] == 1000 for run in runs)
    assert len(result["chips"][1]["lock_runs"]) == 3
    # ph5 is PI 1's complement, at code 20 in window 0: quadrant 0
    assert result["chips"][1]["outb_offset_s"][1][0] - result["chips"][1]["out_offset_s"][1][0] == pytest.approx(
        6 * PS)


def test_a_case_short_of_its_bits_fails_the_command(short_runs, tmp_path, monkeypatch, capsys):
    tolerance_cases = F.tolerance_cases

    def halved(params, amplitude, bits, seed_base, centre, pi_table=None):
        return tolerance_cases(params, amplitude, bits // 2, seed_base, centre, pi_table=pi_table)

    monkeypatch.setattr(F, "tolerance_cases", halved)
    path = write_draws(tmp_path)
    assert draws.main([str(CASE), str(path), "--out", str(tmp_path), "--bits", "1000", "--lock-seeds", "1"]) == 1
    captured = capsys.readouterr()
    assert "stopped short" in captured.err
    assert all(LINE.match(line) for line in captured.out.splitlines())


def test_missing_or_garbled_input_fails_the_command(tmp_path, capsys):
    assert draws.main([str(CASE), str(tmp_path / "absent.json"), "--out", str(tmp_path)]) == 2
    path = tmp_path / "draws.json"
    path.write_text(json.dumps(garbled(BROKEN["a short row"])))
    assert draws.main([str(CASE), str(path), "--out", str(tmp_path)]) == 2
    path.write_text(json.dumps(garbled(lambda value: value.update(corner="ss_0v665_100c"))))
    assert draws.main([str(CASE), str(path), "--out", str(tmp_path)]) == 2
    assert draws.main([str(tmp_path / "absent_params.json"), str(path), "--out", str(tmp_path)]) == 2
    assert capsys.readouterr().out == ""
    with pytest.raises(SystemExit):
        draws.main([str(CASE), str(path), "--out", str(tmp_path), "--bits", "0"])
