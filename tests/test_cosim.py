import re

import pytest

from biglum.cosim import (LOGIC_INPUTS, LOGIC_OUTPUTS, RECORDED, ROOT, LogicError, bus, calibration_figures,
                          logic_record, timing)
from biglum.fit import WaveformError, pulses
from waveforms import FRAME, T0, pulse_train

RELEASE = 0.1e-6
PICO = 1e-12


def width(charge, current):
    return charge / current + T0


def write_vcd(path, changes):
    """An eprvcd-like record: every recorded node starts at 0, then changes as (time, name, value)."""
    identifiers = {name: chr(33 + index) for index, name in enumerate(RECORDED)}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {identifiers[name]} {name}_d $end" for name in RECORDED]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{identifiers[name]}" for name in RECORDED]
    lines.append("$end")
    for time, name, value in sorted(changes, key=lambda change: change[0]):
        lines += [f"#{round(time / PICO)}", f"{value}{identifiers[name]}"]
    path.write_text("\n".join(lines) + "\n")


def code_changes(time, code, bits):
    return [(time, f"{bits}{bit}", (code >> bit) & 1) for bit in range(5 if bits == "trim" else 8)]


def calibration_run(tmp_path, done_frame=5):
    """Two pulse pairs (code 16 at 320 fC, then code 9 at 297 fC), done, then three frames at 250 nA."""
    changes = [(RELEASE, "rst_n", 1), (1e-9, "busy", 1)] + code_changes(1e-9, 16, "trim")
    for frame in range(9):
        changes += [((frame + 0.5) * FRAME - 50e-9, "fclk", 1), ((frame + 1) * FRAME - 50e-9, "fclk", 0)]
    changes += [(1 * FRAME, "cal1", 1), (2 * FRAME, "cal1", 0), (2 * FRAME, "cal4", 1),
                (3 * FRAME, "cal4", 0), (3 * FRAME, "cal1", 1), (4 * FRAME, "cal1", 0), (4 * FRAME, "cal4", 1)]
    changes += code_changes(3 * FRAME, 9, "trim")
    if done_frame is not None:
        changes += [(done_frame * FRAME, "cal4", 0), (done_frame * FRAME, "busy", 0), (done_frame * FRAME, "done", 1)]
        changes += code_changes(done_frame * FRAME, 60, "t0_count")
    write_vcd(tmp_path / "logic.vcd", changes)

    widths = [9.8e-6, width(320e-15, 100e-9), width(320e-15, 400e-9), width(297e-15, 100e-9),
              width(297e-15, 400e-9), width(297e-15, 250e-9), width(297e-15, 250e-9) + 5e-9,
              width(297e-15, 250e-9) - 5e-9]
    time, value = pulse_train(widths)
    return pulses(time, value, 0.6), logic_record(tmp_path / "logic.vcd")


def test_known_calibration_is_read(tmp_path):
    found, traces = calibration_run(tmp_path)
    figures = calibration_figures(found, traces, RELEASE, 100e-9)
    assert figures["cal_code"] == 9
    assert figures["cal_frames"] == 5
    assert figures["t0_count"] == 60
    assert figures["q_fc"] == pytest.approx(297, abs=0.3)
    assert figures["t0_us"] == pytest.approx(T0 * 1e6, abs=0.005)
    lit = width(297e-15, 250e-9) * 1e6
    assert [figures[f"pw250_{index}_us"] for index in (1, 2, 3)] == pytest.approx([lit, lit + 0.005, lit - 0.005],
                                                                                   abs=0.002)


def test_done_that_never_rises_fails(tmp_path):
    found, traces = calibration_run(tmp_path, done_frame=None)
    with pytest.raises(LogicError, match="done never rose"):
        calibration_figures(found, traces, RELEASE, 100e-9)


def test_too_few_lit_pulses_fail(tmp_path):
    found, traces = calibration_run(tmp_path)
    with pytest.raises(LogicError, match="2 pulses after done"):
        calibration_figures(found[:-1], traces, RELEASE, 100e-9)


def test_bus_is_read_most_significant_first(tmp_path):
    write_vcd(tmp_path / "logic.vcd", code_changes(1e-6, 0b10110, "trim") + code_changes(1e-6, 0x3c, "t0_count"))
    traces = logic_record(tmp_path / "logic.vcd")
    assert bus(traces, [f"trim{bit}" for bit in range(4, -1, -1)], 2e-6) == 0b10110
    assert bus(traces, [f"t0_count{bit}" for bit in range(7, -1, -1)], 2e-6) == 0x3c
    assert bus(traces, [f"trim{bit}" for bit in range(4, -1, -1)], 0.5e-6) == 0


def test_unknown_bit_fails(tmp_path):
    write_vcd(tmp_path / "logic.vcd", [(1e-6, "trim2", "x")])
    traces = logic_record(tmp_path / "logic.vcd")
    with pytest.raises(LogicError, match="trim2 unknown"):
        bus(traces, [f"trim{bit}" for bit in range(4, -1, -1)], 2e-6)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        logic_record(tmp_path / "logic.vcd")


def test_truncated_record_fails(tmp_path):
    write_vcd(tmp_path / "logic.vcd", [])
    text = (tmp_path / "logic.vcd").read_text()
    (tmp_path / "logic.vcd").write_text(text[:text.index("$enddefinitions")])
    with pytest.raises(WaveformError, match="truncated"):
        logic_record(tmp_path / "logic.vcd")


def test_garbled_record_fails(tmp_path):
    write_vcd(tmp_path / "logic.vcd", [(1e-6, "done", 1)])
    path = tmp_path / "logic.vcd"
    path.write_text(path.read_text().replace("#1000000", "#1e6"))
    with pytest.raises(WaveformError, match="garbled time"):
        logic_record(path)
    write_vcd(path, [(1e-6, "done", 1)])
    path.write_text(path.read_text() + "7?\n")
    with pytest.raises(WaveformError, match="garbled value"):
        logic_record(path)


def test_deck_ports_match_the_wrapper_vectors():
    text = (ROOT / "cosim/biglum_cal_cosim.sv").read_text()
    widths = {name: int(high) + 1 for high, name in re.findall(r"\[(\d+):0\]\s+(inputs|outputs)", text)}
    assert widths == {"inputs": len(LOGIC_INPUTS), "outputs": len(LOGIC_OUTPUTS)}


def test_window_starts_in_a_low_half_before_the_release():
    for release, start in [(1e-3, 0.985e-3), (1.005e-3, 0.985e-3), (1.015e-3, 1.005e-3), (20e-6, 5e-6)]:
        stop, window = timing(release, FRAME, 17)
        assert window == pytest.approx(start, rel=1e-9)
        assert stop == pytest.approx(release + 17 * FRAME + FRAME / 4, rel=1e-9)
