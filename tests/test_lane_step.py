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
    assert lane_step.parse_run("klu:3") == ("klu", 3.0)
    assert lane_step.parse_run("sparse:0.5") == ("sparse", 0.5)
    assert lane_step.run_name("klu", 2.5) == "klu_2.5ps"
    for text in ("klu", "klu:", "klu:0", "klu:-1", "gmres:2", "klu:3p"):
        with pytest.raises(argparse.ArgumentTypeError):
            lane_step.parse_run(text)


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
    def launch(inputs, folder, solver, step, vdd):
        folder.mkdir(parents=True)
        code = 1 if step == 2 else 0
        return subprocess.Popen([sys.executable, "-c", f"raise SystemExit({code})"])

    monkeypatch.setattr(lane_step, "launch", launch)
    monkeypatch.setattr(lane_step.time, "sleep", lambda seconds: None)
    lane_step.run_all(tmp_path, tmp_path / "good", [("klu", 1.0), ("klu", 3.0)], 0.7, 4)
    with pytest.raises(RuntimeError, match="klu_2ps"):
        lane_step.run_all(tmp_path, tmp_path / "bad", [("klu", 1.0), ("klu", 2.0), ("klu", 3.0)], 0.7, 2)
