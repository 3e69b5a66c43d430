import json

from measure import loop_summary

GOOD = {"first_good_word_ui": 2, "prbs_errors_after_lock": 0, "errors_after_first_good": 0,
        "bits_after_first_good": 310, "crossings_min": 1, "d16_flipped_samples": 0}


def test_a_run_inside_every_bar_misses_nothing():
    assert loop_summary.misses(GOOD) == []


def test_each_bar_is_judged_on_its_own_side():
    assert loop_summary.misses({**GOOD, "first_good_word_ui": 65}) == ["first_good_word_ui"]
    assert loop_summary.misses({**GOOD, "bits_after_first_good": 249}) == ["bits_after_first_good"]
    assert loop_summary.misses({**GOOD, "crossings_min": 0}) == ["crossings_min"]
    assert loop_summary.misses({**GOOD, "prbs_errors_after_lock": 1}) == ["prbs_errors_after_lock"]


def test_a_missing_figure_is_a_miss():
    figures = dict(GOOD)
    del figures["crossings_min"]
    assert loop_summary.misses(figures) == ["crossings_min"]


def run_folder(root, corner, ppm, lines):
    folder = root / "spec" / "lane_loop" / corner
    folder.mkdir(parents=True)
    (folder / "case.json").write_text(json.dumps({"ppm": ppm}))
    if lines is not None:
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_table_counts_failed_and_missing_runs(tmp_path):
    run_folder(tmp_path / "a", "tt_0v70_25c", -5000, [f"{name} = {value}" for name, value in GOOD.items()])
    run_folder(tmp_path / "a", "ss_0v665_100c", -5000, None)
    run_folder(tmp_path / "b", "tt_0v70_25c", 5000, [f"{name} = {value}" for name, value in GOOD.items()]
               + ["crossings_min = 0"])
    text, failed = loop_summary.table(loop_summary.runs_of([tmp_path / "a", tmp_path / "b", tmp_path / "c"]))
    assert failed == 3
    assert "no figures" in text and "| +5000 |" in text and "crossings_min |" in text
    assert loop_summary.main([str(tmp_path / "a")]) == 1
