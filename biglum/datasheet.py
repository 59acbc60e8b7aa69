"""Curves of the datasheet from the run folders of a signoff run: python3 -m biglum.datasheet SPEC_FOLDER DOC_FOLDER."""
import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from biglum import model  # noqa: E402
from biglum.bench import main_guard  # noqa: E402
from biglum.fit import WaveformError, fit_q_t0, load_columns, mean_between, pulses, q_from_pair  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LINEARITY_PULSES = 9
TRIM_CODES = (0, 16, 31)
SOFTWARE = {"Software": "biglum/datasheet.py"}


def corner_pulses(path, columns, count):
    time, vectors = load_columns(path, columns)
    level = 0.5 * float(np.max(vectors["pw"]))
    found = pulses(time, vectors["pw"], level)
    if len(found) != count:
        raise WaveformError(f"{path}: {len(found)} pw pulses, expected {count}")
    return found, time, vectors


def linearity(folder):
    found, time, vectors = corner_pulses(folder / "pw.txt", ["pw", "trip", "ipd"], LINEARITY_PULSES)
    currents = np.array([mean_between(time, vectors["ipd"], p.start, p.end) for p in found])[:-1]
    widths = np.array([p.width for p in found])[:-1]
    return currents, widths, fit_q_t0(currents, widths)


def trim_points(folder):
    found, _, _ = corner_pulses(folder / "pw.txt", ["pw", "trip"], 2 * len(TRIM_CODES))
    return [q_from_pair(100e-9, found[2 * k].width, 400e-9, found[2 * k + 1].width)[0] * 1e15
            for k in range(len(TRIM_CODES))]


def calibrated(folder):
    path = folder / "calibrated.txt"
    if not path.exists():
        raise FileNotFoundError(f"{path}: calibrated draws missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or len(data) == 0 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: expected rows of code, best, q_fc and frames")
    return data[:, 2]


def finish(figure, axis, path, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata=SOFTWARE)


def plot_linearity(spec, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for corner in CORNERS:
        currents, widths, fit = linearity(spec / "linearity" / corner)
        order = np.argsort(currents)
        label = f"{corner}: Q {fit.q * 1e15:.1f} fC, t0 {fit.t0 * 1e6:.2f} us"
        top.plot(currents[order] * 1e9, widths[order] * 1e6, "o-", color=COLOURS[corner], label=label)
        bottom.plot(currents[order] * 1e9, fit.residual_pct[order], "o-", color=COLOURS[corner])
    top.set_ylabel("PW (us)")
    top.set_yscale("log")
    top.legend(fontsize=8)
    bottom.set_ylabel("residual (% of PW)")
    bottom.set_xlabel("input current (nA)")
    bottom.set_xscale("log")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "pw_current.png", metadata=SOFTWARE)


def plot_codes(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    codes = np.arange(32)
    for corner in CORNERS:
        parameters = model.Parameters.load(spec / "cal" / corner / "model.json")
        axis.plot(codes, model.nominal_charge(parameters), color=COLOURS[corner], label=f"{corner}, model")
        axis.plot(TRIM_CODES, trim_points(spec / "trim" / corner), "o", color=COLOURS[corner])
    axis.axhspan(291, 309, color="grey", alpha=0.2, label="300 fC +-3 %")
    finish(figure, axis, out / "q_code.png", "trim code", "Q (fC)")


def plot_calibrated(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    bins = np.arange(290, 310.5, 0.5)
    for corner in CORNERS:
        axis.hist(calibrated(spec / "cal" / corner), bins=bins, histtype="step", color=COLOURS[corner],
                  label=corner)
    for limit in (291, 309):
        axis.axvline(limit, color="black", linestyle="--")
    finish(figure, axis, out / "calibrated_q.png", "calibrated Q (fC), 1000 draws", "draws")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    plot_linearity(arguments.spec, arguments.out)
    plot_codes(arguments.spec, arguments.out)
    plot_calibrated(arguments.spec, arguments.out)
    print(f"wrote pw_current.png, q_code.png and calibrated_q.png in {arguments.out}")


if __name__ == "__main__":
    main_guard(main)
