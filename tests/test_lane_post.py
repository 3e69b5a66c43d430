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
SAMPLER4_LEAD = 6  # ph4 cycles before the first capture's decision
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


def sampler4_points():
    """ph4 rising at every eighth sample, d4 holding each decision from 40 ps after its edge."""
    first = FIRST_SAMPLE - 8 * SAMPLER4_LEAD
    cycles = (CAPTURES * 16 + 8 * SAMPLER4_LEAD) // 8 + 2
    clock = nrz_points([0, 1] * cycles, sample_time(first) - UI, UI, 0, VDD, 20e-12)
    decisions = [TRANSMITTED[(first + 8 * m) // 4] for m in range(cycles)]
    data = nrz_points(decisions, sample_time(first) + 40e-12, 2 * UI, 0, VDD, 20e-12)
    return clock, data


def lane_deck():
    edges = capture_times()
    words = expected_words()
    lines = ["Synthetic lane outputs for the post-processing tests"]
    clock, data = sampler4_points()
    lines.append(pwl_source("Vsampler4_clock", "ph4", "0", clock))
    lines.append(pwl_source("Vsampler4_out", "d4", "0", data))
    lines.append(pwl_source("Vvin", "vin", "0", nrz_points(TRANSMITTED, START + DELAY, UI, -0.14, 0.14, 20e-12)))
    clock = [1, 0] * (CAPTURES // 2 + 1)
    lines.append(pwl_source("Vclk", "clk_word", "0", nrz_points(clock, edges[0] - 500e-12, 500e-12, 0, VDD, 20e-12)))
    for n in range(16):
        data = [(word >> n) & 1 for word in words]
        points = nrz_points(data, edges[0] - 250e-12, 500e-12, 0, VDD, 20e-12)
        lines.append(pwl_source(f"Vd{n}", f"d16_{n}", "0", points))
    # clk_2g high from 30 ps before each d16 change to 30 ps before the capture edge
    clock = [1, 0] * (CAPTURES + 1)
    lines.append(pwl_source("Vclk_2g", "clk_2g", "0", nrz_points(clock, edges[0] - 280e-12, 250e-12, 0, VDD, 20e-12)))
    # A front-end supply sagging 1 mV over the run into 10 fF absorbs 0.7 nW, well inside the floor
    tend = edges[-1] + 0.3e-9
    lines += ["Vdd vdd 0 0.7", "Rload vdd 0 700", f"Vfe fe 0 PWL(0 0.7 {tend:.6g} 0.699)", "Cfe fe 0 10f",
              f".tran 1p {tend:.6g} 0 10p",
              ".control", "run", "let i_vdd = -i(vdd)", "let i_fe = -i(vfe)",
              "write lane.raw v(vin) v(clk_word) v(clk_2g) v(ph4) v(d4) " + " ".join(f"v(d16_{n})" for n in range(16)) + " i_vdd i_fe",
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
                 "--skip-words", str(SKIP_WORDS), *extra]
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
    output = capsys.readouterr()
    values = printed(output.out)
    assert values["prbs_errors"] == 0
    assert values["prbs_bits"] == 127
    assert values["eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    assert values["eye_height_mv"] == pytest.approx(280, abs=0.05)
    assert values["energy_pj_per_bit"] == pytest.approx(0.7**2 / 700 * UI * 1e12, rel=1e-4)
    assert values["power_vdd_mw"] == pytest.approx(0.7, rel=1e-4)
    assert values["power_fe_mw"] == pytest.approx(-0.7 * 10e-15 * 1e-3 / (capture_times()[-1] + 0.3e-9) * 1e3, rel=0.01)
    assert "supply fe absorbs" in output.err
    assert values["demux_latency_ps"] == pytest.approx(LATENCY * 1e12, abs=0.1)
    assert values["d16_flipped_samples"] == 0
    assert values["d16_samples_checked"] == 16 * CAPTURES
    assert values["d16_worst_margin_mv"] == pytest.approx(350, abs=0.5)
    assert (lane / "eye.png").stat().st_size > 1000


def test_eye_covers_the_compared_bits(lane):
    result = lane_post.lane_figures(lane / "lane.raw", lane / "bits.txt", lane / "tx.json",
                                    lane / "samples.hex", VDD, SKIP_WORDS)
    assert result.latency.value == pytest.approx(LATENCY, abs=0.1e-12)
    assert result.latency.shift == 1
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


# DEMUX LATENCY

def sampler4_run(latency, decisions=None, seed=5):
    """ph4, d4 and the d16_0 captures of a demux that carries decision 2e + 4 to capture e."""
    period = 250e-12
    t = np.arange(0, 20e-9, 0.5e-12)
    rising = 0.3e-9 + period * np.arange(80)
    clock_points = sorted([(edge + shift, level) for edge in rising
                           for shift, level in ((-5e-12, 0), (5e-12, VDD), (period / 2 - 5e-12, VDD),
                                                (period / 2 + 5e-12, 0))])
    ph4 = np.interp(t, *zip(*clock_points))
    if decisions is None:
        decisions = np.random.default_rng(seed).integers(0, 2, rising.size)
    held = np.column_stack((np.roll(decisions, 1), decisions)).ravel()
    d4 = np.interp(t, np.repeat(rising + 40e-12, 2) + np.tile([-5e-12, 5e-12], rising.size), held * VDD)
    sources = 2 * np.arange(30) + 4
    return t, ph4, d4, rising[sources] + latency, decisions[sources]


def test_latency_known_answer():
    t, ph4, d4, edges, first = sampler4_run(946e-12)
    latency = lane_post.demux_latency(t, ph4, d4, edges, first, VDD / 2)
    assert latency.value == pytest.approx(946e-12, abs=0.2e-12)
    assert latency.high - latency.low < 0.2e-12
    assert latency.shift == 3
    assert latency.matched == 30

    t, ph4, d4, edges, first = sampler4_run(473e-12)
    assert lane_post.demux_latency(t, ph4, d4, edges, first, VDD / 2).value == pytest.approx(473e-12, abs=0.2e-12)


def test_latency_without_a_match_fails():
    t, ph4, d4, edges, first = sampler4_run(946e-12)
    with pytest.raises(ValueError, match="matches d4 at best"):
        lane_post.demux_latency(t, ph4, d4, edges, 1 - first, VDD / 2)
    with pytest.raises(ValueError, match="matches d4 at best"):
        lane_post.demux_latency(t, ph4, d4, edges, np.random.default_rng(9).integers(0, 2, first.size), VDD / 2)


def test_latency_with_constant_data_is_ambiguous():
    t, ph4, d4, edges, first = sampler4_run(946e-12, decisions=np.ones(80, dtype=int))
    with pytest.raises(ValueError, match="ambiguous"):
        lane_post.demux_latency(t, ph4, d4, edges, first, VDD / 2)


def test_latency_with_garbled_inputs_fails():
    t, ph4, d4, edges, first = sampler4_run(946e-12)
    with pytest.raises(ValueError, match="length"):
        lane_post.demux_latency(t, ph4, d4[:-1], edges, first, VDD / 2)
    with pytest.raises(ValueError, match="rising edges"):
        lane_post.demux_latency(t, np.zeros_like(t), d4, edges, first, VDD / 2)
    with pytest.raises(ValueError, match="within"):
        lane_post.demux_latency(t, ph4, np.full_like(t, VDD / 2), edges, first, VDD / 2)


def test_missing_sampler4_output(lane):
    raw = read_raw(lane / "lane.raw")
    vectors = {name: raw[name] for name in raw if name.lower() != "v(d4)"}
    short = RawVectors("short", "Transient Analysis", vectors)
    with pytest.raises(ValueError, match="d4"):
        lane_post.demux_latency(short["time"], short["ph4"], short["d4"], capture_times(), np.zeros(CAPTURES), VDD / 2)


def test_latency_with_captures_on_both_sides_of_a_ph4_edge():
    # Rising and falling clk_word edges 12 ps either side of a ph4 edge, as at ss with doubled wire loads
    t, ph4, d4, edges, first = sampler4_run(1000e-12)
    edges = edges + 12e-12 * (-1) ** np.arange(edges.size)
    latency = lane_post.demux_latency(t, ph4, d4, edges, first, VDD / 2)
    assert latency.value == pytest.approx(1000e-12, abs=0.5e-12)
    assert latency.low == pytest.approx(988e-12, abs=0.2e-12)
    assert latency.high == pytest.approx(1012e-12, abs=0.2e-12)
    assert latency.agreement == 1.0


# D16 HELD AT THE CAPTURE EDGES

HOLD_EDGES = 0.5e-9 * np.arange(1, 12)  # clk_word, falling first


def held_run(seed=3):
    """d16 changing 230 ps after each clk_word edge, driven while clk_2g is high from 190 to 440 ps."""
    t = np.arange(0, 6.2e-9, 1e-12)
    period = 0.5e-9
    rises = np.arange(0, 6.2e-9, period) + 190e-12
    clock_points = sorted((edge + shift, level) for edge in rises
                          for shift, level in ((-10e-12, 0), (10e-12, VDD), (240e-12, VDD), (260e-12, 0)))
    clk_2g = np.interp(t, *zip(*clock_points))
    changes = np.arange(0, 6.2e-9, period) + 230e-12
    bits = np.random.default_rng(seed).integers(0, 2, (16, changes.size))
    d16 = []
    for row in bits:
        times = np.repeat(changes, 2) + np.tile([-10e-12, 10e-12], changes.size)
        levels = np.column_stack((np.roll(row, 1), row)).ravel() * VDD
        levels[0] = levels[1]
        d16.append(np.interp(t, times, levels))
    return t, clk_2g, d16, bits


def dip(t, at, depth, width=40e-12):
    return depth * np.clip(1 - np.abs(t - at) / width, 0, None)


def test_held_levels_known_answer():
    t, clk_2g, d16, bits = held_run()
    hold = lane_post.held_levels(t, clk_2g, d16, HOLD_EDGES, VDD)
    assert (hold.checked, hold.flipped) == (16 * HOLD_EDGES.size, 0)
    assert hold.worst_margin == pytest.approx(VDD / 2, abs=1e-6)
    assert hold.lowest_high == pytest.approx(VDD, abs=1e-6)
    assert hold.highest_low == pytest.approx(0, abs=1e-6)

    # A held high that sags to 0.5 V keeps 150 mV, above the 105 mV margin
    n, k = first_held(bits, 1)
    d16[n] = d16[n] - dip(t, HOLD_EDGES[k], VDD - 0.5)
    hold = lane_post.held_levels(t, clk_2g, d16, HOLD_EDGES, VDD)
    assert hold.flipped == 0
    assert hold.worst_margin == pytest.approx(0.15, abs=1e-6)
    assert hold.lowest_high == pytest.approx(0.5, abs=1e-6)


def first_held(bits, value, edge_kind=None):
    """A bit and capture edge index at which d16 holds value; edge_kind 0 is falling, 1 rising."""
    for k in range(HOLD_EDGES.size):
        if edge_kind is not None and k % 2 != edge_kind:
            continue
        for n in range(16):
            if bits[n, k] == value:
                return n, k
    raise AssertionError("no such sample")


@pytest.mark.parametrize("edge_kind", [0, 1])
@pytest.mark.parametrize("value", [0, 1])
def test_flip_at_each_edge_kind(edge_kind, value):
    t, clk_2g, d16, bits = held_run()
    n, k = first_held(bits, value, edge_kind)
    # across vdd/2 to 0.45 V for a held low, 0.25 V for a held high
    wrong = 0.45 if value == 0 else 0.25
    d16[n] = d16[n] + dip(t, HOLD_EDGES[k], wrong - value * VDD)
    hold = lane_post.held_levels(t, clk_2g, d16, HOLD_EDGES, VDD)
    assert hold.flipped == 1
    assert hold.worst_margin == pytest.approx(-0.1, abs=1e-6)
    if value:
        assert hold.lowest_high == pytest.approx(0.25, abs=1e-6)
    else:
        assert hold.highest_low == pytest.approx(0.45, abs=1e-6)


def test_level_inside_the_margin_is_a_flip():
    t, clk_2g, d16, bits = held_run()
    n, k = first_held(bits, 0)
    d16[n] = d16[n] + dip(t, HOLD_EDGES[k], 0.27)
    hold = lane_post.held_levels(t, clk_2g, d16, HOLD_EDGES, VDD)
    assert hold.flipped == 1
    assert hold.worst_margin == pytest.approx(0.08, abs=1e-6)


def test_worst_sample_in_either_order():
    t, clk_2g, d16, bits = held_run()
    (n, k), (m, j) = first_held(bits, 1, 0), first_held(bits, 1, 1)
    for deep, shallow in (((n, k), (m, j)), ((m, j), (n, k))):
        waves = list(d16)
        waves[deep[0]] = waves[deep[0]] - dip(t, HOLD_EDGES[deep[1]], 0.3)
        waves[shallow[0]] = waves[shallow[0]] - dip(t, HOLD_EDGES[shallow[1]], 0.1)
        hold = lane_post.held_levels(t, clk_2g, waves, HOLD_EDGES, VDD)
        assert hold.worst_margin == pytest.approx(0.05, abs=1e-6)
        assert hold.lowest_high == pytest.approx(0.4, abs=1e-6)
        assert hold.flipped == 1


def test_undriven_stage_is_a_flip():
    t, clk_2g, d16, bits = held_run()
    n, k = first_held(bits, 1)
    # the stage leaves 0.4 V at the clk_2g fall 60 ps before the edge
    d16[n] = d16[n] - dip(t, HOLD_EDGES[k] - 60e-12, 0.3, width=20e-12)
    hold = lane_post.held_levels(t, clk_2g, d16, HOLD_EDGES, VDD)
    assert hold.flipped == 1
    assert hold.worst_margin == pytest.approx(0.05, abs=1e-6)


def test_held_levels_with_missing_inputs_fail():
    t, clk_2g, d16, bits = held_run()
    with pytest.raises(ValueError, match="16 d16"):
        lane_post.held_levels(t, clk_2g, d16[:15], HOLD_EDGES, VDD)
    with pytest.raises(ValueError, match="length"):
        lane_post.held_levels(t, clk_2g[:-1], d16, HOLD_EDGES, VDD)
    with pytest.raises(ValueError, match="falling edges"):
        lane_post.held_levels(t, np.zeros_like(t), d16, HOLD_EDGES, VDD)
    with pytest.raises(ValueError, match="no clk_2g fall"):
        lane_post.held_levels(t, clk_2g, d16, np.append(HOLD_EDGES, 0.1e-9), VDD)



def test_lane_without_clk_2g_fails(lane, capsys):
    deck = (lane / "lane.sp").read_text().replace("v(clk_2g) ", "").replace("write lane.raw", "write noclock.raw")
    (lane / "noclock.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "noclock.sp"], cwd=lane, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    arguments = ["figures", str(lane / "noclock.raw"), str(lane / "bits.txt"), str(lane / "tx.json"),
                 "--samples", str(lane / "samples.hex"), "--vdd", "0.7", "--skip-words", str(SKIP_WORDS)]
    assert lane_post.main(arguments) == 1
    assert "clk_2g" in capsys.readouterr().err


def test_held_alone_prints_the_same_hold_as_the_figures(lane, capsys):
    assert figures(lane) == 0
    whole = printed(capsys.readouterr().out)
    assert lane_post.main(["held", str(lane / "lane.raw"), "--vdd", "0.7", "--settle", "1e-9"]) == 0
    alone = printed(capsys.readouterr().out)
    assert alone["d16_samples_checked"] > 0
    for name in ("d16_flipped_samples", "d16_samples_checked", "d16_worst_margin_mv", "d16_lowest_high_v"):
        assert alone[name] == whole[name]


def test_held_alone_fails_without_clk_2g_or_a_raw_file(tmp_path, lane):
    raw = read_raw(lane / "lane.raw")
    vectors = {name: raw[name] for name in raw if name.lower() != "v(clk_2g)"}
    with pytest.raises(ValueError, match="clk_2g"):
        lane_post.held_of(RawVectors("short", "Transient Analysis", vectors), VDD, 1e-9)
    assert lane_post.main(["held", str(tmp_path / "missing.raw"), "--vdd", "0.7", "--settle", "1e-9"]) == 1
