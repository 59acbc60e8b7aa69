import numpy as np
import pytest

import waveforms
from biglum.fit import WaveformError
from biglum.noise import estimate, loop_bandwidth, ramp_variance, reset_variance

EULER_GAMMA = 0.5772156649015329


def log_grid(low, high, per_decade=20):
    return np.geomspace(low, high, int(round(np.log10(high / low) * per_decade)) + 1)


def lorentzian(frequency, white, corner):
    return np.sqrt(white / (1 + (frequency / corner) ** 2))


def test_white_noise_through_a_pole_matches_the_closed_form():
    frequency = log_grid(1, 1e11)
    white, corner = 1e-16, 0.7e6
    density = lorentzian(frequency, white, corner)
    for length in (0.75e-6, 3e-6, 6e-6):
        expected = white * np.pi * corner * (1 - np.exp(-2 * np.pi * corner * length))
        assert ramp_variance(frequency, density, length) == pytest.approx(expected, rel=0.01)


def test_flicker_noise_matches_the_closed_form():
    # with F T an integer, Ci(2 pi F T) is below 1e-6 and drops out
    frequency = log_grid(10, 1e8)
    scale, length = 1e-10, 3e-6
    density = np.sqrt(scale / frequency)
    expected = 2 * scale * (EULER_GAMMA + np.log(2 * np.pi * 1e8 * length))
    assert ramp_variance(frequency, density, length) == pytest.approx(expected, rel=0.01)


def test_high_pass_on_a_pole_matches_the_closed_form():
    frequency = log_grid(1, 1e13)
    white, pole, corner = 1e-16, 10e6, 0.65e6
    density = lorentzian(frequency, white, pole)
    expected = white * np.pi * pole**2 / (2 * (corner + pole))
    assert reset_variance(frequency, density, corner) == pytest.approx(expected, rel=0.01)


def test_loop_bandwidth_of_one_pole():
    frequency = log_grid(1e3, 1e9)
    gain = 29 / np.sqrt(1 + (frequency / 0.65e6) ** 2)
    assert loop_bandwidth(frequency, gain) == pytest.approx(0.65e6, rel=0.01)


def test_loop_bandwidth_needs_a_roll_off():
    frequency = log_grid(1e3, 1e5)
    with pytest.raises(WaveformError):
        loop_bandwidth(frequency, np.full_like(frequency, 29.0))


def figures_for(ramp_density):
    frequency = log_grid(10, 1e10, per_decade=200)
    loop = (frequency, 29 / np.sqrt(1 + (frequency / 0.65e6) ** 2))
    reset = (frequency, lorentzian(frequency, 1e-18, 3e6))
    return estimate((frequency, ramp_density(frequency)), reset, loop, 28e-12, 0.3)


def test_worst_pulse_is_the_long_ramp_for_white_noise():
    figures = figures_for(lambda f: lorentzian(f, 1e-13, 0.1e6))
    assert figures["total_100_mv"] > 1.2 * figures["total_400_mv"]
    assert figures["total_mv"] == figures["total_100_mv"]


def test_worst_pulse_is_the_short_ramp_for_a_band_at_its_half_period():
    # 2 (1 - cos) is 4 for the 0.75 us ramp at 667 khz and 0 for the 3 us ramp
    figures = figures_for(lambda f: np.where(np.abs(f - 1 / 1.5e-6) < 60e3, 1e-6, 1e-12))
    assert figures["total_400_mv"] > 1.2 * figures["total_100_mv"]
    assert figures["total_mv"] == figures["total_400_mv"]


def write_pairs(path, frequency, value):
    np.savetxt(path, np.column_stack([frequency, value]))


def write_bench_files(folder, operating=(0.4, 0.4, 0.4, 0.4)):
    frequency = log_grid(10, 1e10)
    write_pairs(folder / "ramp.txt", frequency, lorentzian(frequency, 1e-13, 0.65e6))
    write_pairs(folder / "reset.txt", frequency, lorentzian(frequency, 1e-18, 3e6))
    write_pairs(folder / "loop.txt", frequency, 29 / np.sqrt(1 + (frequency / 0.65e6) ** 2))
    np.savetxt(folder / "operating.txt", [[1.2, *operating, 0.4]])


def run_post(folder):
    return waveforms.run_post("biglum.noise", folder, vth=0.7, vcm=0.4, cpd=2.8e-11)


def test_post_gives_the_closed_form(tmp_path):
    write_bench_files(tmp_path)
    run, figures = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    corner = 0.65e6
    reset = 28 * np.sqrt(1e-18 * np.pi * 3e6**2 / (2 * (corner + 3e6)))
    for name, length in (("50", 6e-6), ("100", 3e-6), ("400", 0.75e-6)):
        ramp = np.sqrt(1e-13 * np.pi * corner * (1 - np.exp(-2 * np.pi * corner * length)))
        assert figures[f"ramp_{name}_mv"] == pytest.approx(ramp * 1e3, rel=0.01)
        assert figures[f"total_{name}_mv"] == pytest.approx(np.hypot(reset, ramp) * 1e3, rel=0.01)
    assert figures["reset_mv"] == pytest.approx(reset * 1e3, rel=0.01)
    assert figures["loop_bandwidth_khz"] == pytest.approx(650, rel=0.01)
    assert figures["jitter_pct"] == pytest.approx(100 * figures["total_50_mv"] * 1e-3 / 0.3, rel=1e-4)


@pytest.mark.parametrize("name", ["ramp.txt", "reset.txt", "loop.txt", "operating.txt"])
def test_post_fails_on_a_missing_file(tmp_path, name):
    write_bench_files(tmp_path)
    (tmp_path / name).unlink()
    run, figures = run_post(tmp_path)
    assert run.returncode == 1
    assert name in run.stderr
    assert "total_mv" not in figures


def test_post_fails_on_a_garbled_spectrum(tmp_path):
    write_bench_files(tmp_path)
    (tmp_path / "ramp.txt").write_text("1e3 2e-9\n1e4 nine\n")
    run, _ = run_post(tmp_path)
    assert run.returncode == 1
    assert "not a table of numbers" in run.stderr


def test_post_fails_on_a_non_finite_spectrum(tmp_path):
    write_bench_files(tmp_path)
    frequency = log_grid(10, 1e10)
    density = lorentzian(frequency, 1e-18, 3e6)
    density[40] = np.nan
    write_pairs(tmp_path / "reset.txt", frequency, density)
    run, _ = run_post(tmp_path)
    assert run.returncode == 1
    assert "non-finite" in run.stderr


def test_post_fails_when_a_copy_left_vcm(tmp_path):
    write_bench_files(tmp_path, operating=(1.2, 0.14, 0.4, 0.4))
    run, _ = run_post(tmp_path)
    assert run.returncode == 1
    assert "out_integrate" in run.stderr
