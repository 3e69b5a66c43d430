import argparse
import json
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["reset_sync", "deser_1to2", "ospd", "bbpd", "bit_selector", "prbs_checker", "freq_estimator",
           "loop_filter", "pi_encoder", "offset_cal", "wake_seq", "regs", "rx_logic"]


def say(text):
    print(text, file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb bench of rx_logic in Icarus, closed around the link model")
    parser.add_argument("--out", required=True, help="folder for the build, results.xml and cases.jsonl")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_tt_params.json"))
    parser.add_argument("--filter", default=None, help="only the tests whose names match this regular expression")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cases = out / "cases.jsonl"
    results = out / "results.xml"
    traces = out / "traces"
    for stale in (cases, results, *traces.glob("*.npz")):
        stale.unlink(missing_ok=True)
    traces.mkdir(exist_ok=True)
    started = time.time()

    # The simulator's Python takes its path from this process.
    for folder in (ROOT / "tb", ROOT):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in SOURCES], hdl_toplevel="rx_logic",
                 build_dir=out / "build", build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                 log_file=out / "build.log")
    runner.test(test_module="test_rx_logic", hdl_toplevel="rx_logic", build_dir=out / "build", test_dir=out,
                results_xml=str(results), timescale=("1ps", "1ps"), log_file=out / "sim.log",
                test_filter=arguments.filter,
                extra_env={"LOGIC_BENCH_CASES": str(cases), "LOGIC_BENCH_PARAMS": arguments.params,
                           "LOGIC_BENCH_TRACES": str(traces)})

    # RESULTS
    if not results.is_file():
        say(f"logic bench: no {results}")
        return 1
    tests = ElementTree.parse(results).getroot().iter("testcase")
    total, failed = 0, 0
    for test in tests:
        total += 1
        if test.find("failure") is not None or test.find("error") is not None:
            failed += 1
            say(f"failed: {test.get('name')}")
    lines = [json.loads(line) for line in cases.read_text().splitlines()] if cases.is_file() else []
    for line in lines:
        say(f"case {line['case']}: {'pass' if line['passed'] else 'FAIL'} "
            + json.dumps({key: item for key, item in line.items() if key not in ('case', 'passed')}))
    summary = {"cases": total, "failures": failed, "reported": len(lines),
               "twin_words": sum(line.get("twin_words", 0) for line in lines),
               "twin_mismatches": sum(line.get("twin_mismatches", 0) for line in lines),
               "wall_s": round(time.time() - started, 1)}
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"cocotb_cases = {total}")
    print(f"cocotb_failures = {failed}")
    print(f"twin_words = {summary['twin_words']}")
    print(f"twin_mismatches = {summary['twin_mismatches']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
