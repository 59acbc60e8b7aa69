"""Writes the logic bench's cases into tests/cases/logic: python3 -m tests.cases.logic [FOLDER].

Random draws come from the model with the typical parameters in model_typ.json, which the cal bench
writes at typ; the directed cases use straight-line channels of this file.
"""
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from biglum import calibration
from biglum.logic import CLOCK_PS, CODES, FRAME_PS, MEASUREMENTS, LogicError, write_cases

FOLDER = Path(__file__).resolve().parent / "logic"
PARAMETERS = Path(__file__).resolve().parent / "model_typ.json"
HALF_FRAME_PS = FRAME_PS // 2
HALF_PERIOD_PS = CLOCK_PS // 2
PS = 1e-12
IREF_A = 100e-9
TARGET_FC = 300.0
NORMAL, DARK, LOW, HIGH = range(4)

# best code of a case whose readings are broken on purpose, so its code is not held to it
NOT_JUDGED = -1

DRAWS = 200
DRAW_SEED = 1
SEED = 7

# a pulse must end this long before fclk falls, or its reading is at the edge of the dark test
END_MARGIN_PS = 200_000


class LineChannel:
    """A channel whose Q rises by a fixed step a code, with optional errors of the five trim sections."""

    def __init__(self, q0_fc, lsb_fc, t0_s, noise_1_s=0.0, noise_4_s=0.0, section_errors_fc=(0.0,) * 5):
        self.q0_fc = q0_fc
        self.lsb_fc = lsb_fc
        self.t0_s = t0_s
        self.noise_s = {1: noise_1_s, 4: noise_4_s}
        self.section_errors_fc = section_errors_fc

    def q_fc(self, code):
        errors = sum(error for bit, error in enumerate(self.section_errors_fc) if code >> bit & 1)
        return self.q0_fc + self.lsb_fc * code + errors

    def pulse_width(self, code, current):
        return self.q_fc(code) * 1e-15 / (current * IREF_A) + self.t0_s

    def noise(self, current):
        return self.noise_s[current]

    @property
    def best_code(self):
        return best_code(self)


def best_code(channel):
    return min(range(CODES), key=lambda code: abs(channel.q_fc(code) - TARGET_FC))


def model_draws(count, seed):
    from biglum.model import Parameters, draws
    return draws(Parameters.load(PARAMETERS), count, seed)


@dataclass
class Case:
    name: str
    phase_ps: int
    release_ps: int
    widths_ps: dict
    noise_ps: list
    modes: list = field(default_factory=lambda: [NORMAL] * MEASUREMENTS)
    best: int = 0
    resets: list = field(default_factory=list)


def off_edge(time_ps, phase_ps):
    """The time, moved 1 ps later if it falls on a clk edge."""
    return time_ps + 1 if (time_ps - phase_ps) % HALF_PERIOD_PS == 0 else time_ps


def random_phase(rng):
    return int(rng.integers(1, HALF_PERIOD_PS)) + HALF_PERIOD_PS * int(rng.integers(0, 2))


def widths_of(channel):
    widths = {current: [round(channel.pulse_width(code, current) / PS) for code in range(CODES)]
              for current in (1, 4)}
    for current, values in widths.items():
        if not all(0 < value < HALF_FRAME_PS - END_MARGIN_PS for value in values):
            raise LogicError(f"pulse widths at {current}00 nA outside the high half of the frame")
    return widths


def case_from(name, channel, rng, noisy=True, release_ps=None):
    noise = [round(rng.normal(0.0, channel.noise(1 if index % 2 == 0 else 4) / PS)) if noisy else 0
             for index in range(MEASUREMENTS)]
    best = channel.best_code
    phase = random_phase(rng)
    release = int(rng.integers(0, FRAME_PS)) if release_ps is None else release_ps
    return Case(name, phase, off_edge(release, phase), widths_of(channel), noise, best=best)


def measure_of(case):
    def measure(code, current, index):
        mode = case.modes[index]
        if mode in (DARK, HIGH):
            return None
        if mode == LOW:
            return 0
        width = case.widths_ps[current][code] + case.noise_ps[index]
        if not 0 < width < HALF_FRAME_PS - END_MARGIN_PS:
            raise LogicError(f"{case.name}: measurement {index} is {width} ps long")
        end = off_edge(HALF_FRAME_PS + width, case.phase_ps)
        return calibration.half_periods(HALF_FRAME_PS * PS, end * PS, case.phase_ps * PS)
    return measure


def expected(case):
    """The calibration's result on the case's readings, its frame count and its trace of
    (code, current, reading), with -1 for a reading that has none."""
    result = calibration.calibrate(measure_of(case))
    release = case.resets[-1][1] if case.resets else case.release_ps
    frames = calibration.frames((release % FRAME_PS) * PS, result.measurements, FRAME_PS * PS,
                                clock_phase=case.phase_ps * PS)
    trace = [(code, current, -1 if value is None else value) for code, current, value in result.readings]
    trace += [(-1, -1, -1)] * (MEASUREMENTS - len(trace))
    return result, frames, trace


def record(case, kind="calibration"):
    result, frames, trace = expected(case)
    fields = {"clock": [case.phase_ps, case.release_ps], "width1": case.widths_ps[1], "width4": case.widths_ps[4],
              "noise": case.noise_ps, "mode": case.modes,
              "resets": [len(case.resets)] + [value for pair in case.resets for value in pair],
              "expect": [result.code, result.t0_count, result.measurements, frames, case.best],
              "trace": [value for step in trace for value in step]}
    return kind, case.name, fields


def draw_cases(draws, rng):
    return [record(case_from(f"draw{index:03d}", draw, rng)) for index, draw in enumerate(draws)]


def line_for(best, rng):
    """A noise-free line channel whose best code is the given one."""
    lsb = rng.uniform(3.4, 4.0)
    offset = rng.uniform(-0.4, 0.4) * lsb
    return LineChannel(TARGET_FC - lsb * best + offset, lsb, rng.uniform(0.4e-6, 0.8e-6))


def code_cases(rng):
    return [record(case_from(f"code{best:02d}", line_for(best, rng), rng, noisy=False)) for best in range(CODES)]


def short_pulse(case, index, edges):
    """Sets the noise of one measurement so that its pulse holds no clk edge (edges 0) or only the
    rising one (edges 1)."""
    gap = (case.phase_ps - HALF_FRAME_PS) % CLOCK_PS
    if edges == 0:
        gap = gap if gap < HALF_PERIOD_PS else gap - HALF_PERIOD_PS
        width = gap // 2
    else:
        width = gap + HALF_PERIOD_PS // 2 if gap < HALF_PERIOD_PS else None
    if width is None or width <= 0:
        return False
    trace = calibration.calibrate(measure_of(case)).readings
    code, current, _ = trace[index]
    case.noise_ps[index] = width - case.widths_ps[current][code]
    return True


def invalid_cases(rng):
    cases = []
    for name, index, mode in (("dark_first", 0, DARK), ("dark_later", 5, DARK), ("dark_corrective", 11, DARK),
                              ("low_first", 0, LOW), ("low_later", 10, LOW),
                              ("high_first", 0, HIGH), ("high_later", 7, HIGH)):
        case = case_from(name, line_for(int(rng.integers(0, CODES)), rng), rng, noisy=False)
        case.modes[index] = mode
        cases.append(case)
    for name, index, edges in (("no_edge_first", 0, 0), ("no_edge_later", 3, 0), ("one_edge_later", 2, 1)):
        while True:
            case = case_from(name, line_for(int(rng.integers(0, CODES)), rng), rng, noisy=False)
            if short_pulse(case, index, edges):
                break
        cases.append(case)
    for case in cases:
        case.best = NOT_JUDGED
    return [record(case) for case in cases]


def release_cases(rng):
    """rst_n released near both edges of fclk (0 and the end of the frame are its fall, the middle
    its rise), and at random."""
    offsets_ns = (1, 10, 20, 30, 40, 50, 60, 70, 80, 100)
    releases = ([FRAME_PS - 1000 * ns for ns in offsets_ns] + [1000 * ns for ns in offsets_ns]
                + [HALF_FRAME_PS - 1000 * ns for ns in offsets_ns] + [HALF_FRAME_PS + 1000 * ns for ns in offsets_ns]
                + [int(value) for value in rng.integers(0, FRAME_PS, 8)])
    return [record(case_from(f"release{index:02d}", line_for(int(rng.integers(0, CODES)), rng), rng,
                             noisy=False, release_ps=release))
            for index, release in enumerate(releases)]


def reset_cases(rng):
    """Calibrations that rst_n interrupts, each reset given by its time from the start of the case
    and its length (ps). The first release falls in the high half of the first frame."""
    frame, half = FRAME_PS, HALF_FRAME_PS
    plans = {
        "reset_waiting": [(frame + 20_000, 100_000)],
        "reset_measuring_high": [(5 * frame + half + 2_000_000, 100_000)],
        "reset_at_frame_end": [(7 * frame + 50_000, 40_000)],
        "reset_short_pulse": [(9 * frame + half + 3_000_000, 5_000)],
        "reset_twice": [(3 * frame + 1_000_000, 60_000), (4 * frame + half + 7_000_000, 200_000)],
        "reset_after_done": [(16 * frame + 3_000_000, 100_000)],
    }
    cases = []
    for name, plan in plans.items():
        case = case_from(name, line_for(int(rng.integers(0, CODES)), rng), rng)
        case.release_ps = off_edge(int(rng.integers(half, frame - 1_000_000)), case.phase_ps)
        for start, length in plan:
            start = off_edge(start, case.phase_ps)
            case.resets.append((start, off_edge(start + length, case.phase_ps)))
        cases.append(record(case, "reset"))
    return cases


def sweep_cases(rng, count=2):
    """One pulse a frame, 1 ns longer each frame over 30 ns, at a random clk phase."""
    records = []
    for index in range(count):
        phase = random_phase(rng)
        first = int(rng.integers(1_000_000, 3_000_000))
        widths = [first + 1000 * step for step in range(31)]
        readings = [calibration.half_periods(HALF_FRAME_PS * PS, off_edge(HALF_FRAME_PS + width, phase) * PS,
                                             phase * PS)
                    for width in widths]
        release = off_edge(HALF_FRAME_PS + int(rng.integers(0, HALF_FRAME_PS // 2)), phase)
        records.append(("sweep", f"sweep{index}", {"clock": [phase, release], "widths": [len(widths), first, 1000],
                                                   "reading": [len(readings)] + readings}))
    return records


DIRECTED = {"codes.txt": code_cases, "invalid.txt": invalid_cases, "release.txt": release_cases,
            "sweep.txt": sweep_cases, "reset.txt": reset_cases}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m tests.cases.logic")
    parser.add_argument("folder", nargs="?", type=Path, default=FOLDER)
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    command = "python3 -m tests.cases.logic"

    draws = model_draws(DRAWS, DRAW_SEED)
    files = {"draws.txt": lambda rng: draw_cases(draws, rng), **DIRECTED}
    for index, (name, make) in enumerate(files.items()):
        records = make(np.random.default_rng([SEED, index]))
        write_cases(arguments.folder / name, command, records)
        print(f"{arguments.folder / name}: {len(records)} cases")


if __name__ == "__main__":
    try:
        main()
    except (OSError, LogicError, ImportError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
