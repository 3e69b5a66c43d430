from pathlib import Path

import pytest

from model import figures as F
from model import pi as pi_model
from model.params import load

CASE = Path(__file__).parent / "cases" / "model_params_synthetic.json"


def run(label, ppm, error, integral_error=1.0):
    return {"label": label, "ppm": ppm, "estimate_error_pct": error, "integral_error_ppm": integral_error,
            "words": 10}


# ESTIMATE ERROR
def test_estimate_error_against_the_true_offset():
    assert F.estimate_error_pct(5000, (4000.0, 12)) == pytest.approx(20.0)
    assert F.estimate_error_pct(-5000, (-5500.0, 12)) == pytest.approx(10.0)

    # below the reach the error is taken against the reach
    assert F.estimate_error_pct(200, (300.0, 12)) == pytest.approx(100 * 100 / F.REACH_PPM)


def test_a_wrong_sign_is_a_full_error():
    assert F.estimate_error_pct(5000, (-100.0, 12)) == pytest.approx(102.0)
    assert F.estimate_error_pct(300, (-100.0, 12)) == 100.0
    assert F.estimate_error_pct(-300, (100.0, 12)) == 100.0
    assert F.estimate_error_pct(0, (-100.0, 12)) == pytest.approx(100 * 100 / F.REACH_PPM)


def test_an_absent_estimate_has_no_error():
    assert F.estimate_error_pct(1000, None) is None
    assert F.estimate_error_pct(1000, (None, 33)) is None


def test_required_estimate():
    assert F.required_error_pct(5000, None) == 100.0
    assert F.required_error_pct(-5000, None) == 100.0
    assert F.required_error_pct(300, None) == 0.0
    assert F.required_error_pct(5000, 4.0) == 4.0


# SUMMARY OVER THE RUNS
def test_worst_over_the_estimates_made_in_both_orders():
    runs = [run("a", 0, None, 3.0), run("b", 5000, 12.0, 40.0), run("c", -5000, 30.0, 7.0), run("d", 1000, None)]
    for order in (runs, runs[::-1]):
        summary = F.estimate_summary(order)
        assert summary["estimate_error_pct"] == 30.0
        assert summary["estimates_absent"] == 2
        assert summary["integral_error_ppm"] == 40.0
        assert summary["bits"] == 4 * 80


def test_no_estimate_at_all_gives_no_figure():
    summary = F.estimate_summary([run("a", 0, None), run("b", 300, None)])
    assert summary["estimate_error_pct"] is None and summary["estimates_absent"] == 2


def test_no_runs_fail():
    with pytest.raises(ValueError):
        F.estimate_summary([])


# DITHER WITH ANOTHER PI TABLE
def test_dither_cases_take_the_table(monkeypatch):
    monkeypatch.setattr(F, "DITHER_OFFSETS", (0, 5000))
    params = load(CASE)
    measured = F.dither_cases(params)
    ideal = F.dither_cases(params, pi_table=pi_model.ideal(params.ui), tag="ideal")
    assert [case.lane.link.pi.name for case in measured] == [f"measured at {params.corner}"] * 2
    assert [case.lane.link.pi.name for case in ideal] == ["ideal"] * 2
    assert [case.label for case in ideal] == ["ideal +0 ppm", "ideal +5000 ppm"]
    assert [case.ppm for case in ideal] == [case.ppm for case in measured] == [0, 5000]
    assert [case.seed for case in ideal] == [case.seed for case in measured]
