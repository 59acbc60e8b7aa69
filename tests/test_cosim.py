import os
import re
import stat

import pytest

from biglum import cosim
from biglum.cosim import (LOGIC_INPUTS, LOGIC_OUTPUTS, RECORDED, ROOT, LogicError, bus,
                          channel_waveform, check_calibrated, clock_start, clock_stimulus, deck, done_figures,
                          logic_record, ngspice_errors, pulse_figures, release_lag, run_ngspice, timing)
from biglum.fit import WaveformError
from waveforms import FRAME, T0, pulse_train, trip_train, write_wrdata

RELEASE = 0.1e-6
PICO = 1e-12


def calibration_figures(found, trip_rises, traces, release, unit_current):
    """The figures in the order that biglum.cosim's main reports them, failing as it does."""
    done, figures = done_figures(traces, release)
    check_calibrated(figures)
    return figures | pulse_figures(found, trip_rises, traces, done, figures["cal_code"], unit_current)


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


# pulse_train's pw crosses half the supply 1 ns after each middle of a frame
PW_LAG = 1.5e-9


def calibration_run(tmp_path, done_frame=5, untripped=(0,), failed=(), release_lag=PW_LAG):
    """A dark frame that fclk ends, two pulse pairs (code 16 at 320 fC, then code 9 at 297 fC), done, then three
    frames at 250 nA, each pulse started by release."""
    changes = [(RELEASE, "rst_n", 1), (1e-9, "busy", 1)] + code_changes(1e-9, 16, "trim")
    for frame in range(9):
        changes += [((frame + 0.5) * FRAME - 50e-9, "fclk", 1), ((frame + 1) * FRAME - 50e-9, "fclk", 0)]
        changes += [((frame + 0.5) * FRAME + 1e-9 - release_lag, "release", 1), ((frame + 1) * FRAME + 10e-9, "release", 0)]
    changes += [(1 * FRAME, "cal1", 1), (2 * FRAME, "cal1", 0), (2 * FRAME, "cal4", 1),
                (3 * FRAME, "cal4", 0), (3 * FRAME, "cal1", 1), (4 * FRAME, "cal1", 0), (4 * FRAME, "cal4", 1)]
    changes += code_changes(3 * FRAME, 9, "trim")
    if done_frame is not None:
        changes += [(done_frame * FRAME, "cal4", 0), (done_frame * FRAME, "busy", 0), (done_frame * FRAME, "done", 1)]
        changes += code_changes(done_frame * FRAME, 60, "t0_count")
    changes += list(failed)
    write_vcd(tmp_path / "logic.vcd", changes)

    widths = [9.8e-6, width(320e-15, 100e-9), width(320e-15, 400e-9), width(297e-15, 100e-9),
              width(297e-15, 400e-9), width(297e-15, 250e-9), width(297e-15, 250e-9) + 5e-9,
              width(297e-15, 250e-9) - 5e-9]
    time, value = pulse_train(widths)
    tripped = [index not in untripped for index in range(len(widths))]
    write_wrdata(tmp_path / "pw.txt", time, value, trip_train(time, widths, tripped=tripped))
    found, trip_rises = channel_waveform(tmp_path / "pw.txt", 1.2)
    return found, trip_rises, logic_record(tmp_path / "logic.vcd")


def test_known_calibration_is_read(tmp_path):
    found, trip_rises, traces = calibration_run(tmp_path)
    figures = calibration_figures(found, trip_rises, traces, RELEASE, 100e-9)
    assert figures["cal_code"] == 9
    assert figures["cal_frames"] == 5
    assert figures["done_us"] == pytest.approx(5 * FRAME * 1e6)
    assert figures["t0_count"] == 60
    assert figures["failed"] == 0
    assert figures["q_fc"] == pytest.approx(297, abs=0.3)
    assert figures["t0_us"] == pytest.approx(T0 * 1e6, abs=0.005)
    lit = width(297e-15, 250e-9) * 1e6
    assert [figures[f"pw250_{index}_us"] for index in (1, 2, 3)] == pytest.approx([lit, lit + 0.005, lit - 0.005],
                                                                                   abs=0.002)


def test_pw_follows_release(tmp_path):
    found, _, traces = calibration_run(tmp_path)
    assert release_lag(found, traces) == pytest.approx(PW_LAG, abs=0.05e-9)
    found, _, traces = calibration_run(tmp_path, release_lag=3.5e-9)
    assert release_lag(found, traces) == pytest.approx(3.5e-9, abs=0.05e-9)


@pytest.mark.parametrize("lag", [20e-9, -1e-9])
def test_pw_without_release_just_before_it_fails(tmp_path, lag):
    found, _, traces = calibration_run(tmp_path, release_lag=lag)
    with pytest.raises(LogicError, match="without a rise of release"):
        release_lag(found, traces)


def test_done_that_never_rises_fails(tmp_path):
    found, trip_rises, traces = calibration_run(tmp_path, done_frame=None)
    with pytest.raises(LogicError, match="done never rose"):
        calibration_figures(found, trip_rises, traces, RELEASE, 100e-9)


def test_too_few_lit_pulses_fail(tmp_path):
    found, trip_rises, traces = calibration_run(tmp_path)
    with pytest.raises(LogicError, match="2 pulses after done"):
        calibration_figures(found[:-1], trip_rises, traces, RELEASE, 100e-9)


@pytest.mark.parametrize("time", [5 * FRAME, 7 * FRAME])
def test_failed_calibration_fails_the_run(tmp_path, time):
    found, trip_rises, traces = calibration_run(tmp_path, failed=[(time, "failed", 1)])
    _, figures = done_figures(traces, RELEASE)
    assert figures["failed"] == 1
    assert figures["cal_code"] == 9 and figures["t0_count"] == 60
    with pytest.raises(LogicError, match="calibration failed"):
        check_calibrated(figures)
    with pytest.raises(LogicError, match="calibration failed"):
        calibration_figures(found, trip_rises, traces, RELEASE, 100e-9)


def test_unknown_failed_fails(tmp_path):
    found, trip_rises, traces = calibration_run(tmp_path, failed=[(6 * FRAME, "failed", "x")])
    with pytest.raises(LogicError, match="failed unknown"):
        calibration_figures(found, trip_rises, traces, RELEASE, 100e-9)


@pytest.mark.parametrize("frame", [4, 6])
def test_pulse_that_fclk_ended_fails(tmp_path, frame):
    found, trip_rises, traces = calibration_run(tmp_path, untripped=(0, frame))
    with pytest.raises(WaveformError, match="without a trip"):
        calibration_figures(found, trip_rises, traces, RELEASE, 100e-9)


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
    with pytest.raises(FileNotFoundError, match="logic record missing"):
        logic_record(tmp_path / "logic.vcd")


def test_unreadable_record_fails(tmp_path):
    (tmp_path / "logic.vcd").mkdir()
    with pytest.raises(WaveformError, match="logic record unreadable"):
        logic_record(tmp_path / "logic.vcd")
    (tmp_path / "binary.vcd").write_bytes(bytes(range(128, 256)))
    with pytest.raises(WaveformError, match="logic record unreadable"):
        logic_record(tmp_path / "binary.vcd")


def test_missing_or_unreadable_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="waveform file missing"):
        channel_waveform(tmp_path / "pw.txt", 1.2)
    (tmp_path / "pw.txt").mkdir()
    with pytest.raises(WaveformError, match="waveform unreadable"):
        channel_waveform(tmp_path / "pw.txt", 1.2)


def test_waveform_without_trip_fails(tmp_path):
    time, value = pulse_train([1e-6])
    write_wrdata(tmp_path / "pw.txt", time, value)
    with pytest.raises(WaveformError, match="columns"):
        channel_waveform(tmp_path / "pw.txt", 1.2)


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


def rtl_ports():
    """biglum_cal's ports in order, as (direction, name, width), an escaped name without its backslash."""
    text = (ROOT / "rtl/biglum_cal.sv").read_text()
    header = text[text.index("module biglum_cal"):text.index(");")]
    return [(direction, name, int(high) + 1 if high else 1)
            for direction, high, name in re.findall(r"(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?\\?(\w+)", header)]


def bits(ports, direction):
    return [name if width == 1 else f"{name}{bit}" for kind, name, width in ports if kind == direction
            for bit in range(width - 1, -1, -1)]


def test_logic_pins_follow_the_rtl_ports():
    ports = rtl_ports()
    assert bits(ports, "input") == LOGIC_INPUTS
    assert bits(ports, "output") == LOGIC_OUTPUTS


def test_wrapper_follows_the_rtl_ports():
    text = (ROOT / "cosim/biglum_cal_cosim.sv").read_text()
    inputs = sorted(re.findall(r"\.(\w+)\(inputs\[(\d+)\]\)", text), key=lambda pin: -int(pin[1]))
    assert [name for name, _ in inputs] == LOGIC_INPUTS
    assert re.search(r"input\s+logic\s+\[(\d+):0\]\s+inputs", text).group(1) == str(len(LOGIC_INPUTS) - 1)
    concatenation = re.search(r"assign outputs = \{([^}]*)\}", text).group(1)
    outputs = re.findall(r"calibration\.\\?(\w+)", concatenation)
    assert outputs == [name for direction, name, _ in rtl_ports() if direction == "output"]


def test_stderr_errors_fail_the_run(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    script = fake / "ngspice"
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    cases = {"echo 'doAnalyses: TRAN:  Timestep too small; trouble with node \"vcm\"' >&2": "Timestep too small",
             "echo 'Error: no such vector pw' >&2": "no such vector",
             "echo 'error on line 12' ; exit 0": "error on line 12",
             "exit 1": "exit status 1"}
    for body, reason in cases.items():
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        with pytest.raises(RuntimeError, match=reason):
            run_ngspice(tmp_path, "run.sp")
    script.write_text("#!/bin/sh\necho 'XSPICE time is behind vtime' >&2\necho done\n")
    assert run_ngspice(tmp_path, "run.sp") >= 0
    assert (tmp_path / "run.err").read_text().startswith("XSPICE")


def test_error_lines_are_found_on_either_stream():
    assert ngspice_errors("", "Warning: ignored\ndoAnalyses: TRAN:  Timestep too small; time = 1e-3\n") == [
        "doAnalyses: TRAN:  Timestep too small; time = 1e-3"]
    assert ngspice_errors("Error: unknown model\n", "") == ["Error: unknown model"]
    assert ngspice_errors("Note: no errors\n", "run simulation(s) done\n") == []


def stimulus_events(text):
    rows = [line.split() for line in text.splitlines()]
    return [(float(time), clk, rst_n) for time, clk, rst_n in rows]


def test_clock_has_exact_edges_and_rst_n_releases_once():
    release, period, count_period = 250e-6, FRAME, 20e-9
    start = clock_start(release, period, count_period)
    stop, _ = timing(release, period, 17)
    events = stimulus_events(clock_stimulus(start, stop, count_period, release))
    assert events[0] == (0, "0s", "0s")
    times = [time for time, _, _ in events]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))

    clock = [(time, clk) for (time, clk, _), (_, before, _) in zip(events[1:], events) if clk != before]
    assert clock[0] == (pytest.approx(release - period + count_period / 4, abs=1e-15), "1s")
    assert [state for _, state in clock] == ["1s", "0s"] * (len(clock) // 2) + ["1s"] * (len(clock) % 2)
    assert max(abs(later - earlier - count_period / 2) for (earlier, _), (later, _) in zip(clock, clock[1:])) < 1e-15
    assert clock[-1][0] < stop <= clock[-1][0] + count_period / 2

    released = [time for (time, _, rst_n), (_, _, before) in zip(events[1:], events) if rst_n != before]
    assert released == [pytest.approx(release, abs=1e-15)]
    assert min(abs(time - release) for time, _ in clock) == pytest.approx(count_period / 4, abs=1e-15)


def test_clock_starts_after_time_zero_for_an_early_release():
    start = clock_start(5e-6, FRAME, 20e-9)
    events = stimulus_events(clock_stimulus(start, 10e-6, 20e-9, 5e-6))
    assert events[1][0] == pytest.approx(5e-9)


def test_deck_feeds_clk_digitally_and_steers_with_kit_buffer_edges(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    text = deck(tmp_path / "logic.so", tmp_path / "clock.txt", 600e-6, 245e-6, True)
    assert not re.search(r"(^|\s)clk(\s|$)", text, re.M)
    assert re.search(r"^aclock \[clk_d rst_n_d\] clock$", text, re.M)
    assert f'd_source(input_file="{tmp_path / "clock.txt"}")' in text
    assert re.search(r"^asense \[fclk pw_load\] \[fclk_d pw_d\] sense$", text, re.M)
    assert re.search(rf"^alogic \[{' '.join(f'{name}_d' for name in LOGIC_INPUTS)}\] \[[^]]*\] biglum_cal$", text,
                     re.M)
    pins = " ".join(cosim.STEERING)
    assert re.search(rf"^adrive \[{' '.join(f'{name}_d' for name in cosim.STEERING)} done_d\] \[{pins} led\] drive$",
                     text, re.M)
    assert re.search(r"^arelease \[release_d\] \[release\] release_drive$", text, re.M)
    assert "t_rise=1.88625e-10 t_fall=1.07625e-10" in text
    assert re.search(r"^xdut vdd 0 in vcm vth iref fclk release cal1 cal4 trim0 trim1 trim2 trim3 trim4 pw biglum$",
                     text, re.M)
    assert "t_rise=4.25e-11 t_fall=3.5625e-11" in text
    assert "_source vbench 0 sg13g2_buf_1" not in text
    assert "save v(pw) v(xdut.trip)" in text and "set num_threads=1" in text
    assert text.index("set numdgt=15") < text.index("wrdata pw.txt")


def test_window_starts_in_a_low_half_before_the_release():
    for release, start in [(1e-3, 0.985e-3), (1.005e-3, 0.985e-3), (1.015e-3, 1.005e-3), (20e-6, 5e-6)]:
        stop, window = timing(release, FRAME, 17)
        assert window == pytest.approx(start, rel=1e-9)
        assert stop == pytest.approx(release + 17 * FRAME + FRAME / 4, rel=1e-9)


@pytest.mark.parametrize("failed", [(), ((7 * FRAME, "failed", 1),)])
def test_run_reports_its_figures_and_fails_on_failed(tmp_path, monkeypatch, capsys, failed):
    calibration_run(tmp_path, failed=failed)
    monkeypatch.setattr(cosim, "simulate", lambda *arguments: {"build_cpu_s": 20.0, "cpu_s": 300.0})
    monkeypatch.setattr("sys.argv", ["biglum.cosim"])
    for name, value in {"DIR": tmp_path, "RESET_RELEASE": RELEASE, "VDD": 1.2, "IREF": 100e-9}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    if failed:
        with pytest.raises(LogicError, match="calibration failed"):
            cosim.main()
    else:
        cosim.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["cpu_s"] == "300" and printed["failed"] == ("1" if failed else "0")
    assert printed["cal_code"] == "9" and printed["t0_count"] == "60"
    assert ("q_fc" in printed) == (not failed)
    assert float(printed["pw_after_release_ns"]) == pytest.approx(PW_LAG * 1e9, abs=0.05)
