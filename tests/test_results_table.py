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


def test_bits_column_from_the_same_run(tmp_path):
    spec = project(tmp_path, {
        ("lane", "tt"): "eye_width_ui = 0.5\nprbs_bits = 127\n",
        ("lane", "ss"): "eye_width_ui = 0.9\nprbs_bits = 120\n",
        ("lane", "ss_wire_scale_2"): "eye_width_ui = 0.8\nprbs_bits = 127\n",
        ("pi", "tt"): "inl_ui = 0.05\n",
        ("pi", "ss"): "inl_ui = 0.05\n",
    })
    rows = results_table.load_rows(tmp_path)
    pending = results_table.read_pending(tmp_path / "signoff" / "pending")
    lines = results_table.table(spec, rows, results_table.corners_of(tmp_path), pending, bits=True)
    assert lines[0].endswith("| Status | Bits |")
    assert lines[2] == "| eye_width | lane, transistors | (0.5) | 0.9 | >= 0.7 UI | met | 120 |"
    assert lines[3].endswith("| met | 127 |")
    assert lines[4].endswith("| met |  |")


def test_bits_at_every_judged_corner_in_either_order(tmp_path):
    spec = project(tmp_path, {
        ("lane", "tt"): "eye_width_ui = 0.9\nprbs_bits = 127\n",
        ("lane", "ss"): "eye_width_ui = 0.9\nprbs_bits = 64\n",
    })
    rows = [row for row in results_table.load_rows(tmp_path) if row.name == "eye_width"]
    rows[0].corners = None
    pending = results_table.read_pending(tmp_path / "signoff" / "pending")
    line = results_table.table(spec, rows, ["ss", "tt"], pending, bits=True)[2]
    assert line.endswith("| 64 / 127 |")
    line = results_table.table(spec, rows, ["tt", "ss"], pending, bits=True)[2]
    assert line.endswith("| 127 / 64 |")


def test_a_run_without_its_bit_count_fails(tmp_path):
    spec = project(tmp_path, {("lane", "ss"): "eye_width_ui = 0.9\n"})
    rows = [row for row in results_table.load_rows(tmp_path) if row.name == "eye_width"]
    pending = results_table.read_pending(tmp_path / "signoff" / "pending")
    with pytest.raises(ValueError):
        results_table.table(spec, rows, results_table.corners_of(tmp_path), pending, bits=True)


LANE_POWER = ("energy_pj_per_bit = {energy}\npower_fe_mw = 0\npower_samp_mw = {samp}\npower_pi_mw = 0.5\n"
              "power_clk_mw = 0.1\npower_dig_mw = 0.05\n")


def test_energy_by_block_per_bit_at_eight_gigabits(tmp_path):
    spec = project(tmp_path, {
        ("lane", "tt"): LANE_POWER.format(energy=0.1, samp=0.16),
        ("lane", "ss"): LANE_POWER.format(energy=0.2, samp=0.3),
        ("flow", "tt"): "logic_energy_pj_per_bit = 0.04\n",
    })
    lines = results_table.energy_table(spec, ["tt", "ss"], logic_corner="tt")
    assert lines[3] == "| samplers (vdd_samp) | 0.160, 0.0200 | 0.300, 0.0375 |"
    assert lines[7] == "| slice on transistors | 0.800, 0.1000 | 1.600, 0.2000 |"
    assert lines[8] == "| routed logic (flow, power report) | 0.320, 0.0400 | not run |"


def test_energy_table_fails_on_a_missing_supply(tmp_path):
    spec = project(tmp_path, {("lane", "tt"): "energy_pj_per_bit = 0.1\npower_fe_mw = 0\n",
                              ("lane", "ss"): LANE_POWER.format(energy=0.2, samp=0.3)})
    with pytest.raises(ValueError):
        results_table.energy_table(spec, ["tt", "ss"], logic_corner="tt")
    with pytest.raises(FileNotFoundError):
        results_table.energy_table(spec, ["tt", "ff"], logic_corner="tt")


def test_rst_list_table():
    lines = ["| Row | tt |", "|---|---|", "| eye | 0.9 |", "| pi |  |"]
    assert results_table.as_rst(lines) == [".. list-table::", "   :header-rows: 1", "",
                                           "   * - Row", "     - tt", "   * - eye", "     - 0.9",
                                           "   * - pi", "     -  "]
    with pytest.raises(ValueError):
        results_table.as_rst([])


def test_a_row_with_no_limit_is_measured(tmp_path):
    spec = project(tmp_path, {("pi", "tt"): "inl_ui = 0.05\n", ("pi", "ss"): "inl_ui = 0.2\n"})
    rows = [row for row in results_table.load_rows(tmp_path) if row.name == "pi_inl"]
    rows[0].high = None
    pending = results_table.read_pending(tmp_path / "signoff" / "pending")
    line = results_table.table(spec, rows, results_table.corners_of(tmp_path), pending)[2]
    assert line.endswith("|  UI | measured |")


def test_a_deck_figure_comes_from_its_post_script(tmp_path):
    spec = project(tmp_path, {("pi", "tt"): "inl_ui = 0.05\n"})
    deck = spec / "pi" / "ss"
    deck.mkdir()
    (deck / "run.log").write_text("inl_ui = 0.01\n")
    (deck / "post.log").write_text("inl_ui = 0.2\n")
    assert lines_of(tmp_path, spec)[4] == "| pi_inl | pi, transistors | 0.05 | 0.2 | <= 0.1 UI | missed |"
    (deck / "post.log").unlink()
    assert lines_of(tmp_path, spec)[4] == "| pi_inl | pi, transistors | 0.05 | 0.01 | <= 0.1 UI | met |"
