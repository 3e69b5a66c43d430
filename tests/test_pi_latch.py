import numpy as np
import pytest

from measure import pi_latch
from measure.blocks import LATCH_NODES, MeasurementError
from measure.pi_bench import code_bits
from measure.pi_latch import PERIOD, TOLERANCE
from waves import PS, VDD, clock

STEP = 0.1 * PS


class Raw(dict):
    pass


def latch_waves(t, index, changes):
    """Latch nodes of PI index holding its up code, then each (time, code) in turn."""
    codes = [(0.0, pi_latch.UP_CODES[index])] + list(changes)
    waves = {}
    for bit, name in enumerate(LATCH_NODES):
        times, values = [], []
        for time, code in codes:
            level = VDD * code_bits(code)[bit]
            if times:
                times.append(time - 1 * PS)
                values.append(values[-1])
            times.append(time + 1 * PS)
            values.append(level)
        waves[f"xpi{index}.{name}"] = np.interp(t, times, values)
    return waves


def bench(shifts=None, widths=None, words=3, stop=4.5e-9, latched=None):
    """Source s0 rising at 0 mod PERIOD, four clk_words rising at 1.5, 2.0 and 2.5 ns, and every
    output rising 20 ps after s0 (code 'first') until 2.0 ns and 21.95 ps after it (one code later)
    from then on. shifts maps a cycle start to an extra delay of that one rise."""
    t = np.arange(0.0, stop, STEP)
    raw = Raw(time=t, s0=clock(t, np.arange(10 * PS, stop, PERIOD), PERIOD / 2))
    for index in range(pi_latch.PIS):
        rises = [1.5e-9 + 0.5e-9 * n for n in range(words)]
        raw[f"w{index}"] = clock(t, [0.2e-9] + rises, 250 * PS)
        codes = (pi_latch.DN_CODES[index], pi_latch.UP_CODES[index])
        changes = [(rise + 100 * PS, codes[n % 2]) for n, rise in enumerate(rises)]
        raw.update(latch_waves(t, index, (latched or {}).get(index, changes)))
    cycles = np.arange(10 * PS, stop - PERIOD, PERIOD)
    rises = np.where(cycles < 2.0e-9, cycles + 20 * PS, cycles + 21.95 * PS)
    for cycle, extra in (shifts or {}).items():
        rises[np.argmin(np.abs(cycles - cycle))] += extra
    for name in pi_latch.OUTPUTS:
        width = (widths or {}).get(name, PERIOD / 2)
        raw[name] = clock(t, rises, width)
    return raw


def test_clean_loads_give_no_misplaced_edge():
    figures = pi_latch.bench_figures(bench(), VDD, 3)
    assert figures["misplaced_edges"] == 0
    assert figures["shortest_pulse_ps"] == pytest.approx(125, abs=0.5)


def test_an_edge_three_codes_off_counts_once_per_output():
    raw = bench(shifts={2.51e-9: 3 * 2 * PERIOD / 128})
    figures = pi_latch.bench_figures(raw, VDD, 3)
    assert figures["misplaced_edges"] == len(pi_latch.OUTPUTS)
    assert figures["by_train"] == {(index, "even"): 2 for index in range(pi_latch.PIS)}


def test_an_edge_just_inside_the_tolerance_passes():
    raw = bench(shifts={2.51e-9: TOLERANCE - 0.5 * PS - 1.95 * PS})
    assert pi_latch.bench_figures(raw, VDD, 3)["misplaced_edges"] == 0


def test_early_and_late_edges_both_count():
    late = pi_latch.bench_figures(bench(shifts={2.51e-9: 8 * PS}), VDD, 3)["misplaced_edges"]
    early = pi_latch.bench_figures(bench(shifts={2.51e-9: -8 * PS}), VDD, 3)["misplaced_edges"]
    assert late == early == len(pi_latch.OUTPUTS)


def test_a_swallowed_edge_counts():
    raw = bench()
    t = raw["time"]
    gap = (t > 2.5e-9) & (t < 2.76e-9)
    raw["p0"] = np.where(gap, 0.0, raw["p0"])
    assert pi_latch.bench_figures(raw, VDD, 3)["misplaced_edges"] >= 1


def test_the_shortest_pulse_is_found_in_any_output():
    narrow = pi_latch.bench_figures(bench(widths={"pb3": 100 * PS}), VDD, 3)["shortest_pulse_ps"]
    wide = pi_latch.bench_figures(bench(widths={"p0": 150 * PS}), VDD, 3)["shortest_pulse_ps"]
    assert narrow == pytest.approx(100, abs=0.5)
    assert wide == pytest.approx(100, abs=0.5)


def test_a_missing_word_fails():
    with pytest.raises(MeasurementError):
        pi_latch.bench_figures(bench(words=2), VDD, 3)


def test_a_short_run_fails():
    with pytest.raises(MeasurementError):
        pi_latch.bench_figures(bench(stop=2.9e-9), VDD, 3)


def test_a_missing_output_fails():
    raw = bench()
    del raw["pb2"]
    with pytest.raises(KeyError):
        pi_latch.bench_figures(raw, VDD, 3)


# RUN LOG
TICKS_LINE = "binary raw file \"pi_latch.raw\"\npi_latch: ngspice user and system ticks 16830 42\n"
RUN_LOG = "q0close             =  6.807509e-10\nword_rises = 3\n" + TICKS_LINE


def run_main(tmp_path, monkeypatch, log_text, raw=None):
    (tmp_path / "run.raw").write_text("x")
    (tmp_path / "run.log").write_text(log_text)
    monkeypatch.setattr(pi_latch, "read_raw", lambda path: raw if raw is not None else bench())
    return pi_latch.main(["--raw", str(tmp_path / "run.raw"), "--log", str(tmp_path / "run.log"), "--vdd", "0.7"])


def test_the_post_takes_the_word_count_and_cpu_time_from_the_run_log(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, RUN_LOG) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "misplaced_edges = 0" in lines
    assert "cpu_seconds = 168.72" in lines


@pytest.mark.parametrize("count", ["2", "4"])
def test_a_word_count_that_the_raw_file_does_not_match_fails(tmp_path, monkeypatch, capsys, count):
    assert run_main(tmp_path, monkeypatch, RUN_LOG.replace("word_rises = 3", f"word_rises = {count}")) == 1
    assert "rises 3 times" in capsys.readouterr().err


def test_a_missing_raw_file_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(RUN_LOG)
    assert pi_latch.main(["--raw", str(tmp_path / "none.raw"), "--log", str(tmp_path / "run.log"), "--vdd", "0.7"]) == 1
    assert "missing" in capsys.readouterr().err


def test_a_missing_run_log_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.raw").write_text("x")
    assert pi_latch.main(["--raw", str(tmp_path / "run.raw"), "--log", str(tmp_path / "none.log"), "--vdd", "0.7"]) == 1
    assert "missing" in capsys.readouterr().err


def test_the_word_count_is_read_from_its_line():
    assert pi_latch.planned_word_rises(RUN_LOG) == 3
    assert pi_latch.planned_word_rises("word_rises = 17\n") == 17


@pytest.mark.parametrize("text", [
    TICKS_LINE,
    "word_rises = \n",
    "word_rises = 1.7e1\n",
    "word_rises = -3\n",
    "word_rises = 0\n",
    "word_rises = 17\nword_rises = 17\n",
])
def test_a_missing_or_garbled_word_count_fails(text):
    with pytest.raises(MeasurementError):
        pi_latch.planned_word_rises(text)


def test_cpu_seconds_add_user_and_system_ticks():
    assert pi_latch.ngspice_cpu_seconds(TICKS_LINE, 100) == pytest.approx(168.72)
    swapped = TICKS_LINE.replace("16830 42", "42 16830")
    assert pi_latch.ngspice_cpu_seconds(swapped, 100) == pytest.approx(168.72)
    assert pi_latch.ngspice_cpu_seconds(TICKS_LINE, 1000) == pytest.approx(16.872)


@pytest.mark.parametrize("text", [
    "",
    "pi_latch: ngspice user and system ticks\n",
    "pi_latch: ngspice user and system ticks 16830\n",
    "pi_latch: ngspice user and system ticks 16830 4x\n",
    "pi_latch: ngspice user and system ticks -16830 42\n",
    TICKS_LINE + TICKS_LINE,
])
def test_missing_or_garbled_ticks_fail(text):
    with pytest.raises(MeasurementError):
        pi_latch.ngspice_cpu_seconds(text, 100)


def test_a_run_log_without_ticks_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, RUN_LOG.replace(TICKS_LINE, "")) == 1
    assert "ticks" in capsys.readouterr().err


def test_a_word_that_leaves_a_wrong_code_in_the_latch_counts_once():
    wrong = [(1.6e-9, 15), (2.1e-9, 0), (2.6e-9, 15)]
    figures = pi_latch.bench_figures(bench(latched={0: wrong}), VDD, 3)
    assert figures["misplaced_edges"] == 1
    assert figures["by_train"] == {(0, "odd"): 1}


def test_a_latch_node_off_the_rails_counts():
    raw = bench()
    raw["xpi3.b2"] = np.full_like(raw["xpi3.b2"], VDD / 2)
    assert pi_latch.bench_figures(raw, VDD, 3)["misplaced_edges"] == 3


def test_an_output_that_stays_off_for_a_word_is_left_to_the_latch_check():
    shifts = {cycle: 8 * PS for cycle in np.arange(10 * PS, 4.5e-9, PERIOD) if 2.0e-9 < cycle < 2.5e-9}
    assert pi_latch.bench_figures(bench(shifts=shifts), VDD, 3)["misplaced_edges"] == 0


def test_an_output_settling_within_the_tolerance_of_its_word_passes():
    shifts = {2.01e-9: 3 * PS, 2.26e-9: 1.5 * PS}
    assert pi_latch.bench_figures(bench(shifts=shifts), VDD, 3)["misplaced_edges"] == 0
