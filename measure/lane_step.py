import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from measure.compare_runs import compare, rst_table, table_rows

ROOT = Path(__file__).resolve().parent.parent


def parse_run(text):
    """'klu:3' to ('klu', 3.0)."""
    solver, colon, step = text.partition(":")
    try:
        value = float(step)
    except ValueError:
        value = 0.0
    if not colon or solver not in ("klu", "sparse") or not value > 0:
        raise argparse.ArgumentTypeError(f"expected SOLVER:STEP_PS with solver klu or sparse, got {text!r}")
    return solver, value


def run_name(solver, step):
    return f"{solver}_{step:g}ps"


def header_facts(path):
    """Corner name and vdd of a signoff header."""
    text = Path(path).read_text()
    vdd = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    corner = re.findall(r"^\*\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(vdd) != 1 or not corner:
        raise ValueError(f"{path}: expected one '.param vdd=' line and the corner on the first comment")
    return corner[0], float(vdd[0])


def copy_inputs(source, spiceinit, folder):
    """Header, cell netlists and .spiceinit of a signoff lane run, kept apart from later signoff runs."""
    source, spiceinit = Path(source), Path(spiceinit)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            raise FileNotFoundError(f"{source / name} is missing; run `make lane` first")
        shutil.copy(source / name, folder / name)
    init = spiceinit / ".spiceinit"
    if not init.is_file():
        raise FileNotFoundError(f"{init} is missing; run `make lane` first")
    text = init.read_text()
    if not re.search(r"^set\s+num_threads\s*=\s*1\s*$", text, flags=re.MULTILINE):
        raise ValueError(f"{init} does not set num_threads=1")
    (folder / ".spiceinit").write_text(text)


def provenance():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise RuntimeError("git cannot name the commit of the runs")
    commit = head.stdout.strip()
    return f"working tree based on commit {commit}" if status.stdout.strip() else f"commit {commit}"


def launch(inputs, folder, solver, step, vdd):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(inputs / "header.spice"),
                       SIGNOFF_NETLIST=str(inputs / "cells.spice"),
                       SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=f"{vdd:g}",
                       SPICE_USERINIT_DIR=str(inputs))
    command = ["tclsh", "benches/lane.tcl", "-step", f"{step:g}", "-solver", solver]
    with open(folder / "lane.out", "w") as out, open(folder / "lane.err", "w") as err:
        return subprocess.Popen(command, cwd=ROOT, env=environment, stdout=out, stderr=err)


def run_all(inputs, out, runs, vdd, jobs):
    """Every run in its own folder, at most jobs at a time; any failed run stops the comparison."""
    waiting = list(runs)
    active = {}
    failed = []
    while waiting or active:
        while waiting and len(active) < jobs:
            solver, step = waiting.pop(0)
            folder = out / run_name(solver, step)
            active[folder] = launch(inputs, folder, solver, step, vdd)
            print(f"lane_step: started {folder.name}", file=sys.stderr)
        time.sleep(5)
        for folder, process in list(active.items()):
            if process.poll() is None:
                continue
            del active[folder]
            if process.returncode:
                failed.append(folder)
            print(f"lane_step: {folder.name} ended with exit code {process.returncode}", file=sys.stderr)
    if failed:
        raise RuntimeError("failed runs: " + ", ".join(str(folder / "lane.err") for folder in failed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.lane_step",
                                     description="Lane deck at several steps and solvers against a reference run")
    parser.add_argument("--source", required=True, help="signoff run folder of the lane at one corner")
    parser.add_argument("--spiceinit", required=True, help="folder holding signoff's .spiceinit")
    parser.add_argument("--out", required=True)
    parser.add_argument("--reference", type=parse_run, default=("sparse", 1.0))
    parser.add_argument("--runs", type=parse_run, nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)

    out = Path(arguments.out).resolve()
    inputs = out / "inputs"
    try:
        copy_inputs(arguments.source, arguments.spiceinit, inputs)
        corner, vdd = header_facts(inputs / "header.spice")
        source = provenance()
        started = datetime.datetime.now(datetime.timezone.utc)
        runs = [arguments.reference] + [run for run in arguments.runs if run != arguments.reference]
        run_all(inputs, out, runs, vdd, max(1, arguments.jobs))

        reference = out / run_name(*arguments.reference)
        rows = [table_rows(run_name(*run), compare(reference, out / run_name(*run), vdd)) for run in runs]
    except (ValueError, OSError, RuntimeError) as error:
        print(f"lane_step: {error}", file=sys.stderr)
        return 1

    note = (f"Runs of {started:%Y-%m-%d} at {corner}, {source}, {arguments.jobs} at a time, "
            f"each against {run_name(*arguments.reference)}: "
            f"python3 -m measure.lane_step {' '.join(argv if argv is not None else sys.argv[1:])}\n\n")
    table = rst_table(rows)
    (out / "comparison.rst").write_text(note + table)
    (out / "comparison.json").write_text(json.dumps({"corner": corner, "source": source,
                                                     "date": f"{started:%Y-%m-%d}",
                                                     "reference": run_name(*arguments.reference),
                                                     "rows": rows}, indent=1) + "\n")
    print(note + table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
