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
