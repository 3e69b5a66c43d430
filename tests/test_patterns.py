import pytest

from measure.patterns import (behavioural_source, differential_points, differential_sources, evaluate, nrz_points,
                              pulse_points, pwl_source, read_sources)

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


# BEHAVIOURAL FORM

def test_behavioural_source_line():
    text = behavioural_source("Btx", "txp", "0", [(0, 0.2), (1e-10, 0.2), (1.2e-10, 0.7), (2e-10, 0.7)],
                              per_line=2)
    assert text == "Btx txp 0 V = pwl(time,\n+ 0, 0.2,  1e-10, 0.2,\n+ 1.2e-10, 0.7,  2e-10, 0.7)\n"


def test_behavioural_ends_are_held():
    # pwl() in a B source extrapolates, so a ramp at either end gets a flat segment
    text = behavioural_source("Bck", "ck", "0", [(0, 0), (1e-10, "{vdd}"), (2e-10, "{vdd}"), (3e-10, 0)])
    points = read_sources(text, {"vdd": 0.7}, 1e-9)["Bck"][2]
    assert points == [(-1e-9, 0), (0, 0), (1e-10, 0.7), (2e-10, 0.7), (3e-10, 0), (1.3e-9, 0)]


def test_behavioural_matches_pwl():
    bits = [1, 0, 0, 1, 0, 1, 1, 1, 0]
    deck = {form: differential_sources("Vdata" if form == "pwl" else "Bdata", "padp", "padn", "0", bits,
                                       100e-12, UI, 0.8, 0.45, 20e-12, form)
            for form in ("pwl", "behavioural")}
    pwl = read_sources(deck["pwl"], {}, 2e-9)
    behavioural = read_sources(deck["behavioural"], {}, 2e-9)
    assert sorted(pwl) == ["Vdatan", "Vdatap"] and sorted(behavioural) == ["Bdatan", "Bdatap"]
    for leg in "pn":
        assert behavioural[f"Bdata{leg}"][:2] == pwl[f"Vdata{leg}"][:2]
        assert behavioural[f"Bdata{leg}"][2] == pwl[f"Vdata{leg}"][2]
    positive = pwl["Vdatap"][2]
    assert len(positive) == 2 + 2 * 5
    assert positive[1] == pytest.approx((100e-12 + UI - 50e-12 / 3, 0.65), abs=1e-18)
    assert positive[2] == pytest.approx((100e-12 + UI + 50e-12 / 3, 0.25), abs=1e-18)
    times = [time for time, _ in positive]
    assert evaluate(positive, [0, times[1], (times[1] + times[2]) / 2, 2e-9]) == pytest.approx([0.65, 0.65, 0.45, 0.25])


def test_pulse_corners():
    points = pulse_points(0.0, "{vdd}", 62.5e-12, 30e-12, 20e-12, 80e-12, 250e-12, 400e-12)
    expected = [62.5, 92.5, 172.5, 192.5, 312.5, 342.5, 422.5, 442.5]
    assert [time * 1e12 for time, _ in points] == pytest.approx(expected, abs=1e-9)
    assert [level for _, level in points] == [0.0, "{vdd}", "{vdd}", 0.0] * 2
    with pytest.raises(ValueError, match="period"):
        pulse_points(0, 1, 0, 100e-12, 100e-12, 60e-12, 250e-12, 1e-9)
    with pytest.raises(ValueError):
        pulse_points(0, 1, 0, 0, 20e-12, 80e-12, 250e-12, 1e-9)


def test_read_pulse():
    deck = "Vck ck 0 PULSE({vdd} 0 6.25e-11 3e-11 2e-11 8e-11 2.5e-10)\nRck ck ckb 100\nVdc a 0 {vdd}\n"
    sources = read_sources(deck, {"vdd": 0.7}, 300e-12)
    assert list(sources) == ["Vck"]
    assert sources["Vck"][2] == pulse_points(0.7, 0.0, 62.5e-12, 30e-12, 20e-12, 80e-12, 250e-12, 300e-12)


def test_garbled_behavioural_fails():
    with pytest.raises(ValueError, match="starts with B"):
        behavioural_source("Vtx", "a", "0", [(0, 0), (1, 1)])
    with pytest.raises(ValueError, match="increase"):
        behavioural_source("Btx", "a", "0", [(0, 0), (2e-10, 1), (1e-10, 0)])
    with pytest.raises(ValueError, match="parameter"):
        behavioural_source("Btx", "a", "0", [(0, 0), (1e-10, "vdd")])
    with pytest.raises(ValueError, match="parameter"):
        behavioural_source("Btx", "a", "0", [(0, 0), (1e-10, float("nan"))])
    with pytest.raises(ValueError, match="two points"):
        behavioural_source("Btx", "a", "0", [(0, 0)])
    with pytest.raises(ValueError, match="neither"):
        differential_sources("Bdata", "p", "n", "0", [1, 0], 0, UI, 0.8, 0.45, 20e-12, "pulse")


def test_garbled_deck_fails():
    good = "Btx a 0 V = pwl(time,\n+ 0, 0.2,  1e-10, 0.2,\n+ 1.2e-10, 0.7,  2e-10, 0.7)\n"
    assert len(read_sources(good, {}, 1e-9)["Btx"][2]) == 4
    cases = [(good.replace("0.7)", "0.7"), "pwl"),
             (good.replace("1e-10, 0.2,", "1e-10,"), "pairs"),
             (good.replace("1.2e-10", "1.2e-1O"), "not a number"),
             (good.replace("1.2e-10", "0.5e-10"), "increase"),
             (good.replace("0.7,", "{vdd},"), "unknown parameter"),
             ("Vtx a 0 PWL(0 0.2 1e-10\n+ 0.7\n", "unclosed"),
             ("Vtx a 0 PWL(0 0.2 1e-10)\n", "pairs"),
             ("Vck ck 0 PULSE(0 0.7 0 3e-11 3e-11 2.5e-10)\n", "PULSE"),
             ("Vdc a 0 O.7\n", "not a number"),
             ("+ 0, 0.2\n" + good, "continuation"),
             (good + good, "twice")]
    for deck, message in cases:
        with pytest.raises(ValueError, match=message):
            read_sources(deck, {}, 1e-9)
