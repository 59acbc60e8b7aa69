import os
import subprocess
import sys
import tomllib

import pytest

from biglum.drift import (Point, drift_figures, header_conditions, rewritten, supply_point, temperature_point)
from biglum.pairs import read_pairs
from waveforms import FRAME, ROOT, pulse_train, trip_train, write_wrdata

HEADER = """* slow_hot
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=1 reltol=1e-4 method=gear vntol=1e-5 trtol=1
.temp 85
.param vdd=1.14
.param vcm=0.4
.param vth=0.7
"""

UNIT = 100e-9


def test_header_conditions_reads_both_lines():
    assert header_conditions(HEADER) == (85.0, 1.14)


def changed_lines(before, after):
    return [(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new]


def test_rewritten_changes_the_temperature_line_alone():
    text = rewritten(HEADER, temperature=75)
    assert changed_lines(HEADER, text) == [(".temp 85", ".temp 75")]
    assert header_conditions(text) == (75.0, 1.14)


def test_rewritten_keeps_blank_lines():
    text = HEADER.replace(".temp 85\n", ".temp 85\n\n")
    assert rewritten(text, temperature=75) == text.replace(".temp 85", ".temp 75")


def test_rewritten_changes_the_supply_line_alone():
    text = rewritten(HEADER, supply=1.17)
    assert changed_lines(HEADER, text) == [(".param vdd=1.14", ".param vdd=1.17")]
    assert header_conditions(text) == (85.0, 1.17)


@pytest.mark.parametrize("missing", [".temp 85\n", ".param vdd=1.14\n"])
def test_a_header_without_a_line_fails(missing):
    text = HEADER.replace(missing, "")
    with pytest.raises(RuntimeError, match="0 .* lines"):
        header_conditions(text)
    with pytest.raises(RuntimeError, match="0 .* lines"):
        rewritten(text, temperature=75, supply=1.17)


def test_a_header_with_a_line_twice_fails():
    with pytest.raises(RuntimeError, match="2 .temp lines"):
        rewritten(HEADER + ".temp 27\n", temperature=75)


def test_vcm_is_not_taken_for_vdd():
    with pytest.raises(RuntimeError):
        header_conditions(HEADER.replace(".param vdd=1.14\n", ".param vddx=1.14\n"))


def test_points_move_toward_27_c_and_1v2_at_every_corner():
    with open(ROOT / "signoff/biglum.limits.toml", "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    expected = {"typ": (37, 1.17), "slow_cold": (-10, 1.17), "slow_hot": (75, 1.17), "fast_hot": (75, 1.29)}
    assert sorted(corners) == sorted(expected)
    for name, (temperature, supply) in expected.items():
        assert temperature_point(corners[name]["temp"]) == pytest.approx(temperature)
        assert supply_point(corners[name]["vdd"]) == pytest.approx(supply)


def pair(charge, t0):
    return charge / UNIT + t0, charge / (4 * UNIT) + t0


def test_drift_of_known_pulses_toward_a_cooler_and_higher_point():
    corner = Point(85, 1.14, *pair(300e-15, 400e-9))
    temperature = Point(75, 1.14, *pair(300.3e-15, 395e-9))
    supply = Point(85, 1.17, *pair(299.7e-15, 398.5e-9))
    figures = drift_figures(UNIT, corner, temperature, supply)
    assert figures["t0_corner_us"] == pytest.approx(0.400, rel=1e-9)
    assert figures["t0_temperature_point_us"] == pytest.approx(0.395, rel=1e-9)
    assert figures["t0_supply_point_us"] == pytest.approx(0.3985, rel=1e-9)
    assert figures["q_corner_fc"] == pytest.approx(300.0, rel=1e-9)
    assert figures["t0_slope_temp_ns_c"] == pytest.approx(0.5, rel=1e-6)
    assert figures["t0_drift_temp_ns_c"] == pytest.approx(0.5, rel=1e-6)
    assert figures["t0_slope_supply_ns_mv"] == pytest.approx(-0.05, rel=1e-6)
    assert figures["t0_drift_supply_ns_mv"] == pytest.approx(0.05, rel=1e-6)
    assert figures["q_drift_temp_pct_c"] == pytest.approx(-0.01, rel=1e-6)
    assert figures["q_drift_supply_pct_mv"] == pytest.approx(-0.1 / 30, rel=1e-6)
    assert figures["temperature_point_c"] == 75 and figures["supply_point_v"] == 1.17


def test_drift_of_known_pulses_toward_a_warmer_and_lower_point():
    corner = Point(27, 1.2, *pair(300e-15, 300e-9))
    temperature = Point(37, 1.2, *pair(300.6e-15, 294e-9))
    supply = Point(27, 1.17, *pair(300e-15, 301.5e-9))
    figures = drift_figures(UNIT, corner, temperature, supply)
    assert figures["t0_slope_temp_ns_c"] == pytest.approx(-0.6, rel=1e-6)
    assert figures["t0_drift_temp_ns_c"] == pytest.approx(0.6, rel=1e-6)
    assert figures["t0_slope_supply_ns_mv"] == pytest.approx(-0.05, rel=1e-6)
    assert figures["t0_drift_supply_ns_mv"] == pytest.approx(0.05, rel=1e-6)
    assert figures["q_drift_temp_pct_c"] == pytest.approx(0.02, rel=1e-6)
    assert figures["q_drift_supply_pct_mv"] == pytest.approx(0.0, abs=1e-9)


def test_drift_refuses_points_that_move_the_wrong_condition():
    corner = Point(27, 1.2, *pair(300e-15, 300e-9))
    with pytest.raises(ValueError, match="temperature alone"):
        drift_figures(UNIT, corner, Point(37, 1.17, *pair(300e-15, 300e-9)), Point(27, 1.17, *pair(300e-15, 300e-9)))
    with pytest.raises(ValueError, match="supply alone"):
        drift_figures(UNIT, corner, Point(37, 1.2, *pair(300e-15, 300e-9)), Point(27, 1.2, *pair(300e-15, 300e-9)))


def test_drift_refuses_a_missing_width():
    corner = Point(27, 1.2, *pair(300e-15, 300e-9))
    with pytest.raises(ValueError):
        drift_figures(UNIT, corner, Point(37, 1.2, float("nan"), 1e-6), Point(27, 1.17, *pair(300e-15, 300e-9)))


def test_read_pairs_gives_each_width(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_F_FRAME", str(1 / FRAME))
    widths = list(pair(300e-15, 300e-9))
    time, value = pulse_train(widths)
    write_wrdata(tmp_path / "pairs.txt", time, value, trip_train(time, widths))
    ((width_1x, width_4x),) = read_pairs(tmp_path / "pairs.txt", 1, 1.2)
    assert width_1x == pytest.approx(widths[0], abs=1e-9)
    assert width_4x == pytest.approx(widths[1], abs=1e-9)


def test_read_pairs_refuses_a_missing_or_untripped_pulse(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_F_FRAME", str(1 / FRAME))
    widths = list(pair(300e-15, 300e-9))
    time, value = pulse_train(widths[:1])
    write_wrdata(tmp_path / "one.txt", time, value, trip_train(time, widths[:1]))
    with pytest.raises(ValueError, match="1 pw pulses, expected 2"):
        read_pairs(tmp_path / "one.txt", 1, 1.2)
    time, value = pulse_train([widths[0], FRAME / 2 - 10e-9])
    write_wrdata(tmp_path / "untripped.txt", time, value, trip_train(time, widths, tripped=[True, False]))
    with pytest.raises(ValueError, match="pulse 2 ended .* without a trip"):
        read_pairs(tmp_path / "untripped.txt", 1, 1.2)


def run_drift(tmp_path, header_text, ngspice=None):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="85", SIGNOFF_VDD="1.14", SIGNOFF_IREF="1e-07",
                       SIGNOFF_F_FRAME="50000")
    if ngspice:
        folder = tmp_path / "bin"
        folder.mkdir()
        (folder / "ngspice").write_text(ngspice)
        (folder / "ngspice").chmod(0o755)
        environment["PATH"] = f"{folder}:{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "biglum.drift"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def test_command_fails_on_a_header_without_its_supply_line(tmp_path):
    run = run_drift(tmp_path, HEADER.replace(".param vdd=1.14\n", ""))
    assert run.returncode == 1
    assert ".param vdd= lines" in run.stderr and not run.stdout


def test_command_fails_when_a_simulation_fails(tmp_path):
    run = run_drift(tmp_path, HEADER, ngspice="#!/bin/sh\necho 'Error: no such model'\nexit 1\n")
    assert run.returncode == 1
    assert "ngspice failed" in run.stderr and not run.stdout


def test_command_fails_when_a_run_leaves_no_pulses(tmp_path):
    run = run_drift(tmp_path, HEADER, ngspice="#!/bin/sh\necho '0 0 0 0' > pairs.txt\n")
    assert run.returncode == 1
    assert "0 pw pulses, expected 2" in run.stderr and not run.stdout
