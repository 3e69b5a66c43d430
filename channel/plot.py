import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from channel import response

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the channel from ngspice runs")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "channel", help="ngspice run folder")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "channel.png")
    args = parser.parse_args(argv)

    # SIMULATION
    frequency, sweep = response.sweep(args.folder)
    time, transient, fft, _, _ = response.pulse(args.folder)

    # FREQUENCY
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    shown = (frequency > 0) & (frequency <= 20e9)
    gigahertz = frequency[shown] / 1e9
    for key, label in (("thru", "SDD21"), ("fext", "FEXT (pair a)"), ("next", "NEXT (pair b)")):
        level = response.decibels(sweep[key][shown])
        at_4g = response.decibels(response.at(frequency, sweep[key], 4e9))
        left.plot(gigahertz, level, label=f"{label}, {at_4g:.1f} dB at 4 GHz")
    left.axvline(4, color="grey", lw=0.8, ls=":")
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB, 100 ohm differential")
    left.set_xlim(0, 20)
    left.set_ylim(-60, 2)
    left.grid(alpha=0.3)
    left.legend(fontsize=7, loc="lower right")

    # PULSE
    window = time <= 1e-9
    right.plot(time[window] * 1e12, transient[window] * 1e3, label="ngspice transient")
    right.plot(time[window] * 1e12, fft[window] * 1e3, ls="--", label="FFT of swept SDD21")
    error = response.compare(time, transient, fft)
    right.set_title(f"one-UI pulse, RMS difference {error['rms_error'] * 100:.2f}% of peak", fontsize=8)
    right.set_xlabel("time (ps)")
    right.set_ylabel("far-end differential (mV)")
    right.grid(alpha=0.3)
    right.legend(fontsize=7)

    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
