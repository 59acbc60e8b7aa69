"""The model of the search over ten seeds of 1000 draws at every corner, for the search of biglum_cal and for
the nearer-of-two search that it replaced: python3 -m biglum.search_study [FOLDER]."""
import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from biglum import calibration, model
from biglum.bench import main_guard

CASES = Path(__file__).resolve().parent.parent / "tests/cases"
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
SEEDS = range(7, 17)
DRAWS = 1000
NOISE_SCALES = (1.0, 2.0)


def nearer_of_two(measure):
    """Five SAR pairs from code 16, one pair at the next code up if the last bit was kept or at the kept
    code if it was cleared, and the code of whichever of the last two pairs reads nearer 225."""
    readings = []

    def read(code, current):
        value = measure(code, current, len(readings))
        readings.append((code, current, value))
        return value

    def pair(code):
        single = read(code, 1)
        if single is None:
            return None
        quadruple = read(code, 4)
        return None if quadruple is None else (single, quadruple)

    def failed():
        return calibration.Result(calibration.MID_CODE, calibration.T0_FAILED, len(readings), True, readings)

    kept = 0
    for step in range(calibration.SEARCH_PAIRS):
        bit = calibration.SEARCH_PAIRS - 1 - step
        trial = kept | (1 << bit)
        last = pair(trial)
        if last is None:
            return failed()
        bit_kept = last[0] - last[1] <= calibration.TARGET
        kept = trial if bit_kept else trial & ~(1 << bit)

    corrective_code = min(kept + 1, calibration.TOP_CODE) if bit_kept else kept
    corrective = pair(corrective_code)
    if corrective is None:
        return failed()

    def distance(readings_of_pair):
        return abs(readings_of_pair[0] - readings_of_pair[1] - calibration.TARGET)

    if (distance(corrective), corrective_code) < (distance(last), trial):
        code, chosen = corrective_code, corrective
    else:
        code, chosen = trial, last
    return calibration.Result(code, calibration.t0_from_pair(*chosen), len(readings), False, readings)


SEARCHES = {"least-squares line": calibration.calibrate, "nearer of two": nearer_of_two}


@dataclass
class Row:
    corner: str
    search: str
    noise_scale: float
    draws_2lsb: list
    worst_lsb: int
    frames: int
    q_min_fc: float
    q_max_fc: float


def study(parameters, search, noise_scale):
    counts, worst, frames, q_min, q_max = [], 0, 0, np.inf, -np.inf
    for seed in SEEDS:
        _, figures = model.run(parameters, DRAWS, seed, noise_scale=noise_scale, search=SEARCHES[search])
        counts.append(figures["model_draws_2lsb"])
        worst = max(worst, figures["model_code_err_lsb"])
        frames = max(frames, figures["model_frames"])
        q_min = min(q_min, figures["model_q_min_fc"])
        q_max = max(q_max, figures["model_q_max_fc"])
    return Row(parameters.corner, search, noise_scale, counts, worst, frames, q_min, q_max)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?", default=CASES, help="folder of model_CORNER.json")
    arguments = parser.parse_args()

    corners = {corner: model.Parameters.load(arguments.folder / f"model_{corner}.json") for corner in CORNERS}
    for corner, parameters in corners.items():
        if parameters.corner != corner:
            raise model.ModelError(f"model_{corner}.json holds the parameters of {parameters.corner}")

    print(f"{DRAWS} draws at each of the seeds {SEEDS.start} to {SEEDS.stop - 1}")
    print("corner     LSB (half periods)  noise 100 nA (mV)  noise 400 nA (mV)")
    for corner, parameters in corners.items():
        print(f"{corner:10s} {model.lsb_half_periods(parameters):18.2f} {parameters.noise_100_v * 1e3:18.3f} "
              f"{parameters.noise_400_v * 1e3:18.3f}")
    print()
    print("corner     search              noise  draws 2 LSB away, each seed    all  worst  frames  Q (fC)")
    for corner, parameters in corners.items():
        for search in SEARCHES:
            for scale in NOISE_SCALES:
                row = study(parameters, search, scale)
                seeds = " ".join(f"{count:2d}" for count in row.draws_2lsb)
                print(f"{corner:10s} {search:18s} {scale:4.0f}x  {seeds}  {sum(row.draws_2lsb):4d}  {row.worst_lsb:5d}"
                      f"  {row.frames:6d}  {row.q_min_fc:.1f} to {row.q_max_fc:.1f}")


if __name__ == "__main__":
    main_guard(main)
