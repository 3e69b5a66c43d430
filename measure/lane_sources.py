"""Bench sources of the lane: the victim's PRBS7, both neighbours, the quadrature clocks and the static codes."""

import argparse
import json
import math
from pathlib import Path

from measure.patterns import differential_sources
from measure.prbs import prbs

UI = 125e-12
CLOCK_PERIOD = 2 * UI
EDGE_20_80 = 20e-12
OPEN_SWING_PP = 0.8          # 0.4 Vppd into a matched 100 ohm load
COMMON_MODE = 0.45
PAD = 150e-15

# VICTIM AND NEIGHBOURS
# name, order, seed, start, transmitter end
LANES = [
    ("v", 7, 0x7F, 100e-12, "near"),
    ("a", 9, 0x1A5, 100e-12 + 0.37 * UI, "near"),
    ("b", 11, 0x5C3, 100e-12 + 0.71 * UI, "far"),
]
CLOCK_DELAY = 0.0
PI_COUNT = 4
SAMPLER_COUNT = 8


def pi_code_bits(code):
    """sel1 sel0 wt4..wt0 of one PI for a code 0..127 (phase code/64 UI after code 0)."""
    if not 0 <= code < 128:
        raise ValueError(f"PI code {code} is outside 0..127")
    quadrant, weight = divmod(code, 32)
    odd = quadrant & 1
    sel1 = 1 if quadrant in (2, 3) else 0          # odd input: ck90, ck270
    sel0 = 1 if quadrant in (1, 2) else 0          # even input: ck0, ck180
    wt = (31 - weight) if odd else weight
    return [sel1, sel0] + [(wt >> bit) & 1 for bit in range(4, -1, -1)]


def trim_bits(code):
    if not 0 <= code < 128:
        raise ValueError(f"trim code {code} is outside 0..127")
    return [(code >> bit) & 1 for bit in range(6, -1, -1)]


def transmitter(name, order, seed, start, end, bit_count):
    bits = prbs(order, bit_count, seed)
    source_end, load_end = ("near", "far") if end == "near" else ("far", "near")
    source = f"tx_{name}"
    lines = [f"* PAIR {name.upper()}, PRBS{order}, sent from the {source_end} end"]
    lines.append(differential_sources(f"V{source}", f"{source}_p", f"{source}_n", "0", bits, start, UI,
                                      OPEN_SWING_PP, COMMON_MODE, EDGE_20_80).rstrip())
    for leg in "pn":
        lines.append(f"R{source}_{leg} {source}_{leg} {source_end}_{name}{leg} 50")
        lines.append(f"C{source}_{leg} {source_end}_{name}{leg} 0 {PAD:.4g}")
    if name != "v":
        for leg in "pn":
            lines.append(f"Rterm_{name}{leg} {load_end}_{name}{leg} term_cm 50")
            lines.append(f"Cpad_{name}{leg} {load_end}_{name}{leg} 0 {PAD:.4g}")
    return "\n".join(lines), bits


def clocks():
    ramp = EDGE_20_80 / 0.6
    width = CLOCK_PERIOD / 2 - ramp
    lines = ["* QUADRATURE CLOCKS, 4 GHz rail to rail through 100 ohm"]
    for phase in (0, 90, 180, 270):
        delay = CLOCK_DELAY + (phase % 180) / 360 * CLOCK_PERIOD
        low, high = ("0", "{vdd}") if phase < 180 else ("{vdd}", "0")
        lines.append(f"Vck{phase} ck{phase}_s 0 PULSE({low} {high} {delay:.6g} {ramp:.6g} {ramp:.6g} "
                     f"{width:.6g} {CLOCK_PERIOD:.6g})")
        lines.append(f"Rck{phase} ck{phase}_s ck{phase} 100")
    return "\n".join(lines)


def static_codes(code, trim):
    lines = ["* STATIC CODES FROM THE LOGIC"]
    for pi in range(PI_COUNT):
        names = ["sel1", "sel0", "wt4", "wt3", "wt2", "wt1", "wt0"]
        for name, bit in zip(names, pi_code_bits((code + 16 * pi) % 128)):
            lines.append(f"Vpi{pi}_{name} pi{pi}_{name} 0 {'{vdd}' if bit else '0'}")
    for sampler in range(SAMPLER_COUNT):
        for position, bit in zip(range(6, -1, -1), trim_bits(trim)):
            lines.append(f"Vs{sampler}_trim{position} s{sampler}_trim{position} 0 {'{vdd}' if bit else '0'}")
    return "\n".join(lines)


def write(folder, tstop, code, trim):
    folder = Path(folder)
    bit_count = math.ceil(tstop / UI) + 2
    blocks = []
    victim_bits = None
    for name, order, seed, start, end in LANES:
        text, bits = transmitter(name, order, seed, start, end, bit_count)
        blocks.append(text)
        if name == "v":
            victim_bits = bits
    blocks.append("Vterm_cm term_cm 0 0.45")
    blocks.append(clocks())
    blocks.append(static_codes(code, trim))
    (folder / "sources.sp").write_text("\n\n".join(blocks) + "\n")
    victim_start = LANES[0][3]
    (folder / "tx.json").write_text(json.dumps({"ui": UI, "t0": victim_start,
                                                "bits": [int(bit) for bit in victim_bits]}))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--tstop-ns", type=float, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True)
    arguments = parser.parse_args(argv)
    write(arguments.folder, arguments.tstop_ns * 1e-9, arguments.code, arguments.trim)


if __name__ == "__main__":
    main()
