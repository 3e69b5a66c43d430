import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from measure import sampler_bench as S

PERIOD_PS = 1000
RESET_WORDS = 4
WORD_LIMIT = 700                 # a passing calibration takes 612 words


def codes_of(bus):
    return [(bus >> (7 * sampler)) & 0x7F for sampler in range(8)]


@cocotb.test()
async def calibrate(dut):
    folder = Path(os.environ["SAMPLER_CAL_FOLDER"])
    group = S.Group(folder, os.environ["SAMPLER_CAL_HEADER"], os.environ["SAMPLER_CAL_NETLIST"],
                    float(os.environ["SAMPLER_CAL_VDD"]), json.loads(os.environ["SAMPLER_CAL_DRAWS"]))
    count = len(group.draws)

    # RESET AND START
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.run.value = 0
    dut.samples.value = 0
    dut.trim_override.value = 0
    dut.override_codes.value = 0
    Clock(dut.clk_word, PERIOD_PS, unit="ps").start()
    for _ in range(RESET_WORDS):
        await RisingEdge(dut.clk_word)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk_word)
    dut.start.value = 1
    await RisingEdge(dut.clk_word)
    dut.start.value = 0
    dut.run.value = 1

    # SEARCH
    # Transient devices are noiseless, so the decisions at one code repeat exactly, and a short run
    # gives the pattern that the 256 counted samples would show. Samplers past the group idle at 0.
    steps = []
    applied = None
    patterns = None
    word = 0
    while True:
        await FallingEdge(dut.clk_word)
        await ReadOnly()
        codes = codes_of(int(dut.trim.value))
        done = int(dut.done.value)
        if done or word >= WORD_LIMIT:
            break
        if codes != applied:
            applied = codes
            name = f"cal_s{len(steps) + 1}"
            _, rows = group.run(name, [S.idle_schedule(code) for code in codes[:count]])
            found = [S.settled(outcomes) for _, outcomes in rows]
            patterns = found + [[0, 0]] * (8 - count)
            steps.append({"run": name, "codes": codes[:count], "decisions": found,
                          "ones": [S.ones_of(pattern) for pattern in found]})
            dut._log.info("%s codes %s ones %s", name, codes[:count], steps[-1]["ones"])
        await RisingEdge(dut.clk_word)
        dut.samples.value = S.samples_word(patterns, word)
        word += 1

    # RESULT
    results = codes_of(int(dut.cal_codes.value))
    mask = int(dut.fail_mask.value)
    record = {"words": word, "done": done, "fail": int(dut.fail.value), "fail_mask": mask, "steps": steps,
              "samplers": [{"draw": draw, "code": results[index], "fail": (mask >> index) & 1, "done": done}
                           for index, draw in enumerate(group.draws)]}
    (folder / "cal.json").write_text(json.dumps(record, indent=1) + "\n")
    assert done, f"offset_cal was not done after {word} words"
