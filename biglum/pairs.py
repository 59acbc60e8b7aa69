"""Pulse pairs on the whole channel, steered from the mirror as calibration does, for the command benches."""
import os
import subprocess
import tomllib
from pathlib import Path

from biglum.bench import frame_pulses, parameter, run_folder

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SETTLE_US = 5.0
PULSE_TAIL_US = 3.0


def spice_options():
    with open(ROOT / "signoff/biglum.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run this through signoff")
    path = Path(value)
    if not path.exists():
        raise FileNotFoundError(f"{path}: {name} missing")
    return path


def simulate(name, deck):
    """Run one deck in its own folder; a stop, an error or a failed measure is a failure."""
    folder = run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if run.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder}: {failed[0] if failed else run.returncode}")
    return folder, run.stdout


def step_source(name, levels, period_us, vdd):
    """A pwl source that takes one level a frame, moving 5 us into the frame's low half."""
    points = [f"0 {levels[0] * vdd:g}"]
    for frame in range(1, len(levels)):
        if levels[frame] != levels[frame - 1]:
            at = frame * period_us + SETTLE_US
            points.append(f"{at:g}u {levels[frame - 1] * vdd:g} {at + 0.0001:.4f}u {levels[frame] * vdd:g}")
    return f"v{name} {name}_source 0 pwl({' '.join(points)})"


def pair_stop_us(frames, period_us):
    """The end of a run whose last pulse is short: the high half of the last frame plus PULSE_TAIL_US, which
    leaves 2.4 us after the release for the 400 nA pulse."""
    return (frames - 0.5) * period_us + PULSE_TAIL_US


def pair_deck(header, netlist, codes, vdd, period_us, stop_us=None, step_ns=20):
    frames = 2 * len(codes)
    stop_us = stop_us or frames * period_us
    lines = ["biglum calibration pulse pairs",
             f".include {header}",
             f".include {netlist}",
             f".include {STDCELLS}",
             f".option {spice_options()}",
             f".include {ROOT}/cells/biglum.spice",
             f".include {ROOT}/benches/frame.inc",
             "ipd pd_sense 0 0"]
    lines.append(step_source("cal1", [1 - frame % 2 for frame in range(frames)], period_us, vdd))
    lines.append(step_source("cal4", [frame % 2 for frame in range(frames)], period_us, vdd))
    for bit in range(5):
        lines.append(step_source(f"trim{bit}", [(codes[frame // 2] >> bit) & 1 for frame in range(frames)],
                                 period_us, vdd))
    lines += [".control", "set num_threads=1", "save v(pw) v(xdut.trip)", f"tran 2n {stop_us:g}u 0 {step_ns:g}n",
              "wrdata pairs.txt v(pw) v(xdut.trip)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pairs(path, count, vdd):
    """(PW at 100 nA, PW at 400 nA) of each of count pairs, each pulse ended by the comparator's trip."""
    found, _, _ = frame_pulses(path, ["pw", "trip"], 2 * count, vdd)
    return [(found[2 * k].width, found[2 * k + 1].width) for k in range(count)]


def pair_widths(header, netlist, name, codes, vdd=None, stop_us=None, step_ns=20):
    """PW at 100 nA and at 400 nA (s) for each code, one frame each. vdd is the corner's unless the header
    that is given sets another. step_ns is the largest time step."""
    vdd = vdd or parameter("vdd")
    period_us = 1e6 / parameter("f_frame")
    folder, _ = simulate(name, pair_deck(header, netlist, codes, vdd, period_us, stop_us, step_ns))
    return read_pairs(folder / "pairs.txt", len(codes), vdd)
