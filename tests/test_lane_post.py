import json
import shutil
import subprocess

import numpy as np
import pytest

from measure import lane_post
from measure.patterns import nrz_points, pwl_source
from measure.prbs import prbs
from measure.raw import RawVectors, read_raw

UI = 125e-12
VDD = 0.7
START = 0.1e-9
DELAY = 0.2375e-9  # transmitter to sampler inputs
LATENCY = 450e-12  # sampling of d16_0 to its capture edge
FIRST_SAMPLE = 64  # sample index taken by d16_0 at the first capture
CAPTURES = 48
RESET_WORDS = 2
SKIP_WORDS = 3
TRANSMITTED = prbs(7, 420, seed=0x7F)


def sample_time(index):
    # Sample 4k + 2 sits 3 ps after the centre of bit k.
    return START + DELAY + (index / 4 - 0.5 + 0.5) * UI + 3e-12 - 2 * UI / 4


def expected_words():
    words = []
    for capture in range(CAPTURES):
        first = FIRST_SAMPLE + 16 * capture
        bits = [TRANSMITTED[(first + n) // 4] for n in range(16)]
        words.append(sum(int(bit) << n for n, bit in enumerate(bits)))
    return words


def capture_times():
    return np.array([sample_time(FIRST_SAMPLE + 16 * e) + LATENCY for e in range(CAPTURES)])


def lane_deck():
    edges = capture_times()
    words = expected_words()
    lines = ["Synthetic lane outputs for the post-processing tests"]
    lines.append(pwl_source("Vvin", "vin", "0", nrz_points(TRANSMITTED, START + DELAY, UI, -0.14, 0.14, 20e-12)))
    clock = [1, 0] * (CAPTURES // 2 + 1)
    lines.append(pwl_source("Vclk", "clk_word", "0", nrz_points(clock, edges[0] - 500e-12, 500e-12, 0, VDD, 20e-12)))
    for n in range(16):
        data = [(word >> n) & 1 for word in words]
        points = nrz_points(data, edges[0] - 250e-12, 500e-12, 0, VDD, 20e-12)
        lines.append(pwl_source(f"Vd{n}", f"d16_{n}", "0", points))
    lines += ["Vdd vdd 0 0.7", "Rload vdd 0 700",
              f".tran 1p {edges[-1] + 0.3e-9:.6g} 0 10p",
              ".control", "run", "let i_vdd = -i(vdd)",
              "write lane.raw v(vin) v(clk_word) " + " ".join(f"v(d16_{n})" for n in range(16)) + " i_vdd",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def replay_lines(flip=None):
    lines = ["0 000 0"] * RESET_WORDS
    for word in range(CAPTURES // 2):
        first_bit = (FIRST_SAMPLE + 32 * word) // 4
        bits = list(TRANSMITTED[first_bit:first_bit + 8])
        if flip is not None and flip[0] == word:
            bits[flip[1]] ^= 1
        lines.append(f"8 {sum(int(bit) << j for j, bit in enumerate(bits)):03x} 2")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def lane(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    (folder / "lane.sp").write_text(lane_deck())
    assert shutil.which("ngspice"), "ngspice is not installed"
    subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    assert (folder / "lane.raw").is_file(), "ngspice wrote no lane.raw"
    (folder / "tx.json").write_text(json.dumps({"ui": UI, "bits": TRANSMITTED.tolist(), "t0": START}))
    (folder / "bits.txt").write_text(replay_lines())
    status = lane_post.main(["samples", str(folder / "lane.raw"), str(folder / "samples.hex"),
                             "--vdd", "0.7", "--settle", "1e-9"])
    assert status == 0
    return folder


def figures(folder, bits="bits.txt", extra=()):
    arguments = ["figures", str(folder / "lane.raw"), str(folder / bits), str(folder / "tx.json"),
                 "--samples", str(folder / "samples.hex"), "--vdd", "0.7",
                 "--skip-words", str(SKIP_WORDS), "--latency", str(LATENCY * 1e12), *extra]
    return lane_post.main(arguments)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


def test_samples_file(lane):
    lines = (lane / "samples.hex").read_text().splitlines()
    assert lines == [f"{word:04x}" for word in expected_words()]
    edges = json.loads((lane / "samples.json").read_text())["edge_times"]
    assert edges == pytest.approx(capture_times(), abs=0.05e-12)


def test_figures(lane, capsys):
    assert figures(lane, extra=("--plot", str(lane / "eye.png"))) == 0
    values = printed(capsys.readouterr().out)
    assert values["prbs_errors"] == 0
    assert values["prbs_bits"] == 127
    assert values["eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    assert values["eye_height_mv"] == pytest.approx(280, abs=0.05)
    assert values["energy_pj_per_bit"] == pytest.approx(0.7**2 / 700 * UI * 1e12, rel=1e-4)
    assert values["power_vdd_mw"] == pytest.approx(0.7, rel=1e-4)
    assert (lane / "eye.png").stat().st_size > 1000


def test_eye_covers_the_compared_bits(lane):
    result = lane_post.lane_figures(lane / "lane.raw", lane / "bits.txt", lane / "tx.json",
                                    lane / "samples.hex", VDD, SKIP_WORDS, LATENCY * 1e12)
    first_compared = FIRST_SAMPLE // 4 + 8 * (SKIP_WORDS - RESET_WORDS) + 7
    assert result.word_lag == -RESET_WORDS
    assert result.eye.centres.size == 127
    assert result.eye.lag == first_compared
    assert result.channel_delay == pytest.approx(DELAY, abs=1e-12)


def test_flipped_bit_is_counted(lane, capsys):
    (lane / "flipped.txt").write_text(replay_lines(flip=(SKIP_WORDS - RESET_WORDS + 5, 3)))
    assert figures(lane, bits="flipped.txt") == 0
    assert printed(capsys.readouterr().out)["prbs_errors"] == 1


def test_garbled_inputs_fail(lane, capsys):
    (lane / "garbled.txt").write_text(replay_lines().replace("8 ", "8x ", 1))
    assert figures(lane, bits="garbled.txt") == 1
    (lane / "short.txt").write_text("\n".join(replay_lines().splitlines()[:12]) + "\n")
    assert figures(lane, bits="short.txt") == 1
    assert figures(lane, bits="absent.txt") == 1
    assert "absent.txt" in capsys.readouterr().err


def test_moving_data_at_capture(lane):
    raw = read_raw(lane / "lane.raw")
    vectors = {name: raw[name] for name in raw}
    edges = capture_times()
    t = raw["time"]
    vectors["v(d16_5)"] = np.interp(t, [0, edges[7] - 10e-12, edges[7] + 10e-12, t[-1]], [0, 0, VDD, VDD])
    with pytest.raises(ValueError, match="d16_5"):
        lane_post.capture(RawVectors("moving", "Transient Analysis", vectors), VDD, 1e-9)


def test_missing_vectors(lane):
    raw = read_raw(lane / "lane.raw")
    vectors = {name: raw[name] for name in raw if name.lower() != "v(d16_15)"}
    with pytest.raises(ValueError, match="d16_15"):
        lane_post.capture(RawVectors("short", "Transient Analysis", vectors), VDD, 1e-9)


def test_clock_glitch_is_caught():
    t = np.linspace(0, 5e-9, 5001)
    clock = np.where((t % 1e-9) < 0.5e-9, VDD, 0.0)
    assert lane_post.clock_edges(t, clock, VDD / 2, 0.2e-9).size == 9
    clock[(t > 2.2e-9) & (t < 2.21e-9)] = 0.0
    with pytest.raises(ValueError, match="uneven"):
        lane_post.clock_edges(t, clock, VDD / 2, 0.2e-9)


def test_bit_positions_in_a_word():
    assert lane_post.Word(8, 0, 1).positions() == [1, 5, 9, 13, 17, 21, 25, 29]
    assert lane_post.Word(7, 0, 0).positions() == [4, 8, 12, 16, 20, 24, 28]
    assert lane_post.Word(9, 0, 3).positions() == [-1, 3, 7, 11, 15, 19, 23, 27, 31]
    assert lane_post.Word(9, 0b101000001, 3).bits() == [1, 0, 0, 0, 0, 0, 1, 0, 1]
