import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

Q = 300e-15
T0 = 0.6e-6
FRAME = 20e-6
CURRENTS = [50e-9, 100e-9, 150e-9, 200e-9, 250e-9, 300e-9, 400e-9, 500e-9]


def pulse_train(widths, vdd=1.2, edge=2e-9, step=1e-9):
    """pw pulses that rise at the middle of each frame, with finite edges."""
    time = np.arange(0, FRAME * len(widths), step)
    value = np.zeros_like(time)
    for k, width in enumerate(widths):
        start = k * FRAME + FRAME / 2
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        value = value + vdd * (rise - fall)
    return time, value


def trip_train(time, widths, vdd=1.2, lead=3e-9, hold=100e-9, tripped=None):
    """The comparator's trip for pulse_train: it rises lead before each pulse ends and falls hold later.
    A pulse whose entry in tripped is False has no trip, as when fclk ends it."""
    value = np.zeros_like(time)
    for k, width in enumerate(widths):
        if tripped is not None and not tripped[k]:
            continue
        end = k * FRAME + FRAME / 2 + width
        value[(time >= end - lead) & (time < end + hold)] = vdd
    return value


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def run_post(module, folder, *arguments, **corner):
    """Run a bench post on a folder as signoff would, with the corner's parameters, and read its figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    environment.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in corner.items()})
    run = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return run, figures
