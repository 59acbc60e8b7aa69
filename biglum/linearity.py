"""Post of the linearity bench: fit Q and t0 to the nine pulses and print the residual."""
import numpy as np

from biglum.bench import frame_pulses, main_guard, parameter, report, run_folder
from biglum.fit import fit_q_t0, mean_between

FRAMES = 9


def main():
    found, time, vectors = frame_pulses(run_folder() / "pw.txt", ["pw", "trip", "ipd"], FRAMES, parameter("vdd"))
    currents = np.array([mean_between(time, vectors["ipd"], p.start, p.end) for p in found])
    widths = np.array([p.width for p in found])
    fit = fit_q_t0(currents[:-1], widths[:-1])
    report({
        "resid_max_pct": float(np.max(np.abs(fit.residual_pct))),
        "t0_us": fit.t0 * 1e6,
        "q_fit_fc": fit.q * 1e15,
        "repeat_pct": 100 * (widths[-1] - widths[0]) / widths[0],
        "pw_50na_us": widths[0] * 1e6,
        "pw_500na_us": widths[-2] * 1e6,
    })


if __name__ == "__main__":
    main_guard(main)
