import re
import tomllib

import numpy as np
import pytest

import waveforms
from waveforms import FRAME, Q, ROOT, T0, pulse_train, trip_train, write_wrdata

LINEARITY_CURRENTS = [50e-9, 100e-9, 150e-9, 200e-9, 250e-9, 300e-9, 400e-9, 500e-9, 50e-9]


def run_post(module, folder, *arguments):
    return waveforms.run_post(module, folder, *arguments, vdd=1.2, f_frame=50000, iref=1e-7)


def test_trim_post_reads_each_pair(tmp_path):
    charges = [255e-15, 310e-15, 364e-15]
    widths = []
    for charge in charges:
        widths += [charge / 100e-9 + T0, charge / 400e-9 + T0]
    time, value = pulse_train(widths)
    write_wrdata(tmp_path / "pw.txt", time, value, trip_train(time, widths))
    run, figures = run_post("biglum.trim", tmp_path)
    assert run.returncode == 0, run.stderr
    for code, charge in zip((0, 16, 31), charges):
        assert figures[f"q_code{code}_fc"] == pytest.approx(charge * 1e15, rel=2e-3)
        assert figures[f"t0_code{code}_us"] == pytest.approx(T0 * 1e6, abs=0.01)


def test_trim_post_reads_one_pair_at_the_code_given(tmp_path):
    widths = [330e-15 / 100e-9 + T0, 330e-15 / 400e-9 + T0]
    time, value = pulse_train(widths)
    write_wrdata(tmp_path / "pw.txt", time, value, trip_train(time, widths))
    run, figures = run_post("biglum.trim", tmp_path, "31")
    assert run.returncode == 0, run.stderr
    assert sorted(figures) == ["q_code31_fc", "t0_code31_us"]
    assert figures["q_code31_fc"] == pytest.approx(330, rel=2e-3)
    assert figures["t0_code31_us"] == pytest.approx(T0 * 1e6, abs=0.01)


def test_trim_post_refuses_a_code_with_the_wrong_pulse_count(tmp_path):
    widths = [Q / 100e-9 + T0, Q / 400e-9 + T0] * 3
    time, value = pulse_train(widths)
    write_wrdata(tmp_path / "pw.txt", time, value, trip_train(time, widths))
    run, figures = run_post("biglum.trim", tmp_path, "0")
    assert run.returncode == 1
    assert "6 pw pulses, expected 2" in run.stderr
    assert not figures


@pytest.mark.parametrize("arguments", [("32",), ("-1",), ("0", "0"), ("x",)])
def test_trim_post_refuses_a_bad_code(tmp_path, arguments):
    widths = [Q / 100e-9 + T0, Q / 400e-9 + T0]
    time, value = pulse_train(widths)
    write_wrdata(tmp_path / "pw.txt", time, value, trip_train(time, widths))
    run, figures = run_post("biglum.trim", tmp_path, *arguments)
    assert run.returncode == 1
    assert not figures


def test_linearity_post_fits_the_sweep(tmp_path):
    widths = [Q / current + T0 for current in LINEARITY_CURRENTS]
    time, value = pulse_train(widths)
    current = np.array([LINEARITY_CURRENTS[min(int(t // FRAME), len(widths) - 1)] for t in time])
    write_wrdata(tmp_path / "pw.txt", time, value, trip_train(time, widths), current)
    run, figures = run_post("biglum.linearity", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["q_fit_fc"] == pytest.approx(Q * 1e15, rel=2e-3)
    assert figures["t0_us"] == pytest.approx(T0 * 1e6, abs=0.01)
    assert figures["resid_max_pct"] < 0.1
    assert figures["repeat_pct"] == pytest.approx(0, abs=0.05)


def test_post_fails_on_a_missing_pulse(tmp_path):
    widths = [Q / 100e-9 + T0, Q / 400e-9 + T0] * 2
    time, value = pulse_train(widths)
    write_wrdata(tmp_path / "pw.txt", time, value, trip_train(time, widths))
    run, figures = run_post("biglum.trim", tmp_path)
    assert run.returncode == 1
    assert "4 pw pulses, expected 6" in run.stderr
    assert not figures


def test_post_fails_on_a_pulse_outside_its_frame(tmp_path):
    widths = [Q / 100e-9 + T0, Q / 400e-9 + T0] * 3
    time, value = pulse_train(widths)
    shifted = np.interp(time + FRAME / 4, time, value, right=0)
    write_wrdata(tmp_path / "pw.txt", time, shifted, np.interp(time + FRAME / 4, time, trip_train(time, widths), right=0))
    run, _ = run_post("biglum.trim", tmp_path)
    assert run.returncode == 1
    assert "outside its frame's high half" in run.stderr


def test_post_fails_on_a_truncated_run(tmp_path):
    widths = [Q / current + T0 for current in LINEARITY_CURRENTS]
    time, value = pulse_train(widths)
    keep = time < 8 * FRAME + FRAME / 2 + 3e-6
    trip = trip_train(time, widths)
    write_wrdata(tmp_path / "pw.txt", time[keep], value[keep], trip[keep], np.full(keep.sum(), 5e-8))
    run, figures = run_post("biglum.linearity", tmp_path)
    assert run.returncode == 1
    assert "truncated" in run.stderr
    assert not figures


def test_post_fails_on_a_pulse_that_fclk_ended(tmp_path):
    widths = [Q / 100e-9 + T0, Q / 400e-9 + T0] * 3
    widths[3] = FRAME / 2
    time, value = pulse_train(widths)
    trip = trip_train(time, widths, tripped=[True, True, True, False, True, True])
    write_wrdata(tmp_path / "pw.txt", time, value, trip)
    run, figures = run_post("biglum.trim", tmp_path)
    assert run.returncode == 1
    assert "pulse 4 ended" in run.stderr and "without a trip" in run.stderr
    assert not figures


def test_post_fails_on_a_trip_after_the_pulse(tmp_path):
    widths = [Q / 100e-9 + T0, Q / 400e-9 + T0] * 3
    time, value = pulse_train(widths)
    late = trip_train(time, [width + 50e-9 for width in widths])
    write_wrdata(tmp_path / "pw.txt", time, value, late)
    run, _ = run_post("biglum.trim", tmp_path)
    assert run.returncode == 1
    assert "pulse 1 ended" in run.stderr and "without a trip" in run.stderr


def test_post_fails_without_its_waveform(tmp_path):
    run, _ = run_post("biglum.trim", tmp_path)
    assert run.returncode == 1
    assert "missing" in run.stderr


def test_startup_post_times_the_slowest_line(tmp_path):
    time = np.linspace(0, 3e-3, 30001)
    reference = 0.3 * (1 - np.exp(-time / 20e-6))
    positive = 0.7 * (1 - np.exp(-time / 10e-6))
    negative = 0.5 * (1 - np.exp(-time / 10e-6))
    write_wrdata(tmp_path / "startup.txt", time, reference, positive, negative, reference)
    run, figures = run_post("biglum.startup", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["settle_iref_us"] == pytest.approx(20 * np.log(0.3 / 0.1e-3), rel=2e-3)
    assert figures["settle_us"] == figures["settle_iref_us"]


def test_each_short_trim_deck_sets_the_code_that_its_post_reads():
    with open(ROOT / "signoff/biglum.toml", "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    short = {name: bench for name, bench in benches.items() if name.startswith("trim_code")}
    assert sorted(short) == ["trim_code0", "trim_code16", "trim_code31"]
    for name, bench in short.items():
        code = int(name.removeprefix("trim_code"))
        assert bench["post"] == f"python3 -m biglum.trim {code}"
        deck = (ROOT / bench["deck"]).read_text()
        levels = dict(re.findall(r"(?m)^vtrim(\d) trim\d_source 0 (\S+)$", deck))
        assert sorted(levels) == ["0", "1", "2", "3", "4"]
        assert sum(1 << int(bit) for bit, level in levels.items() if level == "{vdd}") == code
        assert all(level in ("0", "{vdd}") for level in levels.values())
