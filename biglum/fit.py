"""Pulse widths from a pw waveform, and the fit PW = Q/I + t0."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def load_columns(path, columns):
    """Read an ngspice wrdata file: one (time, value) pair of columns for each vector."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: waveform file missing")
    if path.stat().st_size == 0:
        raise WaveformError(f"{path}: empty waveform")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: not a table of numbers ({error})") from None
    if data.size == 0:
        raise WaveformError(f"{path}: empty waveform")
    if data.shape[1] != 2 * len(columns):
        raise WaveformError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)} for {columns}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    time = data[:, 0]
    for k in range(1, len(columns)):
        if not np.array_equal(data[:, 2 * k], time):
            raise WaveformError(f"{path}: vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time is not strictly increasing")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


def crossings(time, value, level):
    """Times where value crosses level, linearly interpolated, with +1 for rising and -1 for falling."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


@dataclass
class Pulse:
    start: float
    end: float

    @property
    def width(self):
        return self.end - self.start


def pulses(time, value, level):
    """Every whole high pulse. A waveform that starts high or ends high has been cut, which is an error."""
    if value[0] > level:
        raise WaveformError("waveform starts inside a pulse")
    if value[-1] > level:
        raise WaveformError(f"waveform truncated: pulse still high at {time[-1]:.4g} s")
    times, sense = crossings(time, value, level)
    if len(times) % 2 or np.any(sense[0::2] != 1) or np.any(sense[1::2] != -1):
        raise WaveformError("pulse edges do not alternate rise and fall")
    return [Pulse(rise, fall) for rise, fall in zip(times[0::2], times[1::2])]


def rises(time, value, level):
    """Times where value rises through level."""
    times, sense = crossings(time, value, level)
    return times[sense == 1]


def tripped(pulse, trip_rises):
    """True where the comparator's trip rose inside the pulse, so that the trip and not fclk ended it."""
    return bool(np.any((trip_rises > pulse.start) & (trip_rises <= pulse.end)))


def mean_between(time, value, start, end):
    """Mean of a waveform over [start, end], by the trapezoid rule on the samples inside."""
    inside = (time >= start) & (time <= end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (end - start))


@dataclass
class Fit:
    q: float
    t0: float
    currents: np.ndarray
    widths: np.ndarray

    @property
    def model(self):
        return self.q / self.currents + self.t0

    @property
    def residual_pct(self):
        return 100 * (self.widths - self.model) / self.widths


def fit_q_t0(currents, widths):
    """Least squares of PW = Q/I + t0, each point weighted by 1/PW so that errors count relative to PW."""
    currents = np.asarray(currents, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if currents.shape != widths.shape or currents.ndim != 1:
        raise ValueError("currents and widths must be two lists of one length")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(widths))):
        raise ValueError(f"currents and widths must be finite, got {currents.tolist()} and {widths.tolist()}")
    if len(np.unique(np.round(currents, 12))) < 2:
        raise ValueError("the fit needs at least two different currents")
    if np.any(currents <= 0) or np.any(widths <= 0):
        raise ValueError("currents and widths must be positive")
    weight = 1 / widths
    design = np.column_stack((1 / currents, np.ones_like(currents))) * weight[:, None]
    (q, t0), *_ = np.linalg.lstsq(design, widths * weight, rcond=None)
    return Fit(float(q), float(t0), currents, widths)


def q_from_pair(current_a, width_a, current_b, width_b):
    """Q and t0 from two pulses at unequal currents; t0 cancels in the difference."""
    if not np.all(np.isfinite([current_a, width_a, current_b, width_b])):
        raise ValueError(f"currents and widths must be finite, got {current_a}, {width_a}, {current_b} and {width_b}")
    if current_a <= 0 or current_b <= 0 or width_a <= 0 or width_b <= 0:
        raise ValueError("currents and widths must be positive")
    if np.isclose(current_a, current_b, rtol=1e-6):
        raise ValueError("a pulse pair needs two different currents")
    q = (width_a - width_b) / (1 / current_a - 1 / current_b)
    t0 = (width_a * current_a - width_b * current_b) / (current_a - current_b)
    return float(q), float(t0)
