import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "tb", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from measure.lane_sources import UI, model_start  # noqa: E402
from run_logic_bench import SOURCES  # noqa: E402

WORDS_AFTER_WAKE = 600
SETTLE_WORDS = 256
SPREAD_LIMIT = 8             # codes, 0.125 UI: the limit cycle and the PI table's INL fit well inside
SEED = 7


def say(text):
    print(text, file=sys.stderr, flush=True)


def read_phase0(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"PI table not found: {path}")
    record = json.loads(path.read_text())
    phase0 = record.get("phase0_s") if isinstance(record, dict) else None
    if isinstance(phase0, bool) or not isinstance(phase0, (int, float)) or not 0 <= phase0 < 2 * UI:
        raise ValueError(f"{path}: phase0_s must be a delay within one clock period, got {phase0!r}")
    return float(phase0)


def judge(record, settle_words, spread_limit):
    """Reasons why the codes at the end of the run cannot be taken for the lane."""
    problems = []
    if record["state"] != "TRACK":
        problems.append(f"the logic ends in {record['state']}, not TRACK")
    if record["cal_done"] != 1 or record["cal_fail"] != 0:
        problems.append(f"calibration done {record['cal_done']}, fail {record['cal_fail']}")
    if record["tracking_words"] != settle_words:
        problems.append(f"only {record['tracking_words']} of the last {settle_words} words in TRACK")
    if record["code_spread"] > spread_limit:
        problems.append(f"PI 0's code spread over {record['code_spread']} codes in the last {settle_words} words, "
                        f"more than {spread_limit}")
    code = record["pi_code"]
    if record["pi_codes"] != [(code + 16 * k) % 128 for k in range(4)]:
        problems.append(f"the PIs hold {record['pi_codes']}, not c + 16k")
    if len(record["trims"]) != 8 or not all(0 <= trim < 128 for trim in record["trims"]):
        problems.append(f"trims {record['trims']} are not eight codes 0..127")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_logic in Icarus on the link model, from wake to tracking, "
                                                 "for the lane's PI code and trims")
    parser.add_argument("--params", required=True, help="params.json of the corner's block runs")
    parser.add_argument("--pi", required=True, help="pi.json of the same PI run, for its delay at code 0")
    parser.add_argument("--out", required=True, help="folder for the build and codes.json")
    parser.add_argument("--words-after-wake", type=int, default=WORDS_AFTER_WAKE)
    parser.add_argument("--settle-words", type=int, default=SETTLE_WORDS)
    parser.add_argument("--spread-limit", type=int, default=SPREAD_LIMIT)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)
    if not 0 < arguments.settle_words < arguments.words_after_wake:
        say("lane codes: the settling window must lie inside the words after wake")
        return 1
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    params = Path(arguments.params).resolve()
    if not params.is_file():
        say(f"lane codes: no {params}")
        return 1
    try:
        phase0 = read_phase0(arguments.pi)
    except (OSError, ValueError) as error:
        say(f"lane codes: {error}")
        return 1

    # SETTINGS FOR THE TEST
    codes = out / "codes.json"
    results = out / "results.xml"
    for stale in (codes, results):
        stale.unlink(missing_ok=True)
    start_phase = model_start(phase0)
    chosen = {"start_phase_s": start_phase, "words_after_wake": arguments.words_after_wake,
              "settle_words": arguments.settle_words, "seed": arguments.seed, "out": str(codes)}
    (out / "settings.json").write_text(json.dumps(chosen, indent=1) + "\n")

    # ICARUS THROUGH COCOTB
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in SOURCES], hdl_toplevel="rx_logic",
                 build_dir=out / "build", build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                 log_file=out / "build.log")
    runner.test(test_module="test_lane_codes", hdl_toplevel="rx_logic", build_dir=out / "build", test_dir=out,
                results_xml=str(results), timescale=("1ps", "1ps"), log_file=out / "sim.log",
                extra_env={"LOGIC_BENCH_PARAMS": str(params), "LANE_CODES_SETTINGS": str(out / "settings.json")})

    # RESULT
    if not results.is_file() or not codes.is_file():
        say(f"lane codes: the test left no {results.name} or {codes.name}; see {out / 'sim.log'}")
        return 1
    failed = [test.get("name") for test in ElementTree.parse(results).getroot().iter("testcase")
              if test.find("failure") is not None or test.find("error") is not None]
    if failed:
        say(f"lane codes: {', '.join(failed)} failed; see {out / 'sim.log'}")
        return 1
    record = json.loads(codes.read_text())
    problems = judge(record, arguments.settle_words, arguments.spread_limit)
    if problems:
        say("lane codes: " + "; ".join(problems))
        return 1

    say(f"lane codes: transmitter from {record['transmitter_start_s'] * 1e9:.4f} ns in the model, "
        f"{start_phase * 1e12:.2f} ps into a clock period; PI 0 code {record['pi_code']} with a mean "
        f"{record['code_mean_from_final']:+.2f} codes from it over the last {arguments.settle_words} words, "
        f"trims {' '.join(str(trim) for trim in record['trims'])}; twin compared over {record['twin_words']} words")
    print(f"logic_words = {record['words']}")
    print(f"logic_wake_word = {record['wake_word']}")
    print(f"logic_settle_words = {arguments.settle_words}")
    print(f"pi_code_spread = {record['code_spread']}")
    print(f"logic_twin_mismatches = {record['twin_mismatches']}")
    print(f"model_tx_phase_ui = {start_phase / UI:.4f}")
    print(f"pi_code = {record['pi_code']}")
    for sampler, trim in enumerate(record["trims"]):
        print(f"trim_{sampler} = {trim}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
