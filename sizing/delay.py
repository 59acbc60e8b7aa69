#!/usr/bin/env python3
"""Ramp the comparator through vth in ngspice and write its delay tables, one CSV a corner."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "typ": ("tt", 1.20, 27),
    "slow_cold": ("ss", 1.14, -20),
    "fast_hot": ("ff", 1.32, 85),
}
TAILS_UA = [20, 30, 40, 50, 60]
SLOPES_V_PER_US = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5]
TAIL_UNITS = 8
COPY_RATIO = 50
VTH = 0.7
RAMP_LOW = 0.6
RAMP_HIGH = 0.72
COLUMNS = ["tail_ua", "slope_v_per_us", "delay_ns", "out_delay_ns"]


def spice_options():
    with open(ROOT / "signoff/biglum.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def schedule():
    """One frame a slope: fclk low for 0.2 us, then a ramp from 0.6 V to 0.72 V, a hold and a fall."""
    clock, ramp = [], [f"0 {RAMP_LOW}"]
    start = 0.0
    for slope in SLOPES_V_PER_US:
        rise = start + 0.2
        ramp_start = start + 0.4
        ramp_end = ramp_start + (RAMP_HIGH - RAMP_LOW) / slope
        fall = ramp_end + 0.1
        end = fall + 0.2
        clock.append(f"{start:.4f}u 0 {rise:.4f}u 0 {rise + 0.002:.4f}u {{vdd}} {end - 0.002:.4f}u {{vdd}}")
        ramp.append(f"{ramp_start:.4f}u {RAMP_LOW} {ramp_end:.4f}u {RAMP_HIGH} {fall:.4f}u {RAMP_HIGH} "
                    f"{fall + 0.005:.4f}u {RAMP_LOW}")
        start = end
    clock.append(f"{start:.4f}u 0")
    return " ".join(clock), " ".join(ramp), start


def deck(corner, tail_ua):
    process, vdd, temp = CORNERS[corner]
    clock, ramp, stop_us = schedule()
    measures = []
    for k, slope in enumerate(SLOPES_V_PER_US, start=1):
        measures += [f"meas tran cross{k} when v(inp)=v(vth) rise={k}",
                     f"meas tran pwfall{k} when v(pw)=half fall={k}",
                     f"meas tran outrise{k} when v(out)=half rise={k}",
                     f"let delay{k}_ns = (pwfall{k} - cross{k}) * 1e9",
                     f"let out{k}_ns = (outrise{k} - cross{k}) * 1e9",
                     f"print delay{k}_ns out{k}_ns"]
    lines = [
        "comparator delay table",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/models/cornerRES.lib res_typ",
        f".lib {MODELS}/models/cornerCAP.lib cap_typ",
        f".include {STDCELLS}",
        f".include {ROOT}/cells/bias.spice",
        f".include {ROOT}/cells/comparator.spice",
        f".include {ROOT}/cells/ctrl.spice",
        f".option {spice_options()}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "vdd vdd 0 {vdd}",
        f"vth_source vth_source 0 {VTH}",
        "rvth vth_source vth 1k",
        "cvth vth 0 10p",
        f"vfclk fclk_source 0 pwl({clock})",
        "xfclk1 fclk_bar fclk_source vdd 0 sg13g2_inv_1",
        "xfclk2 fclk fclk_bar vdd 0 sg13g2_inv_2",
        f"vramp ramp 0 pwl({ramp})",
        "rramp ramp inp 1k",
        # the unit current sets the tail, eight units, and the sink, six units
        f"isink iin 0 {tail_ua / TAIL_UNITS / COPY_RATIO * 1e-6:.6g}",
        "xbias vdd 0 iin vbp vbn bias",
        "xdut vdd 0 inp vth out vbn comparator",
        # release with fclk, since the table is the delay from the crossing to the fall of pw
        "xctrl vdd 0 fclk out fclk pw rst ctrl",
        "xpw_load pw_load pw vdd 0 sg13g2_buf_1",
        ".control",
        "set num_threads=1",
        "save v(inp) v(vth) v(out) v(pw)",
        f"tran 0.5n {stop_us:.4f}u",
        f"let half = {vdd / 2}",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, tail_ua):
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(MODELS / ".spiceinit", work)
        Path(work, "run.sp").write_text(deck(corner, tail_ua))
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK.parent))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M))
    rows = []
    for k, slope in enumerate(SLOPES_V_PER_US, start=1):
        try:
            delay, out = float(values[f"delay{k}_ns"]), float(values[f"out{k}_ns"])
        except (KeyError, ValueError):
            delay = out = float("nan")
        if result.returncode != 0 or not (np.isfinite(delay) and np.isfinite(out)) or delay <= 0 or out <= 0:
            sys.exit(f"delay: no delay at {slope} V/us, tail {tail_ua} uA, {corner}:\n{text[-2000:]}")
        rows.append([tail_ua, slope, delay, out])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(HERE / "tables"))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, each on one thread")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    jobs = [(corner, tail) for corner in CORNERS for tail in TAILS_UA]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    for corner in CORNERS:
        table = np.array([row for tail in TAILS_UA for row in found[(corner, tail)]])
        path = Path(args.out, f"comparator_delay_{corner}.csv")
        header = (f"generated by sizing/delay.py, do not edit\n"
                  f"comparator and ctrl at {corner}, bias cell units at tail/8, inp ramped through vth = {VTH} V,\n"
                  f"delay to pw falling and to out rising through vdd/2\n" + ",".join(COLUMNS))
        np.savetxt(path, table, delimiter=",", header=header, fmt="%.5g")
        print(f"wrote {path} ({len(table)} rows)")
    children = os.times()
    print(f"ngspice cpu {children.children_user + children.children_system:.1f} s")


if __name__ == "__main__":
    main()
