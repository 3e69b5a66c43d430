import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DRIVER = ROOT / "build" / "ami" / "word_driver"
BENCH = ROOT / "tb" / "tb_ami_words.sv"
RTL = [ROOT / "rtl" / f"{name}.sv" for name in ("ospd", "bbpd", "wake_seq", "freq_estimator", "loop_filter",
                                                "bit_selector")]
FIELDS = ("word", "position", "no_edge", "up", "down", "estimator_slip", "loop_slip", "state", "done",
          "small_offset", "preset", "k1_estimate", "k2_estimate", "phase_acc", "integral", "k1", "k2", "centred",
          "phase", "data", "count")
STIMULI = ("ami_words_0ppm", "ami_words_plus5000ppm", "ami_words_minus1000ppm")
TRACK = 5
COAST = 6


def word_count(path):
    return sum(1 for line in path.read_text().splitlines() if line.strip() and not line.startswith("//"))


def read_rows(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        values = line.split()
        if len(values) != len(FIELDS):
            raise ValueError(f"{path}:{number}: {len(values)} fields, not {len(FIELDS)}")
        rows.append(dict(zip(FIELDS, map(int, values))))
    return rows


def first_difference(rtl, model):
    if len(rtl) != len(model):
        return f"{len(rtl)} words from the RTL, {len(model)} from the model"
    for rtl_row, model_row in zip(rtl, model):
        for field in FIELDS:
            if rtl_row[field] != model_row[field]:
                return f"word {rtl_row['word']}: {field} is {rtl_row[field]} in the RTL, {model_row[field]} in the model"
    return None


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not DRIVER.is_file():
        pytest.fail(f"{DRIVER} is not built; run make ami")
    folder = tmp_path_factory.mktemp("ami_words")
    compiled = folder / "tb_ami_words.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "tb_ami_words", "-o", str(compiled), str(BENCH),
                    *map(str, RTL)], check=True, capture_output=True)
    return folder, compiled


def run_both(bench, name, gains=None):
    folder, compiled = bench
    stimulus = CASES / f"{name}.hex"
    tag = f"{name}_{gains}" if gains else name
    rtl_out, model_out = folder / f"{tag}.rtl", folder / f"{tag}.model"
    extra = [f"+gains={gains}"] if gains else []
    subprocess.run(["vvp", "-n", str(compiled), f"+stimulus={stimulus}", f"+out={rtl_out}",
                    f"+words={word_count(stimulus)}", *extra], check=True, capture_output=True)
    extra = ["--gains", str(gains)] if gains else []
    subprocess.run([str(DRIVER), str(stimulus), str(model_out), *extra], check=True, capture_output=True)
    return read_rows(rtl_out), read_rows(model_out)


# WORD BY WORD
@pytest.mark.parametrize("name", STIMULI)
def test_model_follows_the_rtl_word_by_word(bench, name):
    rtl, model = run_both(bench, name)
    assert len(rtl) == word_count(CASES / f"{name}.hex")
    assert first_difference(rtl, model) is None
    states = {row["state"] for row in rtl}
    assert TRACK in states


def test_gain_override_reaches_both(bench):
    rtl, model = run_both(bench, "ami_words_minus1000ppm", gains=42)
    assert first_difference(rtl, model) is None
    plain, _ = run_both(bench, "ami_words_minus1000ppm")
    assert first_difference(rtl, plain) is not None


# WHAT THE CASES EXERCISE
def test_offset_case_estimates_the_offset(bench):
    rtl, _ = run_both(bench, "ami_words_plus5000ppm")
    done = [row for row in rtl if row["done"]]
    assert done and not done[0]["small_offset"]
    assert sum(row["estimator_slip"] for row in rtl) == 2

    # The samples move 0.04 UI later a word, 655 units of 1/256 code, so the preset is about -655.
    assert -720 < done[0]["preset"] < -590
    assert (done[0]["k1_estimate"], done[0]["k2_estimate"]) == (2, 1)
    assert any(row["loop_slip"] for row in rtl)
    assert {7, 9} <= {row["count"] for row in rtl}


def test_zero_offset_case_is_a_small_offset(bench):
    rtl, _ = run_both(bench, "ami_words_0ppm")
    done = [row for row in rtl if row["done"]]
    assert done and done[0]["small_offset"] and done[0]["preset"] == 0
    assert not any(row["estimator_slip"] for row in rtl)
    assert COAST in {row["state"] for row in rtl}
    assert any(row["no_edge"] for row in rtl)


# THE CHECK ITSELF
def test_a_difference_in_any_field_is_found(bench):
    rtl, model = run_both(bench, "ami_words_0ppm")
    for field in ("position", "preset", "phase_acc", "data", "count"):
        changed = [dict(row) for row in model]
        changed[300][field] += 1
        assert field in first_difference(rtl, changed)
    assert "words" in first_difference(rtl, model[:-1])


def test_garbled_stimulus_fails_both(bench, tmp_path):
    folder, compiled = bench
    garbled = tmp_path / "garbled.hex"
    garbled.write_text("// garbled\n100000000\n1xyz\n")
    assert subprocess.run([str(DRIVER), str(garbled), str(tmp_path / "out.model")], capture_output=True).returncode
    assert subprocess.run(["vvp", "-n", str(compiled), f"+stimulus={garbled}", f"+out={tmp_path / 'out.rtl'}",
                           "+words=2"], capture_output=True).returncode
    missing = tmp_path / "missing.hex"
    assert subprocess.run([str(DRIVER), str(missing), str(tmp_path / "out.model")], capture_output=True).returncode
    with pytest.raises(ValueError):
        (tmp_path / "short.rtl").write_text("0 1 2\n")
        read_rows(tmp_path / "short.rtl")


def test_stimuli_are_those_of_their_generator(tmp_path):
    subprocess.run(["python3", str(ROOT / "ami" / "make_words.py"), "--out", str(tmp_path)], check=True,
                   capture_output=True)
    for name in STIMULI:
        assert (tmp_path / f"{name}.hex").read_text() == (CASES / f"{name}.hex").read_text()
