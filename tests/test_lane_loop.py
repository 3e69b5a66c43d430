import json
from pathlib import Path

import numpy as np
import pytest

from measure import lane_loop
from measure.plots import main as plots_main
from measure.prbs import prbs
from model import loop

UI = 125e-12
VDD = 0.7
STEP = 2.5e-12
LATENCY = 0.4e-9             # from a word's sample 0 to the clk_word edge after its 8 UI
FIRST_SAMPLE = 2e-9          # sample 0 of row 0
SWING = 0.2
TRANSITION_UI = 0.2
CURRENTS = {"i_fe": 1e-3, "i_samp": 0.5e-3, "i_pi": 2e-3, "i_clk": 1e-3, "i_dig": 0.5e-3}
PARAMS = Path(__file__).parent / "cases" / "model_tt_params.json"
PHASE0 = 40e-12
COLUMN = {name: number for number, name in enumerate(lane_loop.COLUMNS)}


def write_raw(path, vectors):
    names = [name for name in vectors if name != "time"]
    t = vectors["time"]
    header = ["Title: lane_loop", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {t.size}", "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names, 1)]
    header.append("Binary:")
    table = np.column_stack([t] + [vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def square(t, rises, width, edge=5e-12):
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (rise + width - edge / 2, VDD),
                    (rise + width + edge / 2, 0.0)]
    times, values = zip(*corners)
    return np.interp(t, times, values)


def victim(t, start, period, bits, delay):
    """NRZ at vin: zero before the first bit, slot k's edge at start + k period + delay."""
    edges = start + np.arange(bits.size) * period + delay
    half = TRANSITION_UI * UI / 2
    times, levels = [0.0, edges[0] - half], [0.0, 0.0]
    for edge, bit in zip(edges, bits):
        times += [edge - half, edge + half]
        levels += [levels[-1], SWING * (2 * int(bit) - 1)]
    return np.interp(t, times[1:], levels[1:], left=0.0)


def synthetic_run(folder, words=70, release=3, wake=12, offset_ui=0.05, ppm=0.0, flip_row=None, prbs_step=None,
                  bridge_ps=0):
    """A run folder whose samples are vin at fixed phase edges and whose logic is the twin on them.

    The eye centres fall offset_ui before the nearest sample instant. With flip_row, one selected
    bit of that row is wrong in both the samples and the data. Returns what the figures must give.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = UI / (1 + ppm * 1e-6)
    tstop = FIRST_SAMPLE + (words + 1) * 8 * UI + LATENCY
    t = np.arange(0.0, tstop + STEP, STEP)

    # CLOCKS AND THE VICTIM
    sample_zero = FIRST_SAMPLE + np.arange(words) * 8 * UI
    clock_edges = sample_zero + 8 * UI + LATENCY
    wake_time = clock_edges[wake] - 0.3e-9
    start = wake_time + 0.2e-9
    delay = (FIRST_SAMPLE - offset_ui * UI - 0.5 * UI - start) % (UI / 4) + 20 * UI
    sent = prbs(7, int((tstop - start) / period) + 8, 0x7F)
    vin = victim(t, start, period, sent, delay)
    phases = {}
    cycles = np.arange(-1, int(tstop / (2 * UI)) + 1) * 2 * UI
    for j in range(8):
        rises = FIRST_SAMPLE + ((j - 4) % 8) * UI / 4 + cycles
        phases[f"ph{j}"] = square(t, rises[rises > 0], UI)
    clk_word = square(t, clock_edges, 4 * UI)

    # SAMPLES AND THE LOGIC
    instants = sample_zero[:, None] + np.arange(32)[None, :] * UI / 4
    level = victim(instants.ravel(), start, period, sent, delay).reshape(instants.shape)
    bits = (level > 0).astype(np.int64)

    def logic_rows(bits):
        samples = [int(np.sum(row << np.arange(32))) for row in bits]
        logic = loop.Logic()
        rows = []
        for row in range(words):
            if row > release:
                logic.step(samples[row - 1], int(row - 2 >= wake))
            reset = row <= release
            codes = loop.pi_codes(logic.c)
            fields = [loop.encode(code) for code in codes]
            rows.append({"time_ps": int(round(clock_edges[row] * 1e12)), "word": row + 5,
                         "rst_n": int(row >= release),
                         "wake": int(row >= wake), "state": 0 if reset else logic.state,
                         **{f"sel_wt{k}": sel1 << 6 | sel0 << 5 | weight
                            for k, (sel1, sel0, weight) in enumerate(fields)},
                         "phase_acc": logic.P, "integral": logic.I, "preset": logic.preset,
                         "estimate_done": logic.done, "small_offset": logic.small, "k1": logic.K1, "k2": logic.K2,
                         "centred": logic.centred, "phase": logic.phase, "count": 0 if reset else logic.count,
                         "data": 0 if reset else logic.data, "samples": samples[row], "prbs_lock": 0,
                         "prbs_errors": 0})
        return rows

    rows = logic_rows(bits)
    expected = {}
    if flip_row is not None:
        row = rows[flip_row]
        bits[flip_row - 1, 4 * 3 + row["phase"]] ^= 1
        rows = logic_rows(bits)
        following = rows[flip_row + 1]
        first = sample_zero[flip_row] + (4 * (8 - following["count"]) + following["phase"]) * UI / 4
        expected["first_good_word_ui"] = int(np.rint((first - start - delay - 0.5 * period) / period))
    for number, row in enumerate(rows):
        row["prbs_lock"] = int(number >= wake + 20)
        if prbs_step is not None and number >= prbs_step:
            row["prbs_errors"] = 3
    for row in rows:
        row["time_ps"] += bridge_ps

    # FILES
    lines = [" ".join(lane_loop.COLUMNS)]
    for row in rows:
        lines.append(" ".join(f"{row[name]:08x}" if name == "samples" else str(row[name])
                              for name in lane_loop.COLUMNS))
    (folder / "loop_trace.txt").write_text("\n".join(lines) + "\n")
    write_raw(folder / "lane_loop.raw", {"time": t, "vin": vin, "clk_word": clk_word, **phases,
                                         **{name: np.full(t.size, value) for name, value in CURRENTS.items()}})
    (folder / "tx.json").write_text(json.dumps({"ui": UI, "period": period, "t0": start, "ppm": ppm,
                                                "bits": [int(bit) for bit in sent]}))
    trims = [60, 61, 62, 63, 64, 65, 66, 67]
    writes = [[0x08 + k, trims[2 * k] | trims[2 * k + 1] << 8] for k in range(4)] + [[0x00, 0b1000]]
    (folder / "case.json").write_text(json.dumps({
        "corner": "tt_0v70_25c", "vdd": VDD, "ppm": ppm, "seed": 7, "tstop_s": tstop,
        "reset_release_s": clock_edges[release] - 0.5e-9, "wake_s": wake_time, "tx_start_s": start,
        "launch_delay_s": 200e-12, "phase0_s": PHASE0, "register_writes": writes}))
    (folder / "params.json").write_text(PARAMS.read_text())
    (folder / "pi.json").write_text(json.dumps({"phase0_s": PHASE0}))
    expected.update({"rows": rows, "delay": delay, "start": start, "clock_edges": clock_edges, "trims": trims})
    return expected


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    expected = synthetic_run(folder, prbs_step=50)
    return folder, expected, lane_loop.measure(lane_loop.read_run(folder))


def test_placement_and_energy_of_a_known_run(clean):
    _, _, measured = clean
    figures = measured.figures
    assert figures["selected_phase_mean_ui"] == pytest.approx(0.05, abs=0.005)
    assert figures["selected_phase_worst_ui"] == pytest.approx(0.05, abs=0.005)
    assert figures["energy_pj_per_bit"] == pytest.approx(0.7 * 5e-3 * 1e-9 / 8 * 1e12, rel=1e-3)
    assert figures["prbs_errors_after_lock"] == 3
    assert figures["errors_after_first_good"] == 0
    assert figures["bits_after_first_good"] > 300
    assert measured.latency == pytest.approx(LATENCY + 8 * UI, abs=1e-12)


def test_selected_sample_later_in_the_eye(tmp_path):
    # the selector takes the sample 0.5 UI after the edge's class, so 0 to 0.25 UI after the centre
    synthetic_run(tmp_path, offset_ui=0.2)
    figures = lane_loop.measure(lane_loop.read_run(tmp_path)).figures
    assert figures["selected_phase_mean_ui"] == pytest.approx(0.2, abs=0.005)
    assert figures["selected_phase_worst_ui"] == pytest.approx(0.2, abs=0.005)


def test_first_good_word_follows_a_known_bad_word(tmp_path):
    expected = synthetic_run(tmp_path, flip_row=45)
    figures = lane_loop.measure(lane_loop.read_run(tmp_path)).figures
    assert figures["first_good_word_ui"] == expected["first_good_word_ui"]
    assert figures["bit_errors"] >= 1


def test_words_file_has_every_row(clean, tmp_path):
    folder, expected, measured = clean
    lane_loop.write_words(tmp_path / "words.csv", measured.words)
    words = lane_loop.read_words(tmp_path / "words.csv")
    assert words["row"].size == len(expected["rows"])
    assert np.array_equal(words["code0"], [loop.decode(row["sel_wt0"] >> 6 & 1, row["sel_wt0"] >> 5 & 1,
                                                       row["sel_wt0"] & 31) for row in expected["rows"]])
    wake = lane_loop.wake_row(lane_loop.read_trace(folder / "loop_trace.txt"))
    assert words["ui_after_wake"][wake] == pytest.approx(
        (expected["clock_edges"][wake] - LATENCY - 8 * UI - json.loads((folder / "case.json").read_text())["wake_s"])
        / UI - 8, abs=0.01)


# CROSSINGS, INTEGRAL AND THE LOGIC'S CHECKER

def test_crossings_down_through_32_and_up_through_the_wrap():
    codes = [34, 33, 31, 30, 30, 29, 30, 31, 32, 33] + [124, 126, 127, 1, 3]
    tracking = [1] * 10 + [0] + [1] * 4
    # 33 to 31 crosses 32 downwards, 31 to 32 crosses it back up; 127 to 1 crosses the wrap upwards
    assert lane_loop.quadrant_crossings(codes, tracking) == 3
    assert lane_loop.quadrant_crossings(codes[::-1], tracking[::-1]) == 3
    assert lane_loop.quadrant_crossings([30, 31, 30], [1, 1, 1]) == 0
    assert lane_loop.quadrant_crossings([30, 31, 32], [1, 1, 0]) == 0


def test_code_step_beyond_four_fails():
    with pytest.raises(ValueError, match="more than 4 codes"):
        lane_loop.quadrant_crossings([10, 15], [1, 1])
    with pytest.raises(ValueError, match="more than 4 codes"):
        lane_loop.quadrant_crossings([125, 2], [1, 1])


def test_fewest_crossings_in_either_order():
    tracking = np.ones(6, dtype=bool)
    slow = [30, 31, 32, 33, 34, 35]
    fast = [28, 31, 34, 37, 40, 43]
    round_trip = [30, 33, 30, 33, 30, 33]
    figures = lane_loop.crossing_figures([round_trip, slow, fast, round_trip], tracking)
    assert [figures[f"crossings_pi{pi}"] for pi in range(4)] == [5, 1, 1, 5]
    assert figures["crossings_min"] == 1
    assert lane_loop.crossing_figures([slow, round_trip, round_trip, round_trip], tracking)["crossings_min"] == 1
    assert lane_loop.crossing_figures([round_trip, round_trip, round_trip, slow], tracking)["crossings_min"] == 1


def test_integral_converts_as_the_model_bench():
    # a rising code (positive integral) means a slower transmitter, so a negative offset
    figures = lane_loop.integral_figures(-656, 5000)
    assert figures["integral_ppm"] == pytest.approx(656 * 1e6 / 131072)
    assert figures["integral_error_ppm"] == pytest.approx(abs(656 * 1e6 / 131072 - 5000))
    assert lane_loop.integral_figures(656, -5000)["integral_ppm"] == pytest.approx(-656 * 1e6 / 131072)


def test_prbs_errors_count_from_lock():
    trace = lane_loop.Trace({"prbs_lock": np.array([0, 0, 1, 1, 0, 1]), "prbs_errors": np.array([5, 9, 9, 10, 12, 12])})
    assert lane_loop.prbs_figures(trace) == {"prbs_errors_after_lock": 3, "prbs_locked_words": 3,
                                             "prbs_lock_lost_words": 1}
    never = lane_loop.Trace({"prbs_lock": np.zeros(4, dtype=int), "prbs_errors": np.zeros(4, dtype=int)})
    assert lane_loop.prbs_figures(never)["prbs_errors_after_lock"] == lane_loop.NO_LOCK_ERRORS


def test_placement_worst_in_either_order():
    rows = np.array([5, 6])
    for distance in (np.array([0.02, -0.11, 0.03, 0.04]), np.array([0.04, 0.03, -0.11, 0.02])):
        mean, largest = lane_loop.placement_per_word(rows, np.array([5, 5, 6, 6]), distance)
        assert np.nanmax(largest) == pytest.approx(0.11)
    mean, _ = lane_loop.placement_per_word(rows, np.array([5, 5, 6, 6]), np.array([0.02, -0.12, 0.03, 0.05]))
    assert mean == pytest.approx([-0.05, 0.04])


def test_centres_split_runs_into_whole_bits():
    crossings = np.array([0.0, 3 * UI, 4 * UI])
    centre = lane_loop.centre_of(np.array([0.4 * UI, 1.6 * UI, 2.9 * UI, 3.2 * UI]), crossings, UI)
    assert centre == pytest.approx(np.array([0.5, 1.5, 2.5, 3.5]) * UI)


def test_no_first_good_word_prints_a_failing_figure():
    assert lane_loop.printed({"first_good_word_ui": None})["first_good_word_ui"] == lane_loop.NO_GOOD_WORD_UI
    assert lane_loop.printed({"first_good_word_ui": 12})["first_good_word_ui"] == 12
    twin = lane_loop.printed({"model_first_good_word_ui": None, "first_good_word_diff_ui": None,
                              "model_integral_ppm": 3.0})
    assert twin == {"model_first_good_word_ui": lane_loop.NO_GOOD_WORD_UI,
                    "first_good_word_diff_ui": lane_loop.NO_GOOD_WORD_UI, "model_integral_ppm": 3.0}


# BROKEN RUNS

def rewrite_trace(folder, change):
    path = Path(folder) / "loop_trace.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


@pytest.fixture
def copy_of_clean(clean, tmp_path):
    folder, _, _ = clean
    for path in Path(folder).iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    return tmp_path


@pytest.mark.parametrize("name", ["loop_trace.txt", "lane_loop.raw", "tx.json", "case.json"])
def test_a_missing_file_fails(copy_of_clean, name):
    (copy_of_clean / name).unlink()
    with pytest.raises(ValueError if name != "lane_loop.raw" else OSError):
        lane_loop.read_run(copy_of_clean)


def test_a_short_trace_fails(copy_of_clean):
    rewrite_trace(copy_of_clean, lambda lines: lines[:-3])
    with pytest.raises(ValueError, match="short of"):
        lane_loop.read_run(copy_of_clean)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:30] + [lines[30].replace(" ", "  x ", 1)] + lines[31:],
    lambda lines: lines[:30] + [" ".join(lines[30].split()[:-1])] + lines[31:],
    lambda lines: [lines[0].replace("phase_acc", "phase")] + lines[1:],
    lambda lines: lines[:30] + [" ".join(lines[30].split()[:20] + ["12zz"] + lines[30].split()[21:])] + lines[31:],
    lambda lines: lines[:30] + [" ".join(lines[30].split()[:20] + ["123456789"] + lines[30].split()[21:])] + lines[31:],
])
def test_a_garbled_trace_fails(copy_of_clean, change):
    rewrite_trace(copy_of_clean, change)
    with pytest.raises(ValueError):
        lane_loop.read_run(copy_of_clean)


def test_a_skipped_row_fails(copy_of_clean):
    rewrite_trace(copy_of_clean, lambda lines: lines[:30] + lines[31:])
    with pytest.raises(ValueError, match="follows word"):
        lane_loop.measure(lane_loop.read_run(copy_of_clean))

    # renumbered, the missing row is still found against the clock edges
    rewrite_trace(copy_of_clean, lambda lines: lines[:1] + [" ".join(
        line.split()[:1] + [str(number)] + line.split()[2:]) for number, line in enumerate(lines[1:])])
    with pytest.raises(ValueError, match="does not follow"):
        lane_loop.measure(lane_loop.read_run(copy_of_clean))


def test_a_skipped_word_number_fails(copy_of_clean):
    def renumber(lines):
        fields = lines[30].split()
        fields[COLUMN["word"]] = str(int(fields[COLUMN["word"]]) + 1)
        return lines[:30] + [" ".join(fields)] + lines[31:]

    rewrite_trace(copy_of_clean, renumber)
    with pytest.raises(ValueError, match="follows word"):
        lane_loop.read_run(copy_of_clean)


def test_a_trace_from_other_clock_edges_fails(copy_of_clean):
    def move(lines):
        fields = lines[30].split()
        fields[0] = str(int(fields[0]) + 40)
        return lines[:30] + [" ".join(fields)] + lines[31:]

    rewrite_trace(copy_of_clean, move)
    with pytest.raises(ValueError, match="from its clk_word edge"):
        lane_loop.measure(lane_loop.read_run(copy_of_clean))


def test_a_bridge_delay_is_taken_up(tmp_path, clean):
    synthetic_run(tmp_path, prbs_step=50, bridge_ps=30)
    measured = lane_loop.measure(lane_loop.read_run(tmp_path))
    assert measured.bridge_delay == pytest.approx(30e-12, abs=1e-12)
    assert measured.figures == pytest.approx(clean[2].figures)


def test_a_truncated_raw_file_fails(copy_of_clean):
    path = copy_of_clean / "lane_loop.raw"
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(ValueError, match="truncated"):
        lane_loop.read_run(copy_of_clean)


def test_data_that_is_not_the_samples_fails(copy_of_clean):
    def flip(lines):
        fields = lines[40].split()
        fields[COLUMN["data"]] = str(int(fields[COLUMN["data"]]) ^ 4)
        return lines[:40] + [" ".join(fields)] + lines[41:]

    rewrite_trace(copy_of_clean, flip)
    with pytest.raises(ValueError, match="not the selection"):
        lane_loop.measure(lane_loop.read_run(copy_of_clean))


def test_a_ppm_of_the_wrong_sign_fails(copy_of_clean):
    path = copy_of_clean / "tx.json"
    record = json.loads(path.read_text())
    record["period"] = UI / (1 - 5000e-6)
    record["ppm"] = 5000
    path.write_text(json.dumps(record))
    case = json.loads((copy_of_clean / "case.json").read_text())
    case["ppm"] = 5000
    (copy_of_clean / "case.json").write_text(json.dumps(case))
    with pytest.raises(ValueError, match="faster positive"):
        lane_loop.read_run(copy_of_clean)


def test_command_line_fails_on_an_empty_folder(tmp_path, capsys):
    assert lane_loop.main(["figures", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


# MODEL TWIN

def test_register_writes_give_the_trims():
    settings = lane_loop.register_settings([[0x08, 60 | 61 << 8], [0x0B, 66 | 67 << 8], [0x00, 0b1000],
                                            [0x06, 30]])
    assert settings["trims"] == [60, 61, 64, 64, 64, 64, 66, 67]
    assert settings["quiet_words"] == 30
    with pytest.raises(ValueError, match="trim_override"):
        lane_loop.register_settings([[0x08, 60]])
    with pytest.raises(ValueError, match="override"):
        lane_loop.register_settings([[0x00, 0b1100]])
    with pytest.raises(ValueError, match="not writable"):
        lane_loop.register_settings([[0x00, 0b1000], [0x12, 1]])


def test_model_twin_on_the_same_case(clean):
    folder, expected, measured = clean
    run = lane_loop.read_run(folder)
    figures, rows = lane_loop.model_twin(run, measured)
    assert len(rows) == len(expected["rows"]) - measured.released - 1
    assert rows[0]["row"] == measured.released + 1
    assert abs(figures["model_time_residual_ui"]) < 1
    # ph0 rises at 2 ns + 1 UI here, and phase0_s puts it 40 ps after the ck0 source's mid-rise
    ph0 = (FIRST_SAMPLE + UI - (20e-12 / 0.6 / 2 + PHASE0)) % (2 * UI)
    assert figures["ph0_offset_ps"] == pytest.approx(ph0 * 1e12, abs=0.1)
    assert figures["model_first_good_word_ui"] is not None
    diff = lane_loop.agreement(measured.figures, figures)
    assert diff["integral_diff_ppm"] == pytest.approx(measured.figures["integral_ppm"] - figures["model_integral_ppm"])
    assert lane_loop.agreement({"first_good_word_ui": 40, "integral_ppm": 10.0},
                               {"model_first_good_word_ui": 24, "model_integral_ppm": 30.0}) == {
        "first_good_word_diff_ui": 16, "integral_diff_ppm": -20.0}


def test_model_twin_refuses_another_pattern(copy_of_clean, clean):
    path = copy_of_clean / "tx.json"
    record = json.loads(path.read_text())
    record["bits"][10] ^= 1
    path.write_text(json.dumps(record))
    run = lane_loop.read_run(copy_of_clean)
    with pytest.raises(ValueError, match="PRBS7"):
        lane_loop.model_twin(run, clean[2])


@pytest.mark.parametrize("ppm, short, long", [(-5000, 3, 0), (5000, 0, 3)])
def test_offset_words_of_seven_and_nine_bits_compare_clean(tmp_path, ppm, short, long):
    # a slower transmitter leaves the selector 7-bit words, a faster one 9-bit words
    expected = synthetic_run(tmp_path, ppm=ppm, words=90)
    counts = [row["count"] for row in expected["rows"]]
    assert (counts.count(7), counts.count(9)) == (short, long)
    figures = lane_loop.measure(lane_loop.read_run(tmp_path)).figures
    assert figures["bit_errors"] == 0
    assert figures["first_good_word_ui"] == 1
    assert figures["bits_checked"] == sum(counts)


def unknown_in_row(lines, number):
    fields = lines[number].split()
    fields[COLUMN["phase_acc"]] = "x"
    fields[COLUMN["samples"]] = "xxxxxxxx"
    fields[COLUMN["sel_wt0"]] = "z"
    return lines[:number] + [" ".join(fields)] + lines[number + 1:]


def test_unknown_values_are_read_in_reset_only(copy_of_clean, clean):
    rewrite_trace(copy_of_clean, lambda lines: unknown_in_row(lines, 1))
    measured = lane_loop.measure(lane_loop.read_run(copy_of_clean))
    assert measured.figures == pytest.approx(clean[2].figures)
    assert np.isnan(measured.words[0]["code0"])
    rewrite_trace(copy_of_clean, lambda lines: unknown_in_row(lines, 20))
    with pytest.raises(ValueError, match="unreadable"):
        lane_loop.read_run(copy_of_clean)


# A BENCH MADE BY THE MODEL

def model_made_run(folder, ppm, words=150, released=2, wake_word=10, offset=3e-9):
    """A run folder whose raw file, trace and samples come from the link model itself.

    Bench time is model time plus offset. Every phase rises where the model's samples of it are
    taken less the sampling delay, vin is the model's wave, and the trace holds the model's records.
    The model twin must then meet the same case word for word.
    """
    from model.link import Channel, Link
    from model.loop import Logic
    from model.params import load
    from model.sampler import from_params as samplers_from_params
    from model.sim import Lane, run as run_lanes
    from model.stimulus import Transmitter
    from model.trace import selected_bits

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = load(PARAMS)
    ui = params.ui
    slots = int(words * 8 * 1.01) + 16
    transmitter = Transmitter(ui=ui, slots=slots, start=(wake_word * 8 + 2.3) * ui, ppm=ppm, rj_ui=0.0, seed=7)
    samplers = samplers_from_params(params)
    link = Link(params, transmitter, samplers=samplers,
                channel=Channel(params, samplers, reference=transmitter.start), trims=[64] * 8)
    wake = np.zeros(words, dtype=bool)
    wake[wake_word:] = True
    lane = Lane(link, wake, logic=Logic())
    trace = run_lanes([lane])[0]

    # PHASE EDGES AND VIN IN BENCH TIME
    history = np.array(lane.history, dtype=np.int64)
    word = np.repeat(np.arange(words), 32)
    position = np.tile(np.arange(32), words)
    instants = link.sample_times(word, position, history, history[1:]) - samplers.sampling_delay + offset
    sample_zero = instants[position == 0] + samplers.sampling_delay
    clock = sample_zero + 8 * ui + LATENCY
    clock = np.concatenate((clock[0] - 8 * ui * np.arange(released, 0, -1), clock))
    tstop = clock[-1] + 4 * ui
    t = np.arange(0.0, tstop, STEP)
    phases = {}
    for j in range(8):
        rises = np.sort(instants[(position + 4) % 8 == j])
        phases[f"ph{j}"] = square(t, rises, ui)
    grid = np.arange(link.origin, link.origin + int((tstop - offset) / link.dt) + 64)
    vin = np.interp(t - offset, (grid - link.origin) * link.dt, link.wave(grid[0], grid.size), left=0.0)
    clk_word = square(t, clock, 4 * ui)

    # TRACE: row r holds the samples of model word r - released and the record of word r - released - 1
    samples = [int(value) for value in trace.samples]
    rows = []
    for row in range(released + words):
        n = row - released
        record = n - 1
        if record >= 0:
            state, integral = int(trace.state[record]), int(trace.integral[record])
            code = int(trace.P[record - 1]) >> 8 if record else 0
            phase, count = int(trace.phase[record]), int(trace.count[record])
            chosen = selected_bits(trace.samples[record:record + 1], [phase], [count],
                                   previous=samples[record - 1] if record else 0)
            data = int(np.sum(chosen.bits.astype(np.int64) << np.arange(count)))
            P, done, preset = int(trace.P[record]), int(trace.done[record]), int(trace.preset[record])
        else:
            state = loop.RESET if row < released else loop.IDLE
            code = integral = phase = count = data = P = done = preset = 0
        fields = [loop.encode(value) for value in loop.pi_codes(code)]
        rows.append({"time_ps": int(round(clock[row] * 1e12)), "word": row, "rst_n": int(row >= released),
                     "wake": int(row >= wake_word + 1 + released), "state": state,
                     **{f"sel_wt{k}": a << 6 | b << 5 | w for k, (a, b, w) in enumerate(fields)},
                     "phase_acc": P, "integral": integral, "preset": preset, "estimate_done": done,
                     "small_offset": 0, "k1": 0, "k2": 0, "centred": 0, "phase": phase, "count": count,
                     "data": data, "samples": samples[n] if n >= 0 else 0, "prbs_lock": 0, "prbs_errors": 0})

    # FILES
    lines = [" ".join(lane_loop.COLUMNS)]
    lines += [" ".join(f"{row[name]:08x}" if name == "samples" else str(row[name]) for name in lane_loop.COLUMNS)
              for row in rows]
    (folder / "loop_trace.txt").write_text("\n".join(lines) + "\n")
    write_raw(folder / "lane_loop.raw", {"time": t, "vin": vin, "clk_word": clk_word, **phases,
                                         **{name: np.full(t.size, value) for name, value in CURRENTS.items()}})
    (folder / "tx.json").write_text(json.dumps({"ui": ui, "period": transmitter.period,
                                                "t0": transmitter.start + offset, "ppm": ppm,
                                                "bits": [int(bit) for bit in transmitter.sent]}))
    ph0 = (ui + offset) % (2 * UI)
    phase0 = (ph0 - 20e-12 / 0.6 / 2) % (2 * UI)
    wake_row = wake_word + 1 + released
    (folder / "case.json").write_text(json.dumps({
        "corner": "tt_0v70_25c", "vdd": VDD, "ppm": ppm, "seed": 7, "tstop_s": float(t[-1]),
        "reset_release_s": clock[released] - 0.5e-9, "wake_s": clock[wake_row] - 0.3e-9,
        "tx_start_s": transmitter.start + offset, "launch_delay_s": 200e-12, "phase0_s": phase0,
        "register_writes": [[0x00, 0b1000]]}))
    (folder / "params.json").write_text(PARAMS.read_text())
    (folder / "pi.json").write_text(json.dumps({"phase0_s": phase0}))
    return trace


@pytest.mark.parametrize("ppm", [-5000, 5000])
def test_model_twin_meets_a_bench_made_by_the_model(tmp_path, ppm):
    model_made_run(tmp_path, ppm)
    run = lane_loop.read_run(tmp_path)
    measured = lane_loop.measure(run)
    figures, rows = lane_loop.model_twin(run, measured)
    assert lane_loop.agreement(measured.figures, figures) == {"first_good_word_diff_ui": 0, "integral_diff_ppm": 0}
    assert abs(figures["model_time_residual_ui"]) < 0.05
    assert figures["ph0_offset_ps"] == pytest.approx(0, abs=0.5)
    assert measured.figures["channel_delay_ui"] == pytest.approx(0.77, abs=0.05)

    # the loop settles on the offset with the model bench's sign: a slower transmitter is negative
    assert measured.figures["integral_ppm"] == pytest.approx(ppm, abs=50)
    assert measured.figures["bit_errors"] > 0 and measured.figures["errors_after_first_good"] == 0
    assert measured.figures["crossings_min"] >= 8

    # word for word the same, and the selected sample read at its phase edge, the sampler's delay early
    bench = {word["row"]: word for word in measured.words}
    names = ("state", "code0", "code1", "code2", "code3", "integral", "phase")
    assert all(bench[row["row"]][name] == row[name] for row in rows for name in names)
    assert all(abs(bench[row["row"]]["ui_after_wake"] - row["ui_after_wake"]) < 0.15 for row in rows)
    early = [bench[row["row"]]["placement_ui"] - row["placement_ui"] for row in rows
             if np.isfinite(row["placement_ui"])]
    assert np.mean(early) == pytest.approx(-0.092, abs=0.015)


def test_command_line_prints_every_figure_and_writes_both_word_files(copy_of_clean, capsys):
    assert lane_loop.main(["figures", str(copy_of_clean), "--json", str(copy_of_clean / "figures.json")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    record = json.loads((copy_of_clean / "figures.json").read_text())
    for name in ("first_good_word_ui", "bits_after_first_good", "errors_after_first_good", "prbs_errors_after_lock",
                 "prbs_locked_words", "crossings_min", "integral_ppm", "integral_error_ppm",
                 "selected_phase_mean_ui", "selected_phase_worst_ui", "energy_pj_per_bit"):
        assert float(printed[name]) == pytest.approx(record[name], rel=1e-5)
    assert lane_loop.main(["model", str(copy_of_clean)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) >= {"model_first_good_word_ui", "model_integral_ppm", "first_good_word_diff_ui",
                            "integral_diff_ppm"}
    bench = lane_loop.read_words(copy_of_clean / "loop_words.csv")
    model = lane_loop.read_words(copy_of_clean / "model_words.csv")
    assert model["row"][-1] == bench["row"][-1]
    assert plots_main(["lane-loop-training", str(copy_of_clean), "--out", str(copy_of_clean / "training.png")]) == 0
    assert (copy_of_clean / "training.png").stat().st_size > 1000


def test_a_trace_with_commas_reads_the_same(copy_of_clean, clean):
    rewrite_trace(copy_of_clean, lambda lines: [",".join(line.split()) for line in lines])
    assert lane_loop.measure(lane_loop.read_run(copy_of_clean)).figures == pytest.approx(clean[2].figures)
