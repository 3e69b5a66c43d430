import subprocess
from pathlib import Path

import numpy as np

CHANNEL = Path(__file__).with_name("channel.sp")
PORTS = ("near_vp", "near_vn", "far_vp", "far_vn", "near_ap", "near_an", "far_ap", "far_an",
         "near_bp", "near_bn", "far_bp", "far_bn")
TERMINATION = 50.0

# SWEEP AND PULSE SETTINGS
STEP_FREQUENCY = 0.1e9          # sets a 10 ns FFT window
MAX_FREQUENCY = 150e9           # past the ladder cut-off, so nothing above it reaches the pulse
TIME_STEP = 1e-12
PULSE_STOP = 3e-9
PULSE_DELAY = 50e-12
UI = 125e-12
RAMP = 20e-12 / 0.6             # 20 ps 20-80% as a linear ramp
PULSE_AMPLITUDE = 0.2           # a side, so 0.4 V differential open circuit

# Drive, in each copy of the channel, the pair whose response to the victim's
# far end is wanted. Pair b is driven from its far end, where its transmitter sits.
SWEEP_COPIES = {"thru": "near_v", "fext": "near_a", "next": "far_b"}


def instance(name, drive, sources):
    """Channel instance with every port through 50 ohm. The drive is a port prefix such as near_v."""
    lines = []
    for port in PORTS:
        net = f"{name}_{port}"
        if port.startswith(drive):
            source = f"{name}_src_{port[-1]}"
            lines.append(f"R{net} {source} {net} {TERMINATION:g}")
            lines.append(sources(port[-1], f"V{name}_{port[-1]} {source} 0"))
        else:
            lines.append(f"R{net} {net} 0 {TERMINATION:g}")
    nets = " ".join(f"{name}_{port}" for port in PORTS)
    lines.append(f"X{name} {nets} 0 channel")
    return lines


def ac_source(side, head):
    return f"{head} dc 0 ac {1 if side == 'p' else -1}"


def pulse_source(side, head):
    sign = 1 if side == "p" else -1
    start = PULSE_DELAY
    points = [(0, 0), (start, 0), (start + RAMP, 1), (start + UI, 1), (start + UI + RAMP, 0)]
    pwl = " ".join(f"{t * 1e12:.4f}p {sign * PULSE_AMPLITUDE * level:g}" for t, level in points)
    return f"{head} dc 0 ac {sign} pwl({pwl})"


def sweep_points():
    return int(round(MAX_FREQUENCY / STEP_FREQUENCY)) + 1


def sweep_deck(channel, output):
    """Three copies of the channel, one for each driven pair, in one AC sweep."""
    lines = ["channel mixed-mode sweep", f".include {channel}"]
    for name, drive in SWEEP_COPIES.items():
        lines += instance(name, drive, ac_source)
    lines += [
        ".control",
        f"ac lin {sweep_points()} 0 {MAX_FREQUENCY:g}",
        "let sdd11 = v(thru_near_vp) - v(thru_near_vn) - 1",
    ]
    for name in SWEEP_COPIES:
        lines.append(f"let {name} = v({name}_far_vp) - v({name}_far_vn)")
    lines += [f"wrdata {output} sdd11 " + " ".join(SWEEP_COPIES), ".endc", ".end", ""]
    return "\n".join(lines)


def pulse_deck(channel, sweep_output, pulse_output):
    """One channel with the victim driven by a one-UI pulse, swept and then run in time."""
    lines = ["channel pulse", f".include {channel}"]
    lines += instance("pulse", "near_v", pulse_source)
    lines += [
        ".control",
        f"ac lin {sweep_points()} 0 {MAX_FREQUENCY:g}",
        "let sdd21 = v(pulse_far_vp) - v(pulse_far_vn)",
        f"wrdata {sweep_output} sdd21",
        f"tran {TIME_STEP:g} {PULSE_STOP:g} 0 {TIME_STEP:g}",
        "linearize v(pulse_far_vp) v(pulse_far_vn)",
        "let vd = v(pulse_far_vp) - v(pulse_far_vn)",
        f"wrdata {pulse_output} vd",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(deck, folder, name, outputs):
    """Run one deck in folder; every expected output must come back non-empty."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        Path(output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {path}")
    for output in outputs:
        if not Path(output).is_file() or Path(output).stat().st_size == 0:
            raise RuntimeError(f"ngspice left no {output}")


def read_table(path, vectors, complex_values, rows):
    """Read a wrdata file into an x column and one column per vector.

    wrdata repeats x before every vector and splits a complex value into real
    and imaginary columns. Every row must be complete and finite, and there
    must be exactly the expected number of rows.
    """
    width = 3 if complex_values else 2
    text = Path(path).read_text()
    table = [line.split() for line in text.splitlines() if line.strip()]
    if len(table) != rows:
        raise ValueError(f"{path}: {len(table)} rows, expected {rows}")
    if any(len(row) != width * vectors for row in table):
        raise ValueError(f"{path}: rows are not {width * vectors} columns wide")
    data = np.array(table, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    x = data[:, 0]
    if not all(np.array_equal(data[:, width * k], x) for k in range(vectors)):
        raise ValueError(f"{path}: x columns disagree")
    if complex_values:
        values = [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(vectors)]
    else:
        values = [data[:, width * k + 1] for k in range(vectors)]
    return x, values


def check_frequencies(frequency):
    expected = np.arange(sweep_points()) * STEP_FREQUENCY
    if len(frequency) != len(expected) or not np.allclose(frequency, expected, rtol=0, atol=1.0):
        raise ValueError("sweep is not the uniform grid from 0 Hz")


def sweep(folder, channel=CHANNEL):
    """Mixed-mode responses of the victim's far end, 100 ohm differential reference."""
    folder = Path(folder).resolve()
    output = folder / "sweep.txt"
    run(sweep_deck(channel, output), folder, "sweep", [output])
    frequency, values = read_table(output, 1 + len(SWEEP_COPIES), True, sweep_points())
    check_frequencies(frequency)
    return frequency, dict(zip(("sdd11",) + tuple(SWEEP_COPIES), values))


def at(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1.0:
        raise ValueError(f"{target:g} Hz is not on the sweep")
    return values[index]


def decibels(values):
    return 20 * np.log10(np.abs(values))


def source_spectrum(frequency):
    """Differential open-circuit spectrum of the pulse source.

    The trapezoid is a UI-wide box convolved with a ramp-wide box, so its
    transform is a product of two sinc terms.
    """
    centre = PULSE_DELAY + (UI + RAMP) / 2
    height = 2 * PULSE_AMPLITUDE
    return (height * UI * np.sinc(frequency * UI) * np.sinc(frequency * RAMP)
            * np.exp(-2j * np.pi * frequency * centre))


def fft_pulse(frequency, sdd21, time):
    """Far-end differential pulse from the swept SDD21.

    Half of SDD21 is the ratio of far-end voltage to source voltage with 50 ohm
    at each end. The sweep sets the spectrum up to its last point and zero above.
    """
    check_frequencies(frequency)
    if len(sdd21) != len(frequency):
        raise ValueError("SDD21 and its frequencies differ in length")
    points = int(round(1 / (STEP_FREQUENCY * TIME_STEP)))
    grid = np.arange(points // 2 + 1) * STEP_FREQUENCY
    spectrum = np.zeros(len(grid), complex)
    spectrum[: len(frequency)] = sdd21 / 2 * source_spectrum(frequency)
    wave = np.fft.irfft(spectrum, n=points) / TIME_STEP
    index = np.rint(np.asarray(time) / TIME_STEP).astype(int)
    if index.min() < 0 or index.max() >= points:
        raise ValueError("time span is longer than the FFT window")
    return wave[index]


def compare(time, transient, reference):
    """Peak error, peak time shift and RMS shape error of a pulse against a reference.

    The errors are relative to the reference peak.
    """
    time, transient, reference = (np.asarray(x, dtype=float) for x in (time, transient, reference))
    if time.ndim != 1 or len(time) < 100:
        raise ValueError("pulse is empty or truncated")
    if len(transient) != len(time) or len(reference) != len(time):
        raise ValueError("pulse and reference differ in length")
    if not (np.all(np.isfinite(transient)) and np.all(np.isfinite(reference))):
        raise ValueError("pulse holds non-finite values")
    peak = reference.max()
    if peak <= 0:
        raise ValueError("reference has no positive peak")
    return {
        "peak_error": (transient.max() - peak) / peak,
        "peak_shift": time[np.argmax(transient)] - time[np.argmax(reference)],
        "rms_error": np.sqrt(np.mean((transient - reference) ** 2)) / peak,
    }


def pulse(folder, channel=CHANNEL):
    """Transient pulse, its FFT counterpart and the swept SDD21, all from one deck."""
    folder = Path(folder).resolve()
    swept, wave = folder / "pulse_sweep.txt", folder / "pulse.txt"
    run(pulse_deck(channel, swept, wave), folder, "pulse", [swept, wave])
    frequency, (sdd21,) = read_table(swept, 1, True, sweep_points())
    rows = int(round(PULSE_STOP / TIME_STEP)) + 1
    time, (transient,) = read_table(wave, 1, False, rows)
    if not np.allclose(np.diff(time), TIME_STEP, rtol=1e-3):
        raise ValueError(f"{wave} is not on the {TIME_STEP:g} s grid")
    return time, transient, fft_pulse(frequency, sdd21, time), frequency, sdd21
