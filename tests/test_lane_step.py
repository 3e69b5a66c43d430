import argparse
import subprocess
import sys

import pytest

from measure import lane_step

HEADER = """* ss_0v665_100c
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 100
.param vdd=0.665
.param wire_scale=1
"""


def test_run_names():
    assert lane_step.parse_run("klu:3") == ("klu", 3.0, "pwl")
    assert lane_step.parse_run("sparse:0.5:pwl") == ("sparse", 0.5, "pwl")
    assert lane_step.parse_run("klu:4:behavioural") == ("klu", 4.0, "behavioural")
    assert lane_step.run_name("klu", 2.5) == "klu_2.5ps"
    assert lane_step.run_name("klu", 3.0, "behavioural") == "klu_3ps_behavioural"
    for text in ("klu", "klu:", "klu:0", "klu:-1", "gmres:2", "klu:3p", "klu:3:b", "klu:3:pwl:1", "klu:3:"):
        with pytest.raises(argparse.ArgumentTypeError):
            lane_step.parse_run(text)


def test_copies_are_numbered():
    runs = [("sparse", 1.0, "pwl"), ("klu", 4.0, "behavioural")]
    assert lane_step.folder_names(runs, 1) == [("sparse_1ps", runs[0]), ("klu_4ps_behavioural", runs[1])]
    assert [name for name, _ in lane_step.folder_names(runs, 2)] == [
        "sparse_1ps_1", "sparse_1ps_2", "klu_4ps_behavioural_1", "klu_4ps_behavioural_2"]


def test_header_facts(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    assert lane_step.header_facts(path) == ("ss_0v665_100c", 0.665)
    path.write_text(HEADER.replace(".param vdd=0.665\n", ""))
    with pytest.raises(ValueError, match="vdd"):
        lane_step.header_facts(path)
    path.write_text(HEADER + ".param vdd=0.7\n")
    with pytest.raises(ValueError, match="vdd"):
        lane_step.header_facts(path)


def test_inputs_are_checked(tmp_path):
    source, init, out = tmp_path / "source", tmp_path / "spice", tmp_path / "out"
    source.mkdir()
    init.mkdir()
    (source / "header.spice").write_text(HEADER)
    (init / ".spiceinit").write_text("set num_threads=1\nosdi bsimcmg.osdi\n")
    with pytest.raises(FileNotFoundError, match="cells.spice"):
        lane_step.copy_inputs(source, init, out)
    (source / "cells.spice").write_text("* cells\n")
    lane_step.copy_inputs(source, init, out)
    assert (out / ".spiceinit").read_text().startswith("set num_threads=1")
    (init / ".spiceinit").write_text("set num_threads=4\n")
    with pytest.raises(ValueError, match="num_threads"):
        lane_step.copy_inputs(source, init, out)


def test_a_failed_run_fails(tmp_path, monkeypatch):
    def launch(inputs, folder, solver, step, sources, vdd):
        folder.mkdir(parents=True)
        code = 1 if (step, sources) == (2, "behavioural") else 0
        return subprocess.Popen([sys.executable, "-c", f"raise SystemExit({code})"])

    monkeypatch.setattr(lane_step, "launch", launch)
    monkeypatch.setattr(lane_step.time, "sleep", lambda seconds: None)
    good = [("klu", 1.0, "pwl"), ("klu", 2.0, "pwl"), ("klu", 3.0, "behavioural")]
    lane_step.run_all(tmp_path, tmp_path / "good", lane_step.folder_names(good, 1), 0.7, 4)
    bad = [("klu", 1.0, "pwl"), ("klu", 2.0, "behavioural"), ("klu", 3.0, "pwl")]
    with pytest.raises(RuntimeError, match="klu_2ps_behavioural"):
        lane_step.run_all(tmp_path, tmp_path / "bad", lane_step.folder_names(bad, 1), 0.7, 2)


DECK = """prelock lane
.include {folder}/sources.sp
{options}tran {step}p 22n 0 {step}p uic
.end
"""


def write_deck(folder, step, klu, sources="Vtx_vp tx_v_p 0 PWL(0 0.25 1e-10 0.65)\n"):
    folder.mkdir(parents=True)
    (folder / "lane.sp").write_text(DECK.format(folder=folder, options=".options klu\n" if klu else "", step=step))
    (folder / "sources.sp").write_text(sources)


def test_reused_reference_is_checked(tmp_path):
    reference, same, other = tmp_path / "sparse_1ps", tmp_path / "klu_4ps", tmp_path / "klu_4ps_behavioural"
    write_deck(reference, 1, klu=False)
    write_deck(same, 4, klu=True)
    write_deck(other, 4, klu=True, sources="Btx_vp tx_v_p 0 V = pwl(time, 0, 0.25, 1e-10, 0.65)\n")
    assert lane_step.check_reused_deck(reference, [other, same]) == same
    with pytest.raises(ValueError, match="no run has the sources"):
        lane_step.check_reused_deck(reference, [other])
    (reference / "lane.sp").write_text((reference / "lane.sp").read_text().replace(".end", "Cword word_clock 0 3f\n.end"))
    with pytest.raises(ValueError, match="beyond solver and step"):
        lane_step.check_reused_deck(reference, [other, same])


def test_reused_inputs_are_checked(tmp_path):
    source, init, out = tmp_path / "source", tmp_path / "spice", tmp_path / "out"
    source.mkdir()
    init.mkdir()
    (source / "header.spice").write_text(HEADER)
    (source / "cells.spice").write_text("* cells\n")
    (init / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(ValueError, match="header.spice"):
        lane_step.check_reused_inputs(source, init, out)
    lane_step.copy_inputs(source, init, out)
    lane_step.check_reused_inputs(source, init, out)
    (source / "cells.spice").write_text("* cells, resized\n")
    with pytest.raises(ValueError, match="cells.spice"):
        lane_step.check_reused_inputs(source, init, out)
