"""One table of the closed-loop lane runs of `make lane-loop`, each judged against the rows CI takes at tt."""

import argparse
import json
import sys
from pathlib import Path

from measure.rows import read_figures

# figure, limit, kind: the bars of the loop rows in signoff/rx.toml
BARS = (("first_good_word_ui", 64, "max"), ("prbs_errors_after_lock", 0, "max"),
        ("errors_after_first_good", 0, "max"), ("bits_after_first_good", 250, "min"), ("crossings_min", 1, "min"),
        ("d16_flipped_samples", 0, "max"))
SHOWN = ("first_good_word_ui", "model_first_good_word_ui", "bits_after_first_good", "errors_after_first_good",
         "prbs_errors_after_lock", "crossings_min", "integral_ppm", "model_integral_ppm", "selected_phase_mean_ui",
         "selected_phase_worst_ui", "energy_pj_per_bit", "d16_flipped_samples", "d16_worst_margin_mv", "cpu_seconds")


def misses(figures):
    """Bars that a run's figures miss, a missing figure being a miss."""
    found = []
    for name, limit, kind in BARS:
        value = figures.get(name)
        if value is None or (value > limit if kind == "max" else value < limit):
            found.append(name)
    return found


def runs_of(folders):
    runs = []
    for folder in folders:
        corners = sorted((Path(folder) / "spec" / "lane_loop").glob("*"))
        if not corners:
            runs.append((str(folder), None, None))
        for corner in corners:
            log = corner / "command.log"
            case = corner / "case.json"
            ppm = json.loads(case.read_text())["ppm"] if case.is_file() else None
            runs.append((corner.name, ppm, read_figures(log) if log.is_file() else None))
    return runs


def table(runs):
    lines = ["| Corner | ppm | " + " | ".join(SHOWN) + " | Misses |", "|---|---|" + "---|" * (len(SHOWN) + 1)]
    failed = 0
    for corner, ppm, figures in runs:
        if figures is None:
            failed += 1
            lines.append(f"| {corner} | {ppm} | " + " | ".join("" for _ in SHOWN) + " | no figures: the run failed |")
            continue
        missed = misses(figures)
        failed += bool(missed)
        cells = [f"{figures[name]:.4g}" if name in figures else "" for name in SHOWN]
        lines.append(f"| {corner} | {ppm:+.0f} | " + " | ".join(cells) + f" | {', '.join(missed) or 'none'} |")
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop_summary", description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff sim output folders of lane_loop")
    arguments = parser.parse_args(argv)
    text, failed = table(runs_of(arguments.folders))
    print(text)
    if failed:
        print(f"loop_summary: {failed} run(s) failed or missed a bar", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
