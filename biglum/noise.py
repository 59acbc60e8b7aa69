"""Post of the noise bench: rms noise at out at the decision, from the spectra that the deck writes."""
import numpy as np

from biglum.bench import main_guard, parameter, report, run_folder
from biglum.fit import WaveformError, load_columns

Q = 300e-15
PULSES = {"50": 50e-9, "100": 100e-9, "400": 400e-9}
POINTS_PER_DECADE = 400
POINTS_PER_RIPPLE = 32
OPERATING_NODES = ("out_integrate", "in_integrate", "out_reset", "in_reset")
OPERATING_TOLERANCE = 0.05


def load_spectrum(path, name="density"):
    """A frequency and a positive value per row, as ngspice wrdata writes them."""
    frequency, vectors = load_columns(path, [name])
    value = vectors[name]
    if len(frequency) < 10:
        raise WaveformError(f"{path}: {len(frequency)} points, too few for a spectrum")
    if frequency[0] <= 0:
        raise WaveformError(f"{path}: frequencies must be positive")
    if np.any(value <= 0):
        raise WaveformError(f"{path}: values must be positive")
    return frequency, value


def check_operating_point(path):
    """Both copies must sit at vcm, or their spectra describe another circuit."""
    if not path.exists():
        raise FileNotFoundError(f"{path}: operating point missing")
    try:
        row = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: not a table of numbers ({error})") from None
    if row.shape != (1, len(OPERATING_NODES) + 2):
        raise WaveformError(f"{path}: expected one row of {len(OPERATING_NODES) + 2} columns")
    if not np.all(np.isfinite(row)):
        raise WaveformError(f"{path}: non-finite values")
    vcm = row[0, -1]
    for name, value in zip(OPERATING_NODES, row[0, 1:-1]):
        if abs(value - vcm) > OPERATING_TOLERANCE:
            raise WaveformError(f"{path}: {name} sits at {value:.4g} V, not at vcm ({vcm:.4g} V)")


def loop_bandwidth(frequency, gain):
    """First frequency above the peak where the gain falls 3 dB below it, log-interpolated."""
    peak = int(np.argmax(gain))
    level = gain[peak] / np.sqrt(2)
    below = np.flatnonzero(gain[peak:] < level)
    if len(below) == 0:
        raise WaveformError("the loop gain never falls 3 dB below its peak")
    k = peak + below[0]
    fraction = np.log(gain[k - 1] / level) / np.log(gain[k - 1] / gain[k])
    return float(np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1])))


def band_power(frequency, density, weight, ripple_period=None):
    """Integral of density^2 times weight(f) over the spectrum's range.

    Between points the power follows a power law, which is exact for white and 1/f noise. Where the weight
    oscillates with period ripple_period in f, the grid is also linear and fine enough to follow it.
    """
    low, high = frequency[0], frequency[-1]
    decades = np.log10(high / low)
    grid = np.geomspace(low, high, max(int(decades * POINTS_PER_DECADE), 2))
    if ripple_period is not None:
        step = ripple_period / POINTS_PER_RIPPLE
        grid = np.union1d(grid, np.arange(low, high, step))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density**2)))
    return float(np.trapezoid(power * weight(grid), grid))


def ramp_variance(frequency, density, length):
    """Variance of the difference of the noise across a ramp of the given length."""
    def weight(f):
        return 2 * (1 - np.cos(2 * np.pi * f * length))
    return band_power(frequency, density, weight, ripple_period=1 / length)


def reset_variance(frequency, density, corner):
    """Variance of the noise above a first-order high-pass at the corner frequency."""
    def weight(f):
        ratio = (f / corner) ** 2
        return ratio / (1 + ratio)
    return band_power(frequency, density, weight)


def estimate(ramp, reset, loop, cpd, swing):
    """Figures in mV (and kHz, % and ns) from the three spectra. The reset term is the same for every pulse."""
    bandwidth = loop_bandwidth(*loop)
    cf = Q / swing
    reset_v = cpd / cf * np.sqrt(reset_variance(*reset, bandwidth))
    figures = {"loop_bandwidth_khz": bandwidth / 1e3, "reset_mv": reset_v * 1e3}
    totals = {}
    for name, current in PULSES.items():
        ramp_v = np.sqrt(ramp_variance(*ramp, Q / current))
        totals[name] = np.hypot(reset_v, ramp_v)
        figures[f"ramp_{name}_mv"] = ramp_v * 1e3
        figures[f"total_{name}_mv"] = totals[name] * 1e3
    figures["total_mv"] = max(totals["100"], totals["400"]) * 1e3
    figures["jitter_pct"] = 100 * totals["50"] / swing
    figures["jitter_ns"] = 1e9 * totals["50"] / swing * Q / PULSES["50"]
    return figures


def main():
    folder = run_folder()
    check_operating_point(folder / "operating.txt")
    ramp = load_spectrum(folder / "ramp.txt")
    reset = load_spectrum(folder / "reset.txt")
    loop = load_spectrum(folder / "loop.txt", "gain")
    swing = parameter("vth") - parameter("vcm")
    figures = estimate(ramp, reset, loop, parameter("cpd"), swing)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise WaveformError(f"{name} is not finite")
    report(figures)


if __name__ == "__main__":
    main_guard(main)
