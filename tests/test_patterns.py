import pytest

from measure.patterns import differential_points, differential_sources, nrz_points, pwl_source

UI = 125e-12


def test_nrz_points():
    points = nrz_points([0, 1, 1, 0], start=1e-9, ui=UI, low=0.1, high=0.7, edge_20_80=30e-12)
    ramp = 50e-12
    expected = [
        (1e-9, 0.1),
        (1e-9 + UI - ramp / 2, 0.1), (1e-9 + UI + ramp / 2, 0.7),
        (1e-9 + 3 * UI - ramp / 2, 0.7), (1e-9 + 3 * UI + ramp / 2, 0.1),
        (1e-9 + 4 * UI, 0.1),
    ]
    assert len(points) == len(expected)
    for (time, value), (expected_time, expected_value) in zip(points, expected):
        assert time == pytest.approx(expected_time, abs=1e-18)
        assert value == pytest.approx(expected_value)


def test_edge_20_80():
    points = nrz_points([0, 1], start=0, ui=UI, low=0.0, high=1.0, edge_20_80=20e-12)
    (_, _), (t_low, _), (t_high, _), _ = points
    assert 0.6 * (t_high - t_low) == pytest.approx(20e-12)
    assert (t_low + t_high) / 2 == pytest.approx(UI)


def test_differential_pair():
    positive, negative = differential_points([1, 0], 0, UI, swing_pp=0.8, common_mode=0.45, edge_20_80=20e-12)
    assert [value for _, value in positive] == pytest.approx([0.65, 0.65, 0.25, 0.25])
    assert [value for _, value in negative] == pytest.approx([0.25, 0.25, 0.65, 0.65])
    for (time_p, value_p), (time_n, value_n) in zip(positive, negative):
        assert time_p == time_n
        assert (value_p + value_n) / 2 == pytest.approx(0.45)


def test_source_line():
    text = pwl_source("Vtx", "txp", "0", [(0, 0.2), (1e-10, 0.2), (1.2e-10, 0.7)], per_line=2)
    assert text == "Vtx txp 0 PWL(\n+ 0 0.2  1e-10 0.2\n+ 1.2e-10 0.7\n+ )\n"


def test_differential_sources():
    text = differential_sources("Vdata", "padp", "padn", "0", [1, 0, 1], 0, UI, 0.8, 0.45, 20e-12)
    lines = text.splitlines()
    assert lines[0] == "Vdatap padp 0 PWL("
    assert "Vdatan padn 0 PWL(" in lines
    assert all(line.startswith("+ ") for line in lines if not line.startswith("Vdata"))


def test_bad_input_raises():
    with pytest.raises(ValueError):
        nrz_points([], 0, UI, 0, 1, 20e-12)
    with pytest.raises(ValueError):
        nrz_points([0, 2], 0, UI, 0, 1, 20e-12)
    with pytest.raises(ValueError, match="ramp"):
        nrz_points([0, 1], 0, UI, 0, 1, 80e-12)
    with pytest.raises(ValueError):
        pwl_source("Itx", "a", "0", [(0, 0), (1, 1)])
    with pytest.raises(ValueError):
        pwl_source("Vtx", "a", "0", [(1, 0), (1, 1)])
