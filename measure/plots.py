import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def draw_eye(eye, path, title="Eye at the sampler inputs"):
    """Every trace of the window folded on the eye centre, with the opening marked."""
    phase = eye.offsets / eye.ui
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.plot(phase, eye.traces.T * 1e3, color="tab:blue", linewidth=0.5, alpha=0.25)
    axes.plot(phase, eye.lowest_one * 1e3, color="tab:red", linewidth=1.0)
    axes.plot(phase, eye.highest_zero * 1e3, color="tab:red", linewidth=1.0)

    # OPENING
    best = eye.best_offset / eye.ui
    index = int(np.argmin(np.abs(eye.offsets - eye.best_offset)))
    axes.annotate("", xy=(best, eye.lowest_one[index] * 1e3), xytext=(best, eye.highest_zero[index] * 1e3),
                  arrowprops={"arrowstyle": "<->", "color": "black"})
    if eye.width_ui > 0:
        axes.annotate("", xy=(eye.left / eye.ui, 0), xytext=(eye.right / eye.ui, 0),
                      arrowprops={"arrowstyle": "<->", "color": "black"})

    axes.set_xlim(phase[0], phase[-1])
    axes.set_xlabel("phase from eye centre (UI)")
    axes.set_ylabel("differential input (mV)")
    axes.set_title(f"{title}\nwidth {eye.width_ui:.3f} UI, height {eye.height * 1e3:.1f} mV, "
                   f"{eye.centres.size} bits", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def lane_eye(path, raw_path, bits_path, transmitted_path, samples_path, vdd, skip_words):
    from measure.lane_post import lane_figures

    figures = lane_figures(raw_path, bits_path, transmitted_path, samples_path, vdd, skip_words)
    draw_eye(figures.eye, path)
    return figures


def unwrapped_codes(codes):
    """PI codes 0..127 as one continuous count, a step being the shorter way round."""
    codes = np.asarray(codes, dtype=float)
    steps = (np.diff(codes) + 64) % 128 - 64
    return codes[0] + np.concatenate(([0.0], np.cumsum(steps)))


def draw_lane_loop_training(transistor, model, path, title="lane_loop, first wake after reset"):
    """PI 0's code, the selected phase and the state against UI after wake, transistor lane over the model.

    Both take the columns of loop_words.csv.
    """
    from model.loop import STATE_NAMES

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    for words, label, style in ((transistor, "transistors", {"color": "tab:blue"}),
                                (model, "model", {"color": "tab:orange", "linestyle": "--"})):
        after = (words["ui_after_wake"] >= -16) & np.isfinite(words["code0"]) & np.isfinite(words["state"])
        if not np.any(after):
            raise ValueError(f"the {label} words end before wake")
        x = words["ui_after_wake"][after]
        code = unwrapped_codes(words["code0"][after])
        axes[0].step(x, code - code[0], where="post", label=label, **style)
        axes[1].step(x, words["phase"][after], where="post", **style)
        axes[2].step(x, words["state"][after], where="post", **style)
    axes[0].set_ylabel("PI 0 code, unwrapped")
    axes[0].legend(loc="best", fontsize=8)
    axes[0].set_title(title)
    axes[1].set_ylabel("selected phase")
    axes[1].set_yticks(range(4))
    axes[2].set_ylabel("state")
    axes[2].set_yticks(range(len(STATE_NAMES)))
    axes[2].set_yticklabels(STATE_NAMES, fontsize=7)
    axes[2].set_xlabel("UI after wake")
    axes[2].set_xlim(left=-16)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def lane_loop_training(run, path):
    from measure.lane_loop import CASE_KEYS, read_json, read_words

    run = Path(run)
    case = read_json(run / "case.json", CASE_KEYS)
    title = f"lane_loop {case['corner']}, {float(case['ppm']):+g} ppm, first wake after reset"
    draw_lane_loop_training(read_words(run / "loop_words.csv"), read_words(run / "model_words.csv"), path, title)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    training = commands.add_parser("lane-loop-training",
                                   help="PI code, phase and state of a lane_loop run over its model twin")
    training.add_argument("run", help="run folder with loop_words.csv and model_words.csv")
    training.add_argument("--out", required=True, help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        lane_loop_training(arguments.run, arguments.out)
    except (ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
