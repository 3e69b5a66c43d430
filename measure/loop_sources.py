"""Bench sources of the closed-loop lane: the far end at an offset from wake, the neighbours, the clocks and the
logic's port."""

import argparse
import json
import math
import sys
from pathlib import Path

from measure.lane_sources import COMMON_MODE, EDGE_20_80, LANES, OPEN_SWING_PP, PAD, UI, clocks, transmitter
from measure.patterns import SOURCE_WRITERS, differential_points, ramp_time
from measure.prbs import prbs

# PORT TIMING
RESET_RELEASE = 0.5e-9
WORD = 1e-9
FIRST_WRITE = RESET_RELEASE + 11.5 * WORD    # reset_sync holds the logic 8 words after its two flops
WRITE_SLOT = 1.25e-9         # a quarter word more than a word, so each write meets exactly one rising edge
WAKE_AFTER_WRITES = 0.25e-9
PORT_EDGE = 10e-12

# REGISTERS
CONTROL = 0x00
TRIM_CODE = 0x08
TRIM_OVERRIDE = 0x8          # {trim_override, pi_override, gain_override, cal_enable}
SAMPLER_COUNT = 8


def register_writes(trims):
    """Trims two samplers a write, then trim_override with calibration off."""
    if len(trims) != SAMPLER_COUNT or any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 128
                                          for code in trims):
        raise ValueError(f"eight trim codes 0..127 are needed, got {trims!r}")
    writes = [(TRIM_CODE + pair, (trims[2 * pair + 1] << 8) | trims[2 * pair]) for pair in range(SAMPLER_COUNT // 2)]
    return writes + [(CONTROL, TRIM_OVERRIDE)]


def port_timing(writes):
    """Reset release, the slot of each write and the wake instant."""
    slots = [(FIRST_WRITE + index * WRITE_SLOT, FIRST_WRITE + (index + 1) * WRITE_SLOT) for index in range(len(writes))]
    wake = slots[-1][1] + WAKE_AFTER_WRITES
    return RESET_RELEASE, slots, wake


def digital_points(changes, stop):
    """PWL corners of a 0/vdd signal from (instant, level) changes, starting low at 0."""
    points = [(0.0, 0)]
    level = 0
    for instant, new in changes:
        if new == level:
            continue
        if instant - PORT_EDGE <= points[-1][0] or instant >= stop:
            raise ValueError(f"a port change at {instant:.4g} s falls too near the one before or past the end")
        points += [(instant - PORT_EDGE, level), (instant, new)]
        level = new
    points.append((stop, level))
    return [(time, "{vdd}" if value else 0.0) for time, value in points]


def port_sources(writes, stop):
    release, slots, wake = port_timing(writes)
    signals = {"rst_n": [(release, 1)], "wake": [(wake, 1)],
               "reg_write": [(slots[0][0], 1), (slots[-1][1], 0)]}
    for bit in range(6):
        signals[f"reg_addr{bit}"] = [(begin, (address >> bit) & 1) for (begin, _), (address, _) in zip(slots, writes)]
        signals[f"reg_addr{bit}"].append((slots[-1][1], 0))
    for bit in range(16):
        signals[f"reg_wdata{bit}"] = [(begin, (data >> bit) & 1) for (begin, _), (_, data) in zip(slots, writes)]
        signals[f"reg_wdata{bit}"].append((slots[-1][1], 0))
    lines = ["* LOGIC PORT: RESET, REGISTER WRITES AND WAKE"]
    for name, changes in signals.items():
        lines.append(SOURCE_WRITERS["pwl"](f"Vport_{name}", f"port_{name}", "0", digital_points(changes, stop))
                     .rstrip())
    return "\n".join(lines), wake


def victim(start, period, bit_count, form):
    """The far end's PRBS7 from start at its own period, at zero differential before it."""
    bits = prbs(7, bit_count, 0x7F)
    positive, negative = differential_points(bits, start, period, OPEN_SWING_PP, COMMON_MODE, EDGE_20_80)
    quarter = ramp_time(EDGE_20_80) / 4
    if start - quarter <= 0:
        raise ValueError(f"the far end cannot start at {start:.4g} s")
    legs = []
    for points in (positive, negative):
        legs.append([(0.0, COMMON_MODE), (start - quarter, COMMON_MODE), (start + quarter, points[0][1])] + points[1:])
    writer = SOURCE_WRITERS[form]
    prefix = "V" if form == "pwl" else "B"
    lines = ["* PAIR V, PRBS7, sent from the near end from wake at its own bit period",
             writer(f"{prefix}tx_vp", "tx_v_p", "0", legs[0]).rstrip(),
             writer(f"{prefix}tx_vn", "tx_v_n", "0", legs[1]).rstrip()]
    for leg in "pn":
        lines.append(f"Rtx_v_{leg} tx_v_{leg} near_v{leg} 50")
        lines.append(f"Ctx_v_{leg} near_v{leg} 0 {PAD:.4g}")
    return "\n".join(lines), bits


def write(folder, tstop, ppm, phase_ui, trims, form="behavioural"):
    """sources.sp, tx.json and port.json of the closed-loop lane; returns the wake and the far end's start.

    The far end's first bit starts phase_ui after wake; positive ppm is a faster far end.
    """
    if not 0 <= phase_ui < 8:
        raise ValueError(f"the far end starts within the word of wake, got {phase_ui} UI")
    folder = Path(folder)
    writes = register_writes(trims)
    port, wake = port_sources(writes, tstop)
    period = UI / (1 + ppm * 1e-6)
    start = wake + phase_ui * UI
    bit_count = math.ceil((tstop - start) / period) + 2
    text, victim_bits = victim(start, period, bit_count, form)
    blocks = [text]
    neighbour_count = math.ceil(tstop / UI) + 2
    for name, order, seed, neighbour_start, end in LANES[1:]:
        blocks.append(transmitter(name, order, seed, neighbour_start, end, neighbour_count, form)[0])
    blocks.append("Vterm_cm term_cm 0 0.45")
    blocks.append(clocks(form, tstop))
    blocks.append(port)
    (folder / "sources.sp").write_text("\n\n".join(blocks) + "\n")
    (folder / "tx.json").write_text(json.dumps({"ui": UI, "period": period, "t0": start, "ppm": ppm,
                                                "bits": [int(bit) for bit in victim_bits]}))
    release, slots, _ = port_timing(writes)
    (folder / "port.json").write_text(json.dumps({"reset_release_s": release, "wake_s": wake,
                                                  "register_writes": [list(write) for write in writes],
                                                  "write_slots_s": slots}, indent=1) + "\n")
    return wake, start


def write_case(folder, corner, vdd, ppm, seed, phase_ui, tstop, launch):
    """case.json: what the run was, for its measurement and its model twin."""
    folder = Path(folder)
    port = json.loads((folder / "port.json").read_text())
    tx = json.loads((folder / "tx.json").read_text())
    phase0 = json.loads((folder / "pi.json").read_text())["phase0_s"]
    case = {"corner": corner, "vdd": vdd, "ppm": ppm, "seed": seed, "phase_ui": phase_ui, "tstop_s": tstop,
            "reset_release_s": port["reset_release_s"], "wake_s": port["wake_s"], "tx_start_s": tx["t0"],
            "launch_delay_s": launch, "phase0_s": phase0, "register_writes": port["register_writes"]}
    (folder / "case.json").write_text(json.dumps(case, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop_sources", description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--launch-ps", type=float, required=True)
    parser.add_argument("--tstop-ns", type=float, required=True)
    parser.add_argument("--ppm", type=float, required=True)
    parser.add_argument("--phase-ui", type=float, required=True, help="far end's first bit after wake")
    parser.add_argument("--trim", type=int, nargs=SAMPLER_COUNT, required=True)
    parser.add_argument("--sources", choices=tuple(SOURCE_WRITERS), default="behavioural")
    arguments = parser.parse_args(argv)
    try:
        wake, start = write(arguments.folder, arguments.tstop_ns * 1e-9, arguments.ppm, arguments.phase_ui,
                            arguments.trim, arguments.sources)
        write_case(arguments.folder, arguments.corner, arguments.vdd, arguments.ppm, arguments.seed,
                   arguments.phase_ui, arguments.tstop_ns * 1e-9, arguments.launch_ps * 1e-12)
    except (ValueError, OSError, KeyError) as error:
        print(f"loop_sources: {error}", file=sys.stderr)
        return 1
    print(f"wake_s = {wake:.6g}")
    print(f"tx_start_s = {start:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
