import math
from pathlib import Path

import pytest
from pyibisami.ibis import parser as ibis_parser

from ibis import reader

KNOWN = Path(__file__).parent / "cases" / "ibis_known.ibs"
FREQUENCY = 4e9
OMEGA = 2 * math.pi * FREQUENCY
CLAMP_CONDUCTANCE = 2e-6        # S, the case's two 1 Mohm clamps on one pin
KNOWN_VALUES = {"typ": (100, 150e-15), "min": (120, 180e-15), "max": (80, 120e-15)}


def closed_form(resistance, capacitance, conductance=CLAMP_CONDUCTANCE):
    # Each pin's shunt is in series with the other's across the pair, parallel to the termination.
    return 1 / (1 / resistance + (1j * OMEGA * capacitance + conductance) / 2)


def variant(tmp_path, old, new):
    text = KNOWN.read_text()
    assert old in text
    path = tmp_path / "ibis_known.ibs"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def known():
    return reader.read(KNOWN)


# KNOWN ANSWERS

@pytest.mark.parametrize("column", ["typ", "min", "max"])
def test_known_file_gives_closed_form(known, column):
    resistance, capacitance = KNOWN_VALUES[column]
    impedance = reader.differential_impedance(known, FREQUENCY, column)
    assert impedance == pytest.approx(closed_form(resistance, capacitance), rel=1e-6)


def test_typical_figure_by_hand(known):
    # 100 ohm across 150 fF and 2 uS a pin at 4 GHz: 1 / (0.010001 + j 1.885e-3) S.
    impedance = reader.differential_impedance(known, FREQUENCY, "typ")
    assert impedance.real == pytest.approx(96.56, abs=0.01)
    assert impedance.imag == pytest.approx(-18.20, abs=0.01)


def test_clamps_read_as_pyibisami_reads_them(known):
    model = known.models["known_input"]
    assert reader.clamp_conductance(model, 0.45, "typ") == pytest.approx(CLAMP_CONDUCTANCE, rel=1e-9)
    assert model.zin == pytest.approx(1 / CLAMP_CONDUCTANCE, rel=1e-9)


def test_package_in_series_with_the_pins(tmp_path):
    path = variant(tmp_path, "R_pkg       0    NA   NA\nL_pkg       0    NA   NA\nC_pkg       0    NA   NA",
                   "R_pkg       2    NA   NA\nL_pkg       0.5n NA   NA\nC_pkg       0.2p NA   NA")
    impedance = reader.differential_impedance(reader.read(path), FREQUENCY, "typ")
    die = 1 / (2 / 100 + 1j * OMEGA * 150e-15 + CLAMP_CONDUCTANCE)
    half = 1 / (1j * OMEGA * 0.2e-12 + 1 / (2 + 1j * OMEGA * 0.5e-9 + die))
    assert impedance == pytest.approx(2 * half, rel=1e-6)
    assert abs(impedance - closed_form(100, 150e-15)) > 1


def test_pair_and_series_rows(known):
    assert known.diff_pins == [("1", "2", pytest.approx(0.015))]
    assert known.series_pins == [("1", "2", "known_termination")]
    assert known.pins["1"][:2] == ("padp", "known_input")


# WHAT PYIBISAMI DROPS

def test_pyibisami_skips_exactly_these_keywords(known):
    assert known.dropped == ["known_rx.diff_pin", "known_rx.series_pin_mapping", "known_termination.r_series"]


def test_keyword_tables_put_back(known):
    reader.read(KNOWN)
    assert "r_series" not in ibis_parser.Model_keywords
    assert "series_pin_mapping" not in ibis_parser.Component_keywords
    assert ibis_parser.Component_keywords["diff_pin"] is ibis_parser.skip_keyword


# WRONG MODELS ARE CAUGHT

@pytest.mark.parametrize("old, new", [
    ("[R Series]  100  120  80", "[R Series]  200  240  160"),
    ("[R Series]  100  120  80", "[R Series]  50  60  40"),
    ("C_comp  150f  180f  120f", "C_comp  300f  360f  240f"),
])
def test_factor_of_two_misses_by_more_than_the_limit(tmp_path, known, old, new):
    for column in ("typ", "min", "max"):
        good = reader.differential_impedance(known, FREQUENCY, column)
        wrong = reader.differential_impedance(reader.read(variant(tmp_path, old, new)), FREQUENCY, column)
        assert reader.error_pct(wrong, good) > reader.AGREEMENT_PCT


def test_half_the_capacitance_stays_inside_the_limit(tmp_path, known):
    # The 10% limit on the impedance does not pin C_comp, which the model test holds to the AC fit.
    path = variant(tmp_path, "C_comp  150f  180f  120f", "C_comp  75f  90f  60f")
    error = reader.error_pct(reader.differential_impedance(reader.read(path), FREQUENCY, "typ"),
                             reader.differential_impedance(known, FREQUENCY, "typ"))
    assert 5 < error < reader.AGREEMENT_PCT


def test_termination_left_out_misses(tmp_path, known):
    # The failing case of the design review: the pair sees only its clamps and pads.
    path = variant(tmp_path, "[Series Pin Mapping]  pin_2  model_name\n1                     2      known_termination\n", "")
    open_end = reader.differential_impedance(reader.read(path), FREQUENCY, "typ")
    assert reader.error_pct(open_end, reader.differential_impedance(known, FREQUENCY, "typ")) > 100


def test_min_and_max_columns_not_swapped(tmp_path, known):
    swapped = reader.read(variant(tmp_path, "[R Series]  100  120  80", "[R Series]  100  80  120"))
    assert abs(reader.differential_impedance(known, FREQUENCY, "min")) > 110
    assert abs(reader.differential_impedance(swapped, FREQUENCY, "min")) < 80


# GARBLED OR MISSING INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        reader.read(tmp_path / "absent.ibs")


@pytest.mark.parametrize("old, new", [
    ("C_comp  150f  180f  120f", "C_comp  1x5f  180f  120f"),
    ("[End]\n", ""),
    ("Model_type  Series", "Model_type  Sieves"),
    ("[Diff Pin]  inv_pin  vdiff", "[Diff Pin]  vdiff"),
    ("1           2        15mV", "1           2        fifteen"),
])
def test_garbled_file_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        reader.read(variant(tmp_path, old, new))


def test_series_pins_naming_no_model_fail(tmp_path):
    path = variant(tmp_path, "2      known_termination", "2      absent_termination")
    with pytest.raises(ValueError):
        reader.differential_impedance(reader.read(path), FREQUENCY, "typ")


def test_keyword_out_of_place_fails(tmp_path):
    path = variant(tmp_path, "[R Series]  100  120  80", "[R Series]  hundred")
    with pytest.raises(ValueError, match="not read"):
        reader.read(path)


def test_series_model_without_value_fails(tmp_path):
    path = variant(tmp_path, "[R Series]  100  120  80\n", "")
    with pytest.raises(ValueError):
        reader.differential_impedance(reader.read(path), FREQUENCY, "typ")
