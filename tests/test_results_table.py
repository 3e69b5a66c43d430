import pytest

from measure import results_table

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"

[[spec]]
name = "eye_width"
figure = "lane.eye_width_ui"
min = 0.7
unit = "UI"
corners = ["ss"]

[[spec]]
name = "eye_width_wire2"
figure = "lane.eye_width_ui"
min = 0.7
unit = "UI"
at = {wire_scale = 2}

[[spec]]
name = "pi_inl"
figure = "pi.inl_ui"
max = 0.1
unit = "UI"
"""


def project(tmp_path, logs, pending=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "rx.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "rx.toml").write_text('include = "signoff/rx.limits.toml"\n')
    (tmp_path / "signoff" / "pending").write_text(pending)
    spec = tmp_path / "spec"
    spec.mkdir()
    for (bench, folder), text in logs.items():
        (spec / bench / folder).mkdir(parents=True)
        (spec / bench / folder / "command.log").write_text(text)
    return spec


def lines_of(tmp_path, spec):
    rows = results_table.load_rows(tmp_path)
    pending = results_table.read_pending(tmp_path / "signoff" / "pending")
    return results_table.table(spec, rows, results_table.corners_of(tmp_path), pending)


def test_every_corner_shown_and_judged_where_named(tmp_path):
    spec = project(tmp_path, {
        ("lane", "tt"): "eye_width_ui = 0.5\n",
        ("lane", "ss"): "eye_width_ui = 0.9\n",
        ("lane", "ss_wire_scale_2"): "eye_width_ui = 0.6\n",
        ("pi", "tt"): "inl_ui = 0.05\n",
        ("pi", "ss"): "inl_ui = 0.2\n",
    })
    lines = lines_of(tmp_path, spec)
    assert lines[2] == "| eye_width | lane, transistors | (0.5) | 0.9 | >= 0.7 UI | met |"
    assert lines[3] == "| eye_width_wire2 at wire_scale = 2 | lane, transistors |  | 0.6 | >= 0.7 UI | missed |"
    assert lines[4] == "| pi_inl | pi, transistors | 0.05 | 0.2 | <= 0.1 UI | missed |"


def test_worst_corner_in_either_order(tmp_path):
    spec = project(tmp_path, {("pi", "tt"): "inl_ui = 0.2\n", ("pi", "ss"): "inl_ui = 0.05\n"})
    assert lines_of(tmp_path, spec)[4].endswith("| missed |")


def test_pending_and_not_run(tmp_path):
    spec = project(tmp_path, {("pi", "tt"): "inl_ui = 0.05\n", ("pi", "ss"): "inl_ui = 0.05\n"},
                   "rx:spec:eye_width    the lane is not built\n")
    lines = lines_of(tmp_path, spec)
    assert lines[2].endswith("| pending |")
    assert lines[3].endswith("| not run |")
    assert lines[4].endswith("| met |")


def test_a_figure_missing_from_a_run_is_a_miss(tmp_path):
    spec = project(tmp_path, {("pi", "tt"): "inl_ui = 0.05\n", ("pi", "ss"): "codes = 128\n"})
    assert lines_of(tmp_path, spec)[4].endswith("| missed |")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.main([str(tmp_path / "nothing"), "--root", str(tmp_path)])
    project(tmp_path, {})
    (tmp_path / "signoff" / "pending").unlink()
    with pytest.raises(FileNotFoundError):
        results_table.main([str(tmp_path / "spec"), "--root", str(tmp_path)])
