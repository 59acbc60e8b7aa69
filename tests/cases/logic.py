"""Writes the logic bench's cases into tests/cases/logic: python3 -m tests.cases.logic [FOLDER].

Random draws come from the model with the parameters in model_CORNER.json, which the cal bench writes
at each corner; the directed cases use straight-line channels of this file.
"""
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from biglum import calibration
from biglum.logic import (CLOCK_PS, CODES, CORNERS, FRAME_PS, GLITCH_PS, MEASUREMENTS, SPIKE_LONGEST_PS,
                          SPIKE_MARGIN_PS, LogicError, misses_requirement, pulse_start_ps, write_cases)

FOLDER = Path(__file__).resolve().parent / "logic"
PARAMETER_FOLDER = Path(__file__).resolve().parent
HALF_FRAME_PS = FRAME_PS // 2
HALF_PERIOD_PS = CLOCK_PS // 2
PS = 1e-12
IREF_A = 100e-9
TARGET_FC = 300.0
NORMAL, DARK, LOW, HIGH = range(4)

# best code of a case whose readings are broken on purpose, so its code is not held to it
NOT_JUDGED = -1

DRAWS = 50
DRAW_SEED = 1
SEED = 7
NO_GLITCH = (-1, 0)
NO_SPIKE = (-1, 0, 0)
NO_STUCK = (-1, 0, 0)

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


def parameter_file(corner):
    return PARAMETER_FOLDER / f"model_{corner}.json"


def model_draws(corner, count, seed):
    from biglum.model import Parameters, draws
    path = parameter_file(corner)
    if not path.is_file():
        raise LogicError(f"{path}: model parameters of the {corner} corner missing; the cal bench writes them")
    return draws(Parameters.load(path), count, seed)


def corner_seed(corner):
    """A seed that belongs to the corner's name, so that each corner's file is the same whichever corners are written."""
    return [SEED, 0] + list(corner.encode())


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
    glitch: tuple = NO_GLITCH
    spike: tuple = NO_SPIKE
    stuck: tuple = NO_STUCK


def off_edge(time_ps, phase_ps):
    """The time, moved 1 ps later if it falls on a clk edge."""
    return time_ps + 1 if (time_ps - phase_ps) % HALF_PERIOD_PS == 0 else time_ps


def random_phase(rng):
    return int(rng.integers(1, HALF_PERIOD_PS)) + HALF_PERIOD_PS * int(rng.integers(0, 2))


def widths_of(channel):
    widths = {current: [round(channel.pulse_width(code, current) / PS) for code in range(CODES)]
              for current in (1, 4)}
    latest_start = pulse_start_ps(CLOCK_PS)
    for current, values in widths.items():
        if not all(0 < value < HALF_FRAME_PS - END_MARGIN_PS - latest_start for value in values):
            raise LogicError(f"pulse widths at {current}00 nA outside the high half of the frame")
    return widths


def case_from(name, channel, rng, noisy=True, release_ps=None):
    noise = [round(rng.normal(0.0, channel.noise(1 if index % 2 == 0 else 4) / PS)) if noisy else 0
             for index in range(MEASUREMENTS)]
    best = channel.best_code
    phase = random_phase(rng)
    release = int(rng.integers(0, FRAME_PS)) if release_ps is None else release_ps
    return Case(name, phase, off_edge(release, phase), widths_of(channel), noise, best=best)


def first_period(case):
    """The frame, counted from the first fall of fclk of the case, whose high half is measured first
    after the last release of rst_n."""
    release = case.resets[-1][1] if case.resets else case.release_ps
    frame, phase = divmod(release, FRAME_PS)
    waited = calibration.frames(phase * PS, 0, FRAME_PS * PS, clock_phase=case.phase_ps * PS)
    return frame + waited + (0 if phase < HALF_FRAME_PS else 1)


def stuck_level(case, period):
    start, count, level = case.stuck
    return level if 0 <= start <= period < start + count else None


def measure_of(case):
    first = first_period(case)

    def measure(code, current, index):
        period = first + index
        # a glitch caught by a clk edge disturbs its frame, which then has no reading
        if period == case.glitch[0]:
            return None
        level = stuck_level(case, period)
        if level is not None:
            return None if level else 0
        mode = case.modes[index]
        # pw stuck high stays high to the end of the case
        if mode == DARK or HIGH in case.modes[:index + 1]:
            return None
        if mode == LOW:
            return 0
        width = case.widths_ps[current][code] + case.noise_ps[index]
        start = pulse_start_ps(case.phase_ps)
        if not 0 < width < HALF_FRAME_PS - END_MARGIN_PS - start:
            raise LogicError(f"{case.name}: measurement {index} is {width} ps long")
        end = off_edge(HALF_FRAME_PS + start + width, case.phase_ps)
        return calibration.half_periods((HALF_FRAME_PS + start) * PS, end * PS, case.phase_ps * PS)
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
    expect = [result.code, result.t0_count, int(result.failed), result.measurements, frames, case.best, 0]
    expect[-1] = misses_requirement(expect)
    fields = {"clock": [case.phase_ps, case.release_ps], "width1": case.widths_ps[1], "width4": case.widths_ps[4],
              "noise": case.noise_ps, "mode": case.modes, "glitch": list(case.glitch), "spike": list(case.spike),
              "stuck": list(case.stuck),
              "resets": [len(case.resets)] + [value for pair in case.resets for value in pair],
              "expect": expect, "trace": [value for step in trace for value in step]}
    return kind, case.name, fields


def draw_cases(corner, draws, rng):
    return [record(case_from(f"{corner}{index:02d}", draw, rng)) for index, draw in enumerate(draws)]


def line_for(best, rng):
    """A noise-free line channel whose best code is the given one."""
    lsb = rng.uniform(3.4, 4.0)
    offset = rng.uniform(-0.4, 0.4) * lsb
    return LineChannel(TARGET_FC - lsb * best + offset, lsb, rng.uniform(0.4e-6, 0.8e-6))


def code_cases(rng):
    return [record(case_from(f"code{best:02d}", line_for(best, rng), rng, noisy=False)) for best in range(CODES)]


def short_pulse(case, index, edges):
    """Sets the noise of one measurement so that its pulse holds no clk edge (edges 0) or only the first
    (edges 1), which is a falling one, since pw rises just after the rising clk edge that raises release."""
    gap = (case.phase_ps - pulse_start_ps(case.phase_ps)) % HALF_PERIOD_PS
    width = gap // 2 if edges == 0 else gap + HALF_PERIOD_PS // 2
    trace = calibration.calibrate(measure_of(case)).readings
    code, current, _ = trace[index]
    case.noise_ps[index] = width - case.widths_ps[current][code]


def invalid_cases(rng):
    cases = []
    for name, index, mode in (("dark_first", 0, DARK), ("dark_later", 5, DARK), ("dark_corrective", 11, DARK),
                              ("low_first", 0, LOW), ("low_later", 10, LOW),
                              ("high_first", 0, HIGH), ("high_later", 7, HIGH)):
        case = case_from(name, line_for(int(rng.integers(0, CODES)), rng), rng, noisy=False)
        case.modes[index] = mode
        cases.append(case)
    for name, index, edges in (("no_edge_first", 0, 0), ("no_edge_later", 3, 0), ("one_edge_later", 2, 1)):
        case = case_from(name, line_for(int(rng.integers(0, CODES)), rng), rng, noisy=False)
        short_pulse(case, index, edges)
        cases.append(case)
    # pw stuck high to the end of the case is more than one disturbance
    for case in cases:
        if case.name.startswith("high_"):
            case.best = NOT_JUDGED
    return [record(case) for case in cases]


def low_half_release(rng, phase):
    return off_edge(int(rng.integers(1_000_000, HALF_FRAME_PS - 1_000_000)), phase)


def measured_step(case, index):
    """The code and current of the index-th measured frame, from the case's own expected run."""
    code, current, _ = calibration.calibrate(measure_of(case)).readings[index]
    return code, current


def glitch_case(rng, position, falling=False, edge_count=None):
    """A 5 ns low glitch on fclk across a rising clk edge (or a falling one, which only the pw synchroniser
    on that edge sees) in the position-th frame after a release in the low half: the frame that waits for
    the first fall, then the measured ones. Even positions glitch in the middle of the pulse, odd ones
    after it has ended, and an edge_count puts the glitch across that rising clk edge after the rise of
    fclk instead."""
    if edge_count is not None:
        name = f"glitch_edge{edge_count}"
    else:
        name = f"glitch_falling{position:02d}" if falling else f"glitch{position:02d}"
    case = case_from(name, line_for(int(rng.integers(0, CODES)), rng), rng, noisy=False)
    case.release_ps = low_half_release(rng, case.phase_ps)
    period = first_period(case) - 1 + position
    case.glitch = (period, CLOCK_PS + 1)
    start = pulse_start_ps(case.phase_ps)
    if position == 0:
        width = HALF_FRAME_PS - start
    else:
        code, current = measured_step(case, position - 1)
        width = case.widths_ps[current][code] + case.noise_ps[position - 1]
    wanted = start + width // 2 if position % 2 == 0 else (start + width + HALF_FRAME_PS) // 2
    # rising clk edges lie at the clk phase plus whole periods from every rise of fclk
    if edge_count is not None:
        edge = case.phase_ps + (edge_count - 1) * CLOCK_PS
    else:
        edge = (case.phase_ps + CLOCK_PS * round((wanted - case.phase_ps) / CLOCK_PS)
                + (HALF_PERIOD_PS if falling else 0))
    case.glitch = (period, edge - GLITCH_PS // 2)
    return case


def spike_after_done(case, rng, kind):
    """A high glitch of fclk in the low half of the second frame after done: 5 ns across a rising clk edge
    (kind 0) or a falling one (kind 1), or across as many rising edges as give no release (kind 2)."""
    measurements = calibration.calibrate(measure_of(case)).measurements
    period = first_period(case) + measurements + 1
    if kind == 2:
        edges = SPIKE_LONGEST_PS // CLOCK_PS
        lead, length = 1_000, (edges - 1) * CLOCK_PS + 2_000
    else:
        lead, length = GLITCH_PS // 2 - (HALF_PERIOD_PS if kind == 1 else 0), GLITCH_PS
    # rising clk edges lie at the clk phase plus whole periods from every fall of fclk
    first = -(-(SPIKE_MARGIN_PS + lead - case.phase_ps) // CLOCK_PS)
    last = (HALF_FRAME_PS - SPIKE_MARGIN_PS - length + lead - case.phase_ps) // CLOCK_PS
    offset = case.phase_ps + CLOCK_PS * int(rng.integers(first, last + 1)) - lead
    if not (SPIKE_MARGIN_PS <= offset and offset + length <= HALF_FRAME_PS - SPIKE_MARGIN_PS
            and length <= SPIKE_LONGEST_PS):
        raise LogicError(f"{case.name}: spike at {offset} ps for {length} ps outside the low half")
    case.spike = (period, offset, length)
    return case


def wild_case(rng, position, factor, name):
    """One reading of the position-th measured frame scaled by factor."""
    case = case_from(name, line_for(int(rng.integers(0, CODES)), rng), rng, noisy=False)
    code, current = measured_step(case, position)
    case.noise_ps[position] = round(case.widths_ps[current][code] * (factor - 1))
    return case


def stuck_case(rng, position, level):
    """pw stuck high or low for three frames from the position-th measured frame on, which ends
    calibration failed."""
    name = f"stuck_{'high' if level else 'low'}{position:02d}"
    case = case_from(name, line_for(int(rng.integers(0, CODES)), rng), rng, noisy=False)
    case.release_ps = low_half_release(rng, case.phase_ps)
    case.stuck = (first_period(case) + position, 3, level)
    case.best = NOT_JUDGED
    return case


def disturbed_cases(rng):
    glitches = [glitch_case(rng, position) for position in range(MEASUREMENTS)]
    glitches += [glitch_case(rng, position, falling=True) for position in (3, 6)]
    cases = []
    for position in range(MEASUREMENTS - 1):
        # a third of a 100 nA pulse, or three times a 400 nA one, falls outside its window
        factor = 1 / 3 if position % 2 == 0 else 3.0
        cases.append(wild_case(rng, position, factor, f"wild{position:02d}"))
    for position in range(0, MEASUREMENTS - 1, 2):
        # a 100 nA pulse 40 % long stays inside its window, and only the difference shows it
        cases.append(wild_case(rng, position, 1.4, f"wild_long{position:02d}"))
    for level in (1, 0):
        for position in (0, 7):
            cases.append(stuck_case(rng, position, level))

    # drawn last, so that the cases above keep their draws: across the 10th rising clk edge after the rise
    # of fclk, before release; the 28th, the last that stops release; and the 29th, which drops it one clk
    # period after it rises
    edges = [glitch_case(rng, position, edge_count=count) for position, count in ((2, 10), (4, 28), (6, 29))]
    glitches = [spike_after_done(case, rng, index % 3) for index, case in enumerate(glitches + edges)]
    return [record(case) for case in glitches[:-len(edges)] + cases + glitches[-len(edges):]]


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
        "reset_mid_pulse": [(6 * frame + half + 1_000_000, 100_000)],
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
        start = HALF_FRAME_PS + pulse_start_ps(phase)
        readings = [calibration.half_periods(start * PS, off_edge(start + width, phase) * PS, phase * PS)
                    for width in widths]
        release = off_edge(HALF_FRAME_PS + int(rng.integers(0, HALF_FRAME_PS // 2)), phase)
        records.append(("sweep", f"sweep{index}", {"clock": [phase, release], "widths": [len(widths), first, 1000],
                                                   "reading": [len(readings)] + readings}))
    return records


DIRECTED = {"codes.txt": code_cases, "invalid.txt": invalid_cases, "disturbed.txt": disturbed_cases,
            "release.txt": release_cases, "sweep.txt": sweep_cases, "reset.txt": reset_cases}


def directed_seed(name):
    return [SEED, 1 + list(DIRECTED).index(name)]


def main():
    parser = argparse.ArgumentParser(prog="python3 -m tests.cases.logic")
    parser.add_argument("folder", nargs="?", type=Path, default=FOLDER)
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    command = "python3 -m tests.cases.logic"

    jobs = []
    for corner in CORNERS:
        draws = model_draws(corner, DRAWS, DRAW_SEED)
        jobs.append((f"draws_{corner}.txt", corner_seed(corner),
                     lambda rng, corner=corner, draws=draws: draw_cases(corner, draws, rng)))
    jobs += [(name, directed_seed(name), make) for name, make in DIRECTED.items()]
    for name, seed, make in jobs:
        records = make(np.random.default_rng(seed))
        write_cases(arguments.folder / name, command, records)
        print(f"{arguments.folder / name}: {len(records)} cases")


if __name__ == "__main__":
    try:
        main()
    except (OSError, LogicError, ImportError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
