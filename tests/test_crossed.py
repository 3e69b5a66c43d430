from pathlib import Path

import pytest

from measure import crossed

LIMITS = """
[[spec]]
name = "eye_width"
figure = "lane.eye_width_ui"
min = 0.7
corners = ["ss_0v665_100c"]

[[spec]]
name = "eye_width_wire2"
figure = "lane.eye_width_ui"
min = 0.7
at = {wire_scale = 2}

[[spec]]
name = "pi_inl"
figure = "pi.inl_ui"
max = 0.1

[[spec]]
name = "pi_inl_all"
figure = "pi.inl_ui"
max = 0.05
stretch = true
"""

CONFIG = """
include = "signoff/rx.limits.toml"

[[spec]]
name = "pi_step_pulse"
figure = "pi.shortest_pulse_ps"
min = 110
"""


def project(tmp_path, logs, status):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "rx.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "rx.toml").write_text(CONFIG)
    for (corner, bench, name), text in logs.items():
        folder = tmp_path / "build" / "signoff" / f"{corner}.sim.{bench}" / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / name).write_text(text)
    out = tmp_path / "build" / "crossed"
    out.mkdir(parents=True)
    (out / "status.txt").write_text(status)
    return out


def run(tmp_path, out, benches=("pi", "lane")):
    rows = crossed.load_rows(tmp_path)
    return crossed.summarise(tmp_path, out, ["cold"], list(benches), rows)


def test_rows_are_judged_at_every_corner_and_at_rows_left_out(tmp_path):
    out = project(tmp_path, {
        ("cold", "pi", "command.log"): "inl_ui = 0.08\nshortest_pulse_ps = 120\n",
        ("cold", "lane", "command.log"): "eye_width_ui = 0.65\n",
    }, "cold pi 0\ncold lane 0\n")
    lines, failures = run(tmp_path, out)
    text = "\n".join(lines)
    assert "cold eye_width 0.65 >= 0.7 missed" in text
    assert "eye_width_wire2" not in text
    assert "cold pi_inl 0.08 <= 0.1 met" in text
    assert "cold pi_inl_all 0.08 <= 0.05 missed (stretch)" in text
    assert "cold pi_step_pulse 120 >= 110 met" in text
    assert failures == 1


def test_both_sides_of_a_limit(tmp_path):
    out = project(tmp_path, {
        ("cold", "pi", "run.log"): "inl_ui = 0.12\nshortest_pulse_ps = 100\n",
    }, "cold pi 0\n")
    lines, failures = run(tmp_path, out, ["pi"])
    assert failures == 2
    assert any("pi_inl 0.12 <= 0.1 missed" in line for line in lines)
    assert any("pi_step_pulse 100 >= 110 missed" in line for line in lines)


def test_a_missing_figure_counts_and_a_row_miss_is_no_failed_run(tmp_path):
    out = project(tmp_path, {
        ("cold", "pi", "command.log"): "inl_ui = 0.05\n",
    }, "cold pi 1\n")
    lines, failures = run(tmp_path, out, ["pi"])
    assert "cold pi run failed (exit 1)" not in lines
    assert "cold pi_step_pulse shortest_pulse_ps not printed" in lines
    assert failures == 1


def test_a_bench_that_printed_nothing_failed(tmp_path):
    out = project(tmp_path, {("cold", "pi", "command.log"): "pi: ngspice aborted\n"}, "cold pi 1\n")
    lines, failures = run(tmp_path, out, ["pi"])
    assert "cold pi run failed (exit 1)" in lines
    assert failures == 3


def test_a_run_with_no_log_fails(tmp_path):
    out = project(tmp_path, {}, "cold pi 0\n")
    lines, failures = run(tmp_path, out, ["pi"])
    assert "cold pi run failed (exit 0)" in lines
    assert failures >= 1


def test_missing_or_garbled_status_fails(tmp_path):
    out = project(tmp_path, {}, "cold pi zero\n")
    with pytest.raises(ValueError):
        run(tmp_path, out, ["pi"])
    (out / "status.txt").unlink()
    with pytest.raises(FileNotFoundError):
        run(tmp_path, out, ["pi"])


def test_a_run_with_no_status_fails(tmp_path):
    out = project(tmp_path, {}, "cold lane 0\n")
    with pytest.raises(ValueError):
        run(tmp_path, out, ["pi"])
