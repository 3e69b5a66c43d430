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
SOURCES = ("pwl", "behavioural")


def parse_run(text):
    """'klu:3' to ('klu', 3.0, 'pwl'), 'klu:3:behavioural' to ('klu', 3.0, 'behavioural')."""
    fields = text.split(":")
    try:
        step = float(fields[1])
    except (IndexError, ValueError):
        step = 0.0
    sources = fields[2] if len(fields) == 3 else "pwl"
    if len(fields) not in (2, 3) or fields[0] not in ("klu", "sparse") or not step > 0 or sources not in SOURCES:
        raise argparse.ArgumentTypeError("expected SOLVER:STEP_PS[:SOURCES] with solver klu or sparse and sources "
                                         f"pwl (the default) or behavioural, got {text!r}")
    return fields[0], step, sources


def run_name(solver, step, sources="pwl"):
    return f"{solver}_{step:g}ps" + ("" if sources == "pwl" else f"_{sources}")


def folder_names(runs, copies):
    """Folder name and run of every copy, copies of one run numbered from 1."""
    if copies == 1:
        return [(run_name(*run), run) for run in runs]
    return [(f"{run_name(*run)}_{copy}", run) for run in runs for copy in range(1, copies + 1)]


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


def check_reused_inputs(source, spiceinit, folder):
    """The inputs a reused reference was run with must be those of the new runs."""
    pairs = [(Path(source) / "header.spice", folder / "header.spice"),
             (Path(source) / "cells.spice", folder / "cells.spice"),
             (Path(spiceinit) / ".spiceinit", folder / ".spiceinit")]
    for new, old in pairs:
        if not old.is_file() or not new.is_file() or old.read_bytes() != new.read_bytes():
            raise ValueError(f"{old} is missing or differs from {new}, so the reference cannot be reused")


def normalised_deck(folder):
    """lane.sp with its folder, solver and step taken out."""
    lines = []
    for line in (folder / "lane.sp").read_text().replace(str(folder), "RUN").splitlines():
        if line.strip() == ".options klu":
            continue
        lines.append("tran" if line.startswith("tran ") else line)
    return lines


def check_reused_deck(reference, runs):
    """A reused reference must hold the deck and sources that the bench now writes for its sources."""
    for folder in runs:
        if (folder / "sources.sp").read_bytes() != (reference / "sources.sp").read_bytes():
            continue
        if normalised_deck(folder) != normalised_deck(reference):
            raise ValueError(f"{reference / 'lane.sp'} differs from {folder / 'lane.sp'} beyond solver and step")
        return folder
    raise ValueError(f"no run has the sources of {reference}, so its deck cannot be checked for reuse")


def provenance():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise RuntimeError("git cannot name the commit of the runs")
    commit = head.stdout.strip()
    return f"working tree based on commit {commit}" if status.stdout.strip() else f"commit {commit}"


def launch(inputs, folder, solver, step, sources, vdd):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(inputs / "header.spice"),
                       SIGNOFF_NETLIST=str(inputs / "cells.spice"),
                       SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=f"{vdd:g}",
                       SPICE_USERINIT_DIR=str(inputs))
    command = ["tclsh", "benches/lane.tcl", "-step", f"{step:g}", "-solver", solver, "-sources", sources]
    with open(folder / "lane.out", "w") as out, open(folder / "lane.err", "w") as err:
        return subprocess.Popen(command, cwd=ROOT, env=environment, stdout=out, stderr=err)


def run_all(inputs, out, runs, vdd, jobs):
    """Every (folder name, run) in its own folder, at most jobs at a time; any failed run stops the comparison."""
    waiting = list(runs)
    active = {}
    failed = []
    while waiting or active:
        while waiting and len(active) < jobs:
            name, (solver, step, sources) = waiting.pop(0)
            folder = out / name
            active[folder] = launch(inputs, folder, solver, step, sources, vdd)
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


def load_average():
    return ", ".join(f"{value:.2f}" for value in os.getloadavg())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.lane_step",
                                     description="Lane deck at several steps, solvers and sources against a "
                                                 "reference run")
    parser.add_argument("--source", required=True, help="signoff run folder of the lane at one corner")
    parser.add_argument("--spiceinit", required=True, help="folder holding signoff's .spiceinit")
    parser.add_argument("--out", required=True)
    parser.add_argument("--reference", type=parse_run, default=("sparse", 1.0, "pwl"))
    parser.add_argument("--runs", type=parse_run, nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--copies", type=int, default=1, help="runs of each setting, all compared with the "
                                                              "first copy of the reference")
    parser.add_argument("--reuse-reference", action="store_true",
                        help="keep the reference run in --out if its inputs, deck and sources are those of the "
                             "new runs; the RTL and the figures code are not checked")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out).resolve()
    inputs = out / "inputs"
    copies = max(1, arguments.copies)
    runs = [arguments.reference] + [run for run in arguments.runs if run != arguments.reference]
    names = folder_names(runs, copies)
    reference = out / names[0][0]
    if arguments.reuse_reference:
        names = names[1:]
    try:
        if arguments.reuse_reference:
            check_reused_inputs(arguments.source, arguments.spiceinit, inputs)
        copy_inputs(arguments.source, arguments.spiceinit, inputs)
        corner, vdd = header_facts(inputs / "header.spice")
        source = provenance()
        started = datetime.datetime.now(datetime.timezone.utc)
        load_before = load_average()
        run_all(inputs, out, names, vdd, max(1, arguments.jobs))
        load_after = load_average()
        if arguments.reuse_reference:
            check_reused_deck(reference, [out / name for name, _ in names])
        compared = [reference] + [out / name for name, _ in names if out / name != reference]
        rows = [table_rows(folder.name, compare(reference, folder, vdd)) for folder in compared]
    except (ValueError, OSError, RuntimeError) as error:
        print(f"lane_step: {error}", file=sys.stderr)
        return 1

    reused = " (kept from an earlier run)" if arguments.reuse_reference else ""
    note = (f"Runs of {started:%Y-%m-%d} at {corner}, {source}, {arguments.jobs} at a time, "
            f"each against {reference.name}{reused}, load average {load_before} before and {load_after} after: "
            f"python3 -m measure.lane_step {' '.join(argv if argv is not None else sys.argv[1:])}\n\n")
    table = rst_table(rows)
    (out / "comparison.rst").write_text(note + table)
    (out / "comparison.json").write_text(json.dumps({"corner": corner, "source": source,
                                                     "date": f"{started:%Y-%m-%d}",
                                                     "reference": reference.name,
                                                     "reference_reused": arguments.reuse_reference,
                                                     "load_average": [load_before, load_after],
                                                     "rows": rows}, indent=1) + "\n")
    print(note + table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
