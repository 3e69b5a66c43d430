import argparse
import sys
import tomllib
from pathlib import Path

from measure.rows import bench_log, load_rows, read_figures, read_pending

SOURCES = {"lane": "lane, transistors", "pi": "pi, transistors", "pi_latch": "pi_latch, transistors",
           "sampler": "sampler, transistors", "model": "model", "logic": "logic, RTL in Icarus",
           "flow": "flow"}


def corners_of(root="."):
    """Corner names of the locked limits, in their order."""
    data = tomllib.loads((Path(root) / "signoff" / "rx.limits.toml").read_text())
    names = [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise ValueError("the limits name no corner")
    return names


def folder_name(corner, at):
    return corner + "".join(f"_{key}_{value}" for key, value in sorted(at.items()))


def number(value):
    return f"{value:.4g}"


# TABLE
# A row's figure is shown at every corner that its bench ran at, and judged only at the corners that
# the row names. A row with no figure anywhere shows the pending reason's key or 'not run'.

def table(spec_folder, rows, corners, pending):
    spec_folder = Path(spec_folder)
    figures = {}
    lines = ["| Row | Source | " + " | ".join(corners) + " | Limit | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        cells = []
        verdicts = []
        for corner in corners:
            key = (row.bench, folder_name(corner, row.at))
            if key not in figures:
                log = bench_log(spec_folder / row.bench / key[1])
                figures[key] = read_figures(log) if log else None
            printed = figures[key]
            judged = row.corners is None or corner in row.corners
            if printed is None or row.figure not in printed:
                cells.append("")
                if judged and printed is not None:
                    verdicts.append("not printed")
                continue
            value = printed[row.figure]
            cells.append(number(value) if judged else f"({number(value)})")
            if judged:
                verdicts.append(row.judge(value))
        if f"rx:spec:{row.name}" in pending:
            status = "pending"
        elif not verdicts:
            status = "not run"
        elif "missed" in verdicts or "not printed" in verdicts:
            status = "missed"
        else:
            status = "met"
        if row.stretch:
            status += " (stretch)"
        where = f" at {', '.join(f'{key} = {value}' for key, value in row.at.items())}" if row.at else ""
        source = SOURCES.get(row.bench, row.bench)
        lines.append(f"| {row.name}{where} | {source} | " + " | ".join(cells) +
                     f" | {row.limit()} {row.unit} | {status} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of a sign-off run, every row at every corner")
    parser.add_argument("spec_folder", help="build/signoff/rx/spec of the run")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    if not Path(args.spec_folder).is_dir():
        raise FileNotFoundError(f"no run folder {args.spec_folder}")
    rows = load_rows(args.root)
    pending = read_pending(Path(args.root) / "signoff" / "pending")
    sys.stdout.write("\n".join(table(args.spec_folder, rows, corners_of(args.root), pending)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
