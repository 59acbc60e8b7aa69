"""Curves of the datasheet from the run folders of a signoff run:
python3 -m biglum.datasheet SPEC_FOLDER DOC_FOLDER [--only pw_current q_code calibrated_q]."""
import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from biglum import cal, model  # noqa: E402
from biglum.bench import main_guard  # noqa: E402
from biglum.fit import WaveformError, fit_q_t0, load_columns, mean_between, pulses, q_from_pair  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:green", "slow_hot": "tab:orange", "fast_hot": "tab:red"}
LINEARITY_PULSES = 9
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


def measured_codes(folder):
    """Q (fC) at codes 0, 15, 16 and 31 from the cal run's pulse pairs, with the currents and delays of its
    model.json taken out as the cal command does, and the parameters themselves."""
    parameters = model.Parameters.load(folder / "model.json")
    found, _, _ = corner_pulses(folder / "codes" / "pairs.txt", ["pw", "trip"], 2 * len(model.MEASURED_CODES))
    pairs = {code: (found[2 * k].width, found[2 * k + 1].width) for k, code in enumerate(model.MEASURED_CODES)}
    current_1x = parameters.ratio_1x * parameters.iref_a + parameters.leakage_a
    current_4x = 4 * parameters.ratio_4x * parameters.iref_a + parameters.leakage_a
    charges = cal.code_charges(pairs, current_1x, current_4x, parameters)
    return np.array([charges[code][0] * 1e15 for code in model.MEASURED_CODES]), parameters


def calibrated(folder):
    path = folder / "calibrated.txt"
    if not path.exists():
        raise FileNotFoundError(f"{path}: calibrated draws missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 5 or len(data) == 0 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: expected rows of code, best, q_fc, frames and failed")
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
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5.5), dpi=100,
                                         gridspec_kw={"height_ratios": [3, 2]})
    codes = np.arange(32)
    measured_at = np.array(model.MEASURED_CODES)
    for corner in CORNERS:
        measured, parameters = measured_codes(spec / "cal" / corner)
        charge = model.nominal_charge(parameters)

        def from_line(values, at):
            return (values - parameters.q_code0_fc - parameters.lsb_fc * at) / parameters.lsb_fc

        colour = COLOURS[corner]
        top.plot(codes, charge, color=colour, label=f"{corner}, model")
        top.plot(measured_at, measured, "o", color=colour, fillstyle="none", label=f"{corner}, transistor pairs")
        bottom.plot(codes, from_line(charge, codes), color=colour)
        bottom.plot(measured_at, from_line(measured, measured_at), "o", color=colour, fillstyle="none")
    top.axhspan(291, 309, color="grey", alpha=0.2, label="300 fC +-3 %")
    top.set_ylabel("Q (fC)")
    top.legend(fontsize=7, ncol=2)
    bottom.set_ylabel("Q above the line\nfrom 0 to 31 (LSB)")
    bottom.set_xlabel("trim code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "q_code.png", metadata=SOFTWARE)


def plot_calibrated(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    bins = np.arange(290, 310.5, 0.5)
    for corner in CORNERS:
        axis.hist(calibrated(spec / "cal" / corner), bins=bins, histtype="step", color=COLOURS[corner],
                  label=corner)
    for limit in (291, 309):
        axis.axvline(limit, color="black", linestyle="--")
    finish(figure, axis, out / "calibrated_q.png", "calibrated Q (fC), 1000 draws", "draws")


PLOTS = {"pw_current": plot_linearity, "q_code": plot_codes, "calibrated_q": plot_calibrated}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=list(PLOTS))
    arguments = parser.parse_args()
    for name in arguments.only:
        PLOTS[name](arguments.spec, arguments.out)
    print(f"wrote {', '.join(name + '.png' for name in arguments.only)} in {arguments.out}")


if __name__ == "__main__":
    main_guard(main)
