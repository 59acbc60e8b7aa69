"""Shared reading of a bench run: its folder, corner parameters and the pw waveform."""
import os
import sys
from pathlib import Path

from biglum.fit import WaveformError, load_columns, pulses, rises, tripped


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set; run this through signoff")
    return Path(folder)


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise RuntimeError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def frame_pulses(path, columns, count, vdd, untripped=()):
    """The pw pulses of a run, one in each frame's high half, and the waveforms they came from. columns
    must hold pw and trip. A width counts only if the comparator's trip rose inside it, because a pulse
    that fclk's fall ended says nothing of Q; the pulses listed in untripped may end with fclk."""
    if "trip" not in columns:
        raise ValueError("the pulse check needs the trip waveform")
    time, vectors = load_columns(path, columns)
    found = pulses(time, vectors["pw"], vdd / 2)
    if len(found) != count:
        raise WaveformError(f"{path}: {len(found)} pw pulses, expected {count}")
    period = 1 / parameter("f_frame")
    trip_rises = rises(time, vectors["trip"], vdd / 2)
    for frame, pulse in enumerate(found):
        phase = pulse.start - frame * period
        if not 0.5 * period < phase < period:
            raise WaveformError(f"{path}: pulse {frame + 1} starts at {pulse.start:.4g} s, outside its frame's high half")
        if not tripped(pulse, trip_rises) and frame not in untripped:
            raise WaveformError(f"{path}: pulse {frame + 1} ended at {pulse.end:.4g} s without a trip")
    return found, time, vectors


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(function, *errors):
    try:
        function()
    except (OSError, ValueError, RuntimeError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
