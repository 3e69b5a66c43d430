import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset_cal in Icarus on the decisions of drawn samplers in ngspice")
    parser.add_argument("folder", nargs="?", help="group folder with draws.json; cal.json is written there")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--build", required=True, help="folder for the Icarus build, shared by the groups")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build).resolve()
    runner = get_runner("icarus")
    if not (build / "sim.vvp").is_file():
        runner.build(sources=[ROOT / "rtl" / "offset_cal.sv"], hdl_toplevel="offset_cal", build_dir=build,
                     build_args=["-g2012"], timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
    if arguments.folder is None:
        return 0
    if None in (arguments.header, arguments.netlist, arguments.vdd):
        parser.error("a calibration needs --header, --netlist and --vdd")
    folder = Path(arguments.folder).resolve()
    draws = [item["draw"] for item in json.loads((folder / "draws.json").read_text())["draws"]]
    if not 1 <= len(draws) <= 8:
        print(f"run_sampler_cal: {len(draws)} draws in a group, not 1 to 8", file=sys.stderr)
        return 1
    results = folder / "cal_results.xml"
    for stale in (results, folder / "cal.json"):
        stale.unlink(missing_ok=True)

    for path in (ROOT / "tb", ROOT):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    runner.test(test_module="test_sampler_cal", hdl_toplevel="offset_cal", hdl_toplevel_lang="verilog",
                build_dir=build, test_dir=folder,
                results_xml=str(results), timescale=("1ps", "1ps"), log_file=folder / "cal_sim.log",
                extra_env={"SAMPLER_CAL_FOLDER": str(folder), "SAMPLER_CAL_HEADER": str(Path(arguments.header).resolve()),
                           "SAMPLER_CAL_NETLIST": str(Path(arguments.netlist).resolve()),
                           "SAMPLER_CAL_VDD": repr(arguments.vdd), "SAMPLER_CAL_DRAWS": json.dumps(draws)})

    if not results.is_file() or not (folder / "cal.json").is_file():
        print(f"run_sampler_cal: the calibration left no results in {folder}", file=sys.stderr)
        return 1
    failed = [test.get("name") for test in ElementTree.parse(results).getroot().iter("testcase")
              if test.find("failure") is not None or test.find("error") is not None]
    if failed:
        print(f"run_sampler_cal: {', '.join(failed)} failed; see {folder / 'cal_sim.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
