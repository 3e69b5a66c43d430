import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.raw import MissingVector, read_raw

DECK = Path(__file__).parent / "cases" / "rc_raw.sp"

HAND_MADE = """Title: hand made
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.0
\t0.25
\t-1e-3
 1\t1e-12
\t0.5
\t-2e-3
"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    assert shutil.which("ngspice"), "ngspice is not installed"
    subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}"
    return folder


def test_binary_rc_response(rc_run):
    raw = read_raw(rc_run / "rc_binary.raw")
    t = raw["time"]
    assert t[-1] == pytest.approx(600e-12)
    assert np.all(np.diff(t) > 0)
    assert raw["in"][t > 150e-12] == pytest.approx(0.7)
    expected = 0.7 * (1 - np.exp(-(300e-12 - 100e-12) / 100e-12))
    assert np.interp(300e-12, t, raw["out"]) == pytest.approx(expected, rel=0.01)


def test_supply_current_sign(rc_run):
    raw = read_raw(rc_run / "rc_binary.raw")
    assert raw["i(vdd)"] == pytest.approx(-1e-3)
    assert raw["i_vdd"] == pytest.approx(1e-3)


def test_ascii_matches_binary(rc_run):
    binary = read_raw(rc_run / "rc_binary.raw")
    ascii = read_raw(rc_run / "rc_ascii.raw")
    assert list(binary) == list(ascii)
    for name in binary:
        assert ascii[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-18)


def test_lookup_ignores_case(rc_run):
    raw = read_raw(rc_run / "rc_binary.raw")
    assert raw["V(OUT)"] is raw["out"]
    assert raw["I_VDD"] is raw["i_vdd"]


def test_missing_vector(rc_run):
    raw = read_raw(rc_run / "rc_binary.raw")
    with pytest.raises(ValueError, match="no vector"):
        raw["clk_word"]
    with pytest.raises(MissingVector):
        raw["d16_0"]


def test_hand_made_ascii(tmp_path):
    path = tmp_path / "hand.raw"
    path.write_text(HAND_MADE)
    raw = read_raw(path)
    assert raw["time"] == pytest.approx([0, 1e-12])
    assert raw["out"] == pytest.approx([0.25, 0.5])
    assert raw["vdd"] == pytest.approx([-1e-3, -2e-3])


def test_truncated_binary(rc_run, tmp_path):
    data = (rc_run / "rc_binary.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-8])
    with pytest.raises(ValueError, match="truncated"):
        read_raw(path)


def test_truncated_ascii(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text(HAND_MADE.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError, match="fields"):
        read_raw(path)


def test_extra_binary_data(rc_run, tmp_path):
    data = (rc_run / "rc_binary.raw").read_bytes()
    path = tmp_path / "long.raw"
    path.write_bytes(data + bytes(16))
    with pytest.raises(ValueError, match="unexpected data"):
        read_raw(path)


def test_complex_data(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(HAND_MADE.replace("Flags: real", "Flags: complex"))
    with pytest.raises(ValueError, match="complex"):
        read_raw(path)


def test_unknown_format(tmp_path):
    path = tmp_path / "odd.raw"
    path.write_text(HAND_MADE.replace("Flags: real", "Flags: real forward"))
    with pytest.raises(ValueError, match="flags"):
        read_raw(path)
    path.write_text(HAND_MADE.replace("Values:", "Packed:"))
    with pytest.raises(ValueError):
        read_raw(path)


def test_not_transient(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(HAND_MADE.replace("Transient Analysis", "Operating Point"))
    with pytest.raises(ValueError, match="transient"):
        read_raw(path)


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(ValueError, match="empty"):
        read_raw(tmp_path / "empty.raw")
