import numpy as np
import pytest

from biglum.fit import WaveformError, fit_q_t0, load_columns, pulses, q_from_pair
from waveforms import CURRENTS, FRAME, Q, T0, pulse_train, write_wrdata


def test_known_q_and_t0_recovered():
    widths = [Q / current + T0 for current in CURRENTS]
    time, value = pulse_train(widths)
    found = pulses(time, value, 0.6)
    assert len(found) == len(CURRENTS)
    fit = fit_q_t0(CURRENTS, [pulse.width for pulse in found])
    assert fit.q == pytest.approx(Q, rel=1e-3)
    assert fit.t0 == pytest.approx(T0, abs=5e-9)
    assert np.max(np.abs(fit.residual_pct)) < 0.05


def test_width_is_rise_to_fall():
    time, value = pulse_train([3e-6])
    (pulse,) = pulses(time, value, 0.6)
    assert pulse.width == pytest.approx(3e-6, abs=2e-9)
    assert pulse.start == pytest.approx(FRAME / 2 + 1e-9, abs=2e-9)


def test_residual_reports_a_known_error():
    widths = np.array([Q / current + T0 for current in CURRENTS])
    widths[0] *= 1.02
    fit = fit_q_t0(CURRENTS, widths)
    assert fit.residual_pct[0] > 1.0
    assert np.argmax(np.abs(fit.residual_pct)) == 0


def test_pair_gives_q_and_t0():
    q, t0 = q_from_pair(100e-9, Q / 100e-9 + T0, 400e-9, Q / 400e-9 + T0)
    assert q == pytest.approx(Q, rel=1e-9)
    assert t0 == pytest.approx(T0, rel=1e-9)


def test_pair_is_the_same_in_either_order():
    first = q_from_pair(100e-9, 3.7e-6, 400e-9, 1.35e-6)
    second = q_from_pair(400e-9, 1.35e-6, 100e-9, 3.7e-6)
    assert first == pytest.approx(second, rel=1e-12)


def test_fit_is_the_same_in_either_order():
    widths = [Q / current + T0 + 5e-9 * k for k, current in enumerate(CURRENTS)]
    forward = fit_q_t0(CURRENTS, widths)
    backward = fit_q_t0(CURRENTS[::-1], widths[::-1])
    assert forward.q == pytest.approx(backward.q, rel=1e-12)
    assert forward.t0 == pytest.approx(backward.t0, rel=1e-9)


def test_truncated_waveform_fails():
    time, value = pulse_train([Q / 50e-9 + T0])
    cut = time < FRAME / 2 + 2e-6
    with pytest.raises(WaveformError, match="truncated"):
        pulses(time[cut], value[cut], 0.6)


def test_waveform_starting_high_fails():
    time, value = pulse_train([Q / 50e-9 + T0])
    cut = time > FRAME / 2 + 1e-6
    with pytest.raises(WaveformError):
        pulses(time[cut], value[cut], 0.6)


def test_file_round_trip(tmp_path):
    time, value = pulse_train([2e-6, 1e-6])
    current = np.full_like(time, 1e-7)
    path = tmp_path / "pw.txt"
    write_wrdata(path, time, value, current)
    read_time, vectors = load_columns(path, ["pw", "ipd"])
    assert np.allclose(read_time, time)
    assert [round(p.width * 1e9) for p in pulses(read_time, vectors["pw"], 0.6)] == [2000, 1000]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        load_columns(tmp_path / "absent.txt", ["pw"])


@pytest.mark.parametrize("text", ["", "0 0\n1e-9 garbage\n", "0 0 1\n1 0 1\n", "0 0\n0 1\n", "0 nan\n1 0\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        load_columns(path, ["pw"])


@pytest.mark.parametrize("currents, widths", [([1e-7], [1e-6]), ([1e-7, 1e-7], [1e-6, 1e-6]), ([1e-7, -2e-7], [1e-6, 1e-6])])
def test_fit_rejects_bad_input(currents, widths):
    with pytest.raises(ValueError):
        fit_q_t0(currents, widths)


NAN = float("nan")
INF = float("inf")


@pytest.mark.parametrize("currents, widths", [
    ([1e-7, 4e-7], [NAN, 1.35e-6]),
    ([1e-7, 4e-7], [3.7e-6, INF]),
    ([NAN, 4e-7], [3.7e-6, 1.35e-6]),
    ([1e-7, INF], [3.7e-6, 1.35e-6]),
])
def test_fit_refuses_non_finite_input(currents, widths):
    with pytest.raises(ValueError, match="finite"):
        fit_q_t0(currents, widths)


@pytest.mark.parametrize("pair", [
    (1e-7, NAN, 4e-7, 1.35e-6),
    (1e-7, 3.7e-6, 4e-7, INF),
    (NAN, 3.7e-6, 4e-7, 1.35e-6),
    (1e-7, 3.7e-6, INF, 1.35e-6),
])
def test_pair_refuses_non_finite_input(pair):
    with pytest.raises(ValueError, match="finite"):
        q_from_pair(*pair)
