import json
import os

import cocotb
import numpy as np

import logic_bench as B
from model import loop
from model.link import Channel, Link
from model.sampler import from_params as samplers_from_params


def settings():
    path = os.environ.get("LANE_CODES_SETTINGS")
    if not path:
        raise RuntimeError("LANE_CODES_SETTINGS is not set")
    with open(path) as handle:
        return json.load(handle)


@cocotb.test()
async def lane_codes(dut):
    chosen = settings()
    corner = B.Corner.get()
    params = corner.params
    ui = params.ui
    words = B.WAKE_AT + chosen["words_after_wake"]

    # TRANSMITTER AT THE LANE'S PHASE
    # Jitter-free like the lane's bench source. The neighbours start from the victim's first edge
    # as they do in the lane, so the crosstalk meets the same victim bits.
    transmitter = B.transmitter_for(corner, 0, chosen["seed"], B.WAKE_AT, (words + 8) * 8, rj_ui=0.0,
                                    phase=chosen["start_phase_s"] / ui)
    samplers = samplers_from_params(params)
    channel = Channel(params, samplers, reference=transmitter.start)
    link = Link(params, transmitter, samplers=samplers, channel=channel)
    run = B.Run("lane codes", words, link=link, transmitter=transmitter,
                wake=B.wake_of(transmitter, words + 4, ui))
    await B.simulate(dut, run)

    # CODES AT THE END
    shown = run.shown[-1]
    codes = run.latched[-1]
    trims = [int(code) for code in run.trims[-1]]
    settle = chosen["settle_words"]
    tail = B.unwrapped([late for _, late in run.codes[-settle:]] + [codes[0]])
    states = run.column("state", words - settle)
    record = {
        "words": words,
        "wake_word": B.WAKE_AT,
        "transmitter_start_s": transmitter.start,
        "pi_codes": [int(code) for code in codes],
        "pi_code": int(codes[0]),
        "trims": trims,
        "state": loop.STATE_NAMES[shown["state"]] if shown["state"] is not None else None,
        "cal_done": shown["cal_done"],
        "cal_fail": shown["cal_fail"],
        "settle_words": settle,
        "tracking_words": int(np.count_nonzero(states == B.TRACK)),
        "code_spread": int(max(tail) - min(tail)),
        "code_mean_from_final": float(np.mean(tail) - tail[-1]),
        "twin_words": run.twin_words,
        "twin_mismatches": run.mismatch_count,
    }
    with open(chosen["out"], "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")
    dut._log.info("lane codes: %s", record)
