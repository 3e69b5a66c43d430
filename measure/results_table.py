import argparse
import sys
import tomllib
from pathlib import Path

from measure.rows import bench_log, load_rows, read_figures, read_pending

SOURCES = {"lane": "lane, transistors", "pi": "pi, transistors", "pi_latch": "pi_latch, transistors",
           "sampler": "sampler, transistors", "model": "model", "logic": "logic, RTL in Icarus",
           "flow": "flow", "lane_loop": "lane_loop, transistors and RTL",
           "pi_mismatch": "pi_mismatch, transistors and model"}

# Figure that counts the bits behind a row's figure, printed by the same bench run. Rows of the pi, pi_latch,
# sampler and flow benches carry no data.
BITS = {("lane", None): "prbs_bits",
        ("lane_loop", None): "bits_after_first_good",
        ("model", "first_good_word_ui"): "first_good_word_bits",
        ("model", "jtol_100mhz_uipp"): "jtol_bits",
        ("model", "lock_dither_ui"): "lock_dither_bits",
        ("model", "estimate_error_pct"): "estimate_bits",
        ("model", "integral_error_ppm"): "estimate_bits",
        ("model", "first_good_word_uneven_ui"): "uneven_bits",
        ("model", "estimate_error_uneven_pct"): "uneven_bits",
        ("model", "burst_placement_margin_ui"): "burst_bits"}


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

def bits_name(row):
    return BITS.get((row.bench, None)) or BITS.get((row.bench, row.figure))


def table(spec_folder, rows, corners, pending, bits=False):
    spec_folder = Path(spec_folder)
    figures = {}
    lines = ["| Row | Source | " + " | ".join(corners) + " | Limit | Status |" + (" Bits |" if bits else ""),
             "|---|---|" + "---|" * len(corners) + "---|---|" + ("---|" if bits else "")]
    for row in rows:
        cells = []
        verdicts = []
        counts = []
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
            if bits and judged and bits_name(row):
                if bits_name(row) not in printed:
                    raise ValueError(f"the {row.bench} run at {key[1]} printed no {bits_name(row)}")
                counts.append(f"{printed[bits_name(row)]:.0f}")
            if judged:
                verdicts.append(row.judge(value))
        if f"rx:spec:{row.name}" in pending:
            status = "pending"
        elif verdicts and row.low is None and row.high is None:
            status = "measured"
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
        line = f"| {row.name}{where} | {source} | " + " | ".join(cells) + f" | {row.limit()} {row.unit} | {status} |"
        if bits:
            line += " " + (" / ".join(dict.fromkeys(counts)) if counts else "") + " |"
        lines.append(line)
    return lines


# ENERGY BY BLOCK
# Mean power of each supply of the slice in the lane run at every corner, and the routed logic's energy from the
# flow bench (typical only).

SUPPLIES = {"fe": "front end (vdd_fe)", "samp": "samplers (vdd_samp)", "pi": "interpolators (vdd_pi)",
            "clk": "clock receivers and phase buffers (vdd_clk)", "dig": "demultiplexer and divider (vdd_dig)"}
BIT_RATE_GBPS = 8.0


def energy_table(spec_folder, corners, logic_corner="tt_0v70_25c"):
    spec_folder = Path(spec_folder)
    printed = {}
    for corner in corners:
        log = bench_log(spec_folder / "lane" / corner)
        if log is None:
            raise FileNotFoundError(f"no lane run at {corner} in {spec_folder}")
        printed[corner] = read_figures(log)
    lines = ["| Block | " + " | ".join(f"{corner} (mW, pJ/bit)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for supply, label in SUPPLIES.items():
        cells = []
        for corner in corners:
            name = f"power_{supply}_mw"
            if name not in printed[corner]:
                raise ValueError(f"the lane run at {corner} printed no {name}")
            power = printed[corner][name]
            cells.append(f"{power:.3f}, {power / BIT_RATE_GBPS:.4f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    cells = []
    for corner in corners:
        if "energy_pj_per_bit" not in printed[corner]:
            raise ValueError(f"the lane run at {corner} printed no energy_pj_per_bit")
        energy = printed[corner]["energy_pj_per_bit"]
        cells.append(f"{energy * BIT_RATE_GBPS:.3f}, {energy:.4f}")
    lines.append("| slice on transistors | " + " | ".join(cells) + " |")
    flow_log = bench_log(spec_folder / "flow" / logic_corner)
    flow = read_figures(flow_log) if flow_log else {}
    if "logic_energy_pj_per_bit" in flow:
        energy = flow["logic_energy_pj_per_bit"]
        cells = [f"{energy * BIT_RATE_GBPS:.3f}, {energy:.4f}" if corner == logic_corner else "not run"
                 for corner in corners]
        lines.append("| routed logic (flow, power report) | " + " | ".join(cells) + " |")
    else:
        lines.append("| routed logic (flow, power report) | " + " | ".join("not run" for _ in corners) + " |")
    return lines


# RESTRUCTUREDTEXT
# The same table as a list-table, for the datasheet.

def as_rst(lines):
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    rows = [row for row in rows if not all(set(cell) <= {"-"} for cell in row)]
    if not rows:
        raise ValueError("no table to write")
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        for index, cell in enumerate(row):
            out.append(("   * - " if index == 0 else "     - ") + (cell if cell else " "))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of a sign-off run, every row at every corner")
    parser.add_argument("spec_folder", help="build/signoff/rx/spec of the run")
    parser.add_argument("--root", default=".")
    parser.add_argument("--bits", action="store_true", help="add the bits simulated behind each row")
    parser.add_argument("--energy", action="store_true", help="the energy by block in place of the rows")
    parser.add_argument("--rst", action="store_true", help="write a reStructuredText list-table")
    args = parser.parse_args(argv)
    if not Path(args.spec_folder).is_dir():
        raise FileNotFoundError(f"no run folder {args.spec_folder}")
    if args.energy:
        lines = energy_table(args.spec_folder, corners_of(args.root))
    else:
        rows = load_rows(args.root)
        pending = read_pending(Path(args.root) / "signoff" / "pending")
        lines = table(args.spec_folder, rows, corners_of(args.root), pending, args.bits)
    sys.stdout.write("\n".join(as_rst(lines) if args.rst else lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
