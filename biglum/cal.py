"""Calibration bench: pick the trim code from the pulse pairs at codes 0 and 31, then measure Q at that code.

Until the model exists, Q per code is taken as the straight line through the two end pairs.
"""
import os
import subprocess
import tomllib
from pathlib import Path

from biglum.bench import frame_pulses, main_guard, parameter, report, run_folder
from biglum.fit import q_from_pair

ROOT = Path(__file__).resolve().parent.parent
TARGET_FC = 300.0
TOP_CODE = 31
SETTLE_US = 5.0
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def spice_options():
    with open(ROOT / "signoff/biglum.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def step_source(name, levels, period_us, vdd):
    """A pwl source that takes one level a frame, moving 5 us into the frame's low half."""
    points = [f"0 {levels[0] * vdd:g}"]
    for frame in range(1, len(levels)):
        if levels[frame] != levels[frame - 1]:
            at = frame * period_us + SETTLE_US
            points.append(f"{at:g}u {levels[frame - 1] * vdd:g} {at + 0.0001:.4f}u {levels[frame] * vdd:g}")
    return f"v{name} {name}_source 0 pwl({' '.join(points)})"


def pair_deck(codes, vdd, period_us):
    frames = 2 * len(codes)
    lines = ["biglum calibration pulse pairs",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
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
    lines += [".control", "set num_threads=1", "save v(pw)", f"tran 2n {frames * period_us:g}u 0 20n",
              "wrdata pairs.txt v(pw)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_per_code(name, codes):
    folder = run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    vdd = parameter("vdd")
    period_us = 1e6 / parameter("f_frame")
    (folder / "run.sp").write_text(pair_deck(codes, vdd, period_us))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    failed = [line for line in run.stdout.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if run.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder}: {failed[0] if failed else run.returncode}")
    found, _, _ = frame_pulses(folder / "pairs.txt", ["pw"], 2 * len(codes), vdd)
    unit = parameter("iref")
    return [q_from_pair(unit, found[2 * k].width, 4 * unit, found[2 * k + 1].width)[0] * 1e15
            for k in range(len(codes))]


def line_code(q_low, q_high):
    """The code nearest the target on the straight line through the code 0 and top code readings."""
    if q_high <= q_low:
        raise RuntimeError(f"Q does not rise with the code ({q_low:.1f} fC at 0, {q_high:.1f} fC at {TOP_CODE})")
    return min(TOP_CODE, max(0, round(TOP_CODE * (TARGET_FC - q_low) / (q_high - q_low))))


def main():
    code = line_code(*charge_per_code("ends", [0, TOP_CODE]))
    (q_core,) = charge_per_code("chosen", [code])
    report({"line_code": code, "core_q_fc": q_core})


if __name__ == "__main__":
    main_guard(main)
