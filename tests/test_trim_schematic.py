import os

import pytest

from waveforms import ROOT, pulse_train, run_post, trip_train, write_wrdata

UNIT = 100e-9
HEADER = "* typ\n.temp 27\n.param vdd=1.2\n"


def pair(charge, t0):
    return [charge / UNIT + t0, charge / (4 * UNIT) + t0]


def run_bench(tmp_path, monkeypatch, widths,
              netlist_text="* cells\n.subckt cf_array top bot\n.ends cf_array\n"):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(netlist_text)
    time, value = pulse_train(widths)
    write_wrdata(tmp_path / "made.txt", time, value, trip_train(time, widths))
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(f"#!/bin/sh\ncp {tmp_path / 'made.txt'} pairs.txt\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return run_post("biglum.trim_schematic", tmp_path, header=tmp_path / "header.spice",
                    netlist=tmp_path / "cells.spice", vdd=1.2, iref=1e-7, f_frame=50000)


def test_known_pairs_give_q_and_t0_of_each_code(tmp_path, monkeypatch):
    run, figures = run_bench(tmp_path, monkeypatch, pair(240e-15, 300e-9) + pair(350e-15, 200e-9))
    assert run.returncode == 0, run.stderr
    assert figures["q_code0_fc"] == pytest.approx(240, abs=0.05)
    assert figures["q_code31_fc"] == pytest.approx(350, abs=0.05)
    assert figures["t0_code0_us"] == pytest.approx(0.3, abs=0.001)
    assert figures["t0_code31_us"] == pytest.approx(0.2, abs=0.001)


def test_deck_joins_the_core_schematic_at_the_one_pair_step(tmp_path, monkeypatch):
    run, _ = run_bench(tmp_path, monkeypatch, pair(240e-15, 300e-9) + pair(350e-15, 200e-9))
    assert run.returncode == 0, run.stderr
    joined = (tmp_path / "schematic.spice").read_text()
    assert str(ROOT / "cells/core.spice") in joined and str(tmp_path / "cells.spice") in joined
    deck = (tmp_path / "pairs/run.sp").read_text()
    assert "tran 2n 73u 0 100n" in deck


def test_a_netlist_that_holds_a_core_fails(tmp_path, monkeypatch):
    run, figures = run_bench(tmp_path, monkeypatch, pair(240e-15, 300e-9) + pair(350e-15, 200e-9),
                             netlist_text="* core, extracted by Magic\n.SUBCKT core vdd vss in out\n.ends\n")
    assert run.returncode == 1 and not figures
    assert "holds a core" in run.stderr


def test_a_missing_pulse_fails(tmp_path, monkeypatch):
    run, figures = run_bench(tmp_path, monkeypatch, pair(240e-15, 300e-9) + pair(350e-15, 200e-9)[:1])
    assert run.returncode == 1 and not figures
    assert "3 pw pulses, expected 4" in run.stderr
