import matplotlib
import numpy as np
from scipy.stats import norm

from model.figures import bit_truth, selection
from model.loop import ppm_of
from model.pda import per_ui

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


WINDOW_UI = (-16, 400)


def draw_training(case, centre, path):
    """PI code, estimate, selected sample and its errors against UI after wake, for one lock run."""
    trace = case.trace
    start = case.transmitter.start
    ui = case.transmitter.ui
    word_ui = (np.arange(trace.words) * 8 * ui - start) / ui
    shown = word_ui <= WINDOW_UI[1]

    selected = selection(case)
    times, slot, distance, sent_index = bit_truth(case, selected, centre)
    sent = case.transmitter.sent
    valid = sent_index >= 0
    wrong = valid & (selected.bits != sent[np.clip(sent_index, 0, None)])

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].step(word_ui[shown], (trace.late_units - trace.late_units[0])[shown], where="post")
    axes[0].set_ylabel("PI 0 code, unwrapped")
    estimate = np.where(trace.done == 1, [ppm_of(value) for value in trace.preset], np.nan)
    twin = axes[0].twinx()
    twin.step(word_ui[shown], estimate[shown], where="post", color="tab:orange")
    twin.set_ylabel("estimate (ppm)", color="tab:orange")
    axes[0].set_title(f"{case.label}, first wake after reset")

    axes[1].step(word_ui, trace.phase, where="post")
    axes[1].set_ylabel("selected phase")
    axes[1].set_yticks(range(4))

    bit_ui = (times - start) / ui
    axes[2].plot(bit_ui[valid], distance[valid], ".", markersize=2, label="selected sample")
    axes[2].plot(bit_ui[wrong], distance[wrong], "rx", label="bit error")
    axes[2].set_ylabel("from eye centre (UI)")
    axes[2].set_xlabel("UI after wake")
    axes[2].set_xlim(*WINDOW_UI)
    axes[2].legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def draw_margin(distortion, params, rj_ui, path):
    """Worst-case opening over phase from the pulses, and the bathtub it gives with Gaussian random jitter."""
    pulse = params.pulse
    padded, rows, step = per_ui(pulse.victim, pulse.dt, params.ui)
    isi = np.tile(np.abs(rows).sum(axis=0), rows.shape[0]) - np.abs(padded)
    opening = padded - isi - distortion.crosstalk
    phase = (np.arange(padded.size) * step - distortion.centre) / params.ui
    keep = np.abs(phase) <= 0.75

    left = -distortion.width_ui / 2
    right = distortion.width_ui / 2
    offsets = np.linspace(-0.6, 0.6, 481)
    ber = norm.sf((offsets - left) / rj_ui) + norm.sf((right - offsets) / rj_ui)

    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    axes[0].plot(phase[keep], opening[keep] * 1e3)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("worst half-eye (mV)")
    axes[0].set_title(f"peak distortion at {params.corner}")
    axes[1].semilogy(offsets, np.clip(ber, 1e-18, 1))
    axes[1].axhline(1e-12, color="grey", linewidth=0.5)
    axes[1].set_ylim(1e-18, 1)
    axes[1].set_ylabel(f"error rate, {rj_ui} UI rms")
    axes[1].set_xlabel("sampling phase from eye centre (UI)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
