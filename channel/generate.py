import argparse
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

MU0 = 4e-7 * np.pi
LIGHT = 299792458.0

# CROSS-SECTION
# Six strips side by side over a lossless reference plane, in the order below,
# so pair a lies beside vp and pair b beside vn.
CONDUCTORS = ("ap", "an", "vp", "vn", "bp", "bn")
WIDTH = 12e-6
THICKNESS = 8e-6
PAIR_PITCH = 20e-6              # centre to centre inside a pair
HEIGHT = 15.3e-6                # strip centre to reference plane, sets 100 ohm at 4 GHz
NEIGHBOUR_PITCH = 24.9e-6       # an to vp and vn to bp, sets NEXT
LENGTH = 15.07e-3               # sets SDD21 at 4 GHz, about 85 ps

# MATERIALS
RESISTIVITY = 1.72e-8           # copper
PERMITTIVITY_SELF = 2.9         # effective, with solder resist over the strips
PERMITTIVITY_MUTUAL = 1.39      # coupling field, mostly in resist and air, sets FEXT
LOSS_TANGENT = 0.015
REFERENCE_FREQUENCY = 4e9

# LADDER
SECTIONS = 24
SKIN_CORNERS = (0.4e9, 2.5e9, 12e9, 70e9)
SKIN_BAND = (0.05e9, 40e9)
DIELECTRIC_CORNERS = (2e9, 20e9)
DIELECTRIC_BAND = (1e9, 40e9)
SUBCIRCUIT = "channel"
PORTS = ("near_vp", "near_vn", "far_vp", "far_vn", "near_ap", "near_an", "far_ap", "far_an",
         "near_bp", "near_bn", "far_bp", "far_bn", "ref")


def positions():
    pair = np.array([0.0, PAIR_PITCH])
    step = PAIR_PITCH + NEIGHBOUR_PITCH
    return np.concatenate([pair, pair + step, pair + 2 * step])


def inductance():
    """External inductance matrix per metre, thin strips over their images."""
    x = positions()
    radius = (WIDTH + THICKNESS) / 4
    distance = np.abs(x[:, None] - x[None, :])
    np.fill_diagonal(distance, radius)
    image = np.sqrt(distance**2 + (2 * HEIGHT) ** 2)
    return MU0 / (2 * np.pi) * np.log(image / distance)


def capacitance():
    """Maxwell capacitance matrix per metre.

    The vacuum matrix follows from the inductance. The dielectric fills the
    space under each strip more than the gaps between strips, so the self and
    mutual terms take different effective permittivities, and that difference
    is what sets the far-end crosstalk.
    """
    vacuum = np.linalg.inv(inductance()) / LIGHT**2
    scale = np.full(vacuum.shape, PERMITTIVITY_MUTUAL)
    np.fill_diagonal(scale, PERMITTIVITY_SELF)
    return vacuum * scale


def skin_depth(frequency):
    return np.sqrt(RESISTIVITY / (np.pi * frequency * MU0))


def internal_impedance(frequency):
    """Internal impedance per metre of one strip.

    Current crowds onto the face toward the reference plane, so the strip is
    taken as a slab of the full thickness fed from that face alone.
    """
    dc = RESISTIVITY / (WIDTH * THICKNESS)
    u = (1 + 1j) * THICKNESS / skin_depth(frequency)
    return dc * u / np.tanh(u)


def fit_skin():
    """Series resistance and R-L branches per metre for the internal impedance.

    Each branch is a resistor in parallel with an inductor, its corner R/L
    fixed on a log grid, so the fit is linear in the branch resistances.
    """
    frequency = np.geomspace(*SKIN_BAND, 200)
    omega = 2 * np.pi * frequency
    dc = RESISTIVITY / (WIDTH * THICKNESS)
    target = internal_impedance(frequency)
    corners = 2 * np.pi * np.array(SKIN_CORNERS)
    basis = (1j * omega[:, None] / corners) / (1 + 1j * omega[:, None] / corners)
    weighted = basis / np.abs(target)[:, None]
    goal = (target - dc) / np.abs(target)
    resistance = nnls(np.vstack([weighted.real, weighted.imag]), np.concatenate([goal.real, goal.imag]))[0]
    if np.any(resistance <= 0):
        raise ValueError(f"skin fit dropped a branch: {resistance}")
    return dc, resistance, resistance / corners


def fit_dielectric():
    """Lossless fraction, branch fractions and time constants of a unit capacitor.

    The series R-C branches are fitted to the loss tangent over the band, and
    the lossless part then restores the full capacitance at 4 GHz.
    """
    frequency = np.geomspace(*DIELECTRIC_BAND, 200)
    omega = 2 * np.pi * frequency
    tau = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS))
    bells = omega[:, None] * tau / (1 + (omega[:, None] * tau) ** 2)
    fractions = nnls(bells / LOSS_TANGENT, np.ones_like(frequency))[0]
    if np.any(fractions <= 0):
        raise ValueError(f"dielectric fit dropped a branch: {fractions}")
    reference = 2 * np.pi * REFERENCE_FREQUENCY
    lossless = 1 - np.sum(fractions / (1 + (reference * tau) ** 2))
    return lossless, fractions, tau


def differential_impedance(frequency):
    """Odd-mode impedance of the victim pair, doubled, from the fitted elements."""
    omega = 2 * np.pi * frequency
    dc, resistance, branch_inductance = fit_skin()
    branches = resistance * 1j * omega * branch_inductance / (resistance + 1j * omega * branch_inductance)
    external = inductance()
    series_odd = dc + np.sum(branches) + 1j * omega * (external[2, 2] - external[2, 3])
    lossless, fractions, tau = fit_dielectric()
    loss = lossless + np.sum(fractions / (1 + 1j * omega * tau))
    cap = capacitance()[2]
    lossy = cap.sum() - 2 * cap[3]
    others = -(cap[0] + cap[1] + cap[4] + cap[5])
    shunt_odd = 1j * omega * (lossy * loss + others)
    return 2 * np.sqrt(series_odd / shunt_odd)


def lossy_pairs():
    # Loss branches go on the capacitors to ground and inside each pair, about
    # 90% of the victim's differential capacitance. The capacitors between
    # pairs stay lossless to save elements.
    return [(i, i) for i in range(6)] + [(0, 1), (2, 3), (4, 5)]


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = 0

    def add(self, kind, name, *fields):
        self.lines.append(f"{kind}{name} " + " ".join(fields))
        self.count += 1


def value(number):
    return f"{number:.6g}"


def node(conductor, index):
    if index == 0:
        return f"near_{conductor}"
    if index == SECTIONS:
        return f"far_{conductor}"
    return f"{conductor}{index}"


def shunt(netlist, index, share):
    cap = capacitance() * LENGTH / SECTIONS * share
    lossless, fractions, tau = fit_dielectric()
    lossy = lossy_pairs()
    for i in range(6):
        for j in range(i, 6):
            a = CONDUCTORS[i]
            here = node(a, index)
            if i == j:
                total = cap[i].sum()
                there, name = "ref", f"{a}{index}"
            else:
                total = -cap[i, j]
                b = CONDUCTORS[j]
                there, name = node(b, index), f"{a}{b}{index}"
            if (i, j) not in lossy:
                netlist.add("C", name, here, there, value(total))
                continue
            netlist.add("C", name, here, there, value(total * lossless))
            for k, (fraction, t) in enumerate(zip(fractions, tau), start=1):
                middle = f"{name}d{k}"
                netlist.add("C", middle, here, middle, value(total * fraction))
                netlist.add("R", middle, middle, there, value(t / (total * fraction)))


def series(netlist, index):
    step = LENGTH / SECTIONS
    external = inductance() * step
    dc, resistance, branch_inductance = fit_skin()
    for i, a in enumerate(CONDUCTORS):
        start, end = node(a, index - 1), node(a, index)
        name = f"{a}{index}"
        netlist.add("R", name, start, f"{name}r", value(dc * step))
        netlist.add("L", name, f"{name}r", f"{name}s1", value(external[i, i]))
        for k, (r, l) in enumerate(zip(resistance, branch_inductance), start=1):
            left = f"{name}s{k}"
            right = end if k == len(resistance) else f"{name}s{k + 1}"
            netlist.add("R", f"{name}s{k}", left, right, value(r * step))
            netlist.add("L", f"{name}s{k}", left, right, value(l * step))
    for i in range(6):
        for j in range(i + 1, 6):
            coupling = external[i, j] / np.sqrt(external[i, i] * external[j, j])
            netlist.add("K", f"{CONDUCTORS[i]}{CONDUCTORS[j]}{index}",
                        f"L{CONDUCTORS[i]}{index}", f"L{CONDUCTORS[j]}{index}", value(coupling))


def build():
    netlist = Netlist()
    for index in range(SECTIONS + 1):
        share = 0.5 if index in (0, SECTIONS) else 1.0
        netlist.lines.append(f"* SECTION {index}")
        shunt(netlist, index, share)
        if index < SECTIONS:
            series(netlist, index + 1)
    return netlist


def text():
    netlist = build()
    head = [
        "* Generated by channel/generate.py. Change the generator and rerun it, never this file.",
        f"* {SECTIONS} pi sections over {LENGTH * 1e3:.2f} mm, {netlist.count} elements",
        f".subckt {SUBCIRCUIT} " + " ".join(PORTS),
    ]
    return "\n".join(head + netlist.lines + [f".ends {SUBCIRCUIT}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the channel ladder")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("channel.sp"))
    args = parser.parse_args(argv)
    args.output.write_text(text())
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
