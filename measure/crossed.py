import argparse
import sys
from pathlib import Path

from measure import rows
from measure.rows import read_figures

# ROWS
# Every row, whatever corners it names, so that a crossed corner is held to the same figures. Rows taken
# at another wire load (`at`) are left out, because the crossed corners keep the estimated wire load.

def load_rows(root="."):
    return [row for row in rows.load_rows(root) if not row.at]


def bench_log(root, corner, bench):
    return rows.bench_log(Path(root) / "build" / "signoff" / f"{corner}.sim.{bench}" / "spec" / bench / corner)


def read_status(path):
    """Exit status of each run, from lines 'corner bench status'."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no run status: {path}")
    status = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not fields[2].isdigit():
            raise ValueError(f"{path}:{number}: not 'corner bench status': {line!r}")
        status[(fields[0], fields[1])] = int(fields[2])
    return status


# SUMMARY

def summarise(root, out, corners, benches, table):
    status = read_status(Path(out) / "status.txt")
    lines = []
    failures = 0
    for corner in corners:
        for bench in benches:
            if (corner, bench) not in status:
                raise ValueError(f"{bench} at {corner} has no exit status")
            code = status[(corner, bench)]
            log = bench_log(root, corner, bench)
            figures = read_figures(log) if log else {}
            # signoff sim exits 1 when a row misses, so a run counts as failed only when its bench printed
            # no figure; the rows below judge the rest.
            if not figures:
                failures += 1
                lines.append(f"{corner} {bench} run failed (exit {code})")
            for row in (row for row in table if row.bench == bench):
                if row.figure not in figures:
                    failures += 0 if row.stretch else 1
                    lines.append(f"{corner} {row.name} {row.figure} not printed")
                    continue
                verdict = row.judge(figures[row.figure])
                if verdict == "missed" and not row.stretch:
                    failures += 1
                kind = " (stretch)" if row.stretch else ""
                lines.append(f"{corner} {row.name} {figures[row.figure]:g} {row.limit()} {verdict}{kind}")
    lines.append(f"crossed_failures = {failures}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rows of the crossed-corner runs")
    parser.add_argument("out")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    table = load_rows(args.root)
    lines, failures = summarise(args.root, args.out, args.corners.split(","), args.benches.split(","), table)
    text = "\n".join(lines) + "\n"
    (Path(args.out) / "summary.txt").write_text(text)
    sys.stdout.write(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
