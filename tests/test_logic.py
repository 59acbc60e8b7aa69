import os
import subprocess
import sys
from pathlib import Path

import pytest

from biglum import calibration
from biglum.logic import (CLOCK_PS, CORNERS, GLITCH_PS, LOGIC_FILES, MEASUREMENTS, SPIKE_LONGEST_PS, LogicError,
                          misses_requirement, pulse_start_ps, read_cases, read_figures, write_cases)
from cases import logic as generator
from cases.logic import HALF_FRAME_PS, Case, LineChannel, expected, record, widths_of

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12


def stand_in():
    """Q = 250 fC + 2.5 fC a code and t0 = 0.5 us, noise free, so code 20 gives exactly 300 fC."""
    return LineChannel(250.0, 2.5, 0.5e-6)


def stand_in_case(noise=None, release=15_000_000):
    # pw rises 1 ns after the rising clk edge that raises release, so every reading is (width + 1 ns) / 10 ns
    # rounded down
    channel = stand_in()
    return Case("stand_in", 5_000, release, widths_of(channel), noise or [0] * MEASUREMENTS, best=channel.best_code)


def test_stand_in_best_code():
    assert stand_in().best_code == 20
    assert LineChannel(299.0 - 2.5 * 19, 2.5, 0.5e-6).best_code == 19
    assert LineChannel(301.0 - 2.5 * 20, 2.5, 0.5e-6).best_code == 20


def test_stand_in_calibrates_to_its_best_code():
    result, frames, trace = expected(stand_in_case())
    assert (result.code, result.t0_count, result.measurements, frames) == (20, 50, 12, 12)
    assert trace == [(16, 1, 340), (16, 4, 122), (24, 1, 360), (24, 4, 127), (20, 1, 350), (20, 4, 125),
                     (22, 1, 355), (22, 4, 126), (21, 1, 352), (21, 4, 125), (20, 1, 350), (20, 4, 125),
                     (-1, -1, -1)]


def test_noise_lands_on_its_own_measurement():
    noise = [0] * MEASUREMENTS
    noise[1] = 10_000
    noise[2] = -10_000
    _, _, trace = expected(stand_in_case(noise))
    assert trace[:3] == [(16, 1, 340), (16, 4, 123), (24, 1, 359)]


def test_pulse_starts_on_the_release_count():
    # release on the 30th rising clk edge, the first 5 ns after the rise of fclk, and pw 1 ns later
    assert pulse_start_ps(5_000) == 5_000 + 29 * 20_000 + 1_000
    assert pulse_start_ps(15_000) - pulse_start_ps(5_000) == 10_000


def test_readings_do_not_depend_on_the_clk_phase():
    channel = stand_in()
    readings = []
    for phase in (1, 5_000, 9_999, 10_001, 19_999):
        case = Case("stand_in", phase, 15_000_000, widths_of(channel), [0] * MEASUREMENTS, best=channel.best_code)
        readings.append(expected(case)[2])
    assert all(trace == readings[0] for trace in readings)


def test_release_in_the_low_half_waits_a_frame():
    _, frames, _ = expected(stand_in_case(release=5_000_000))
    assert frames == 13


def test_record_carries_the_expected_values():
    kind, name, fields = record(stand_in_case())
    assert (kind, name) == ("calibration", "stand_in")
    assert fields["expect"] == [20, 50, 0, 12, 12, 20, 0]
    assert fields["width1"][20] == 3_500_000
    assert fields["width4"][20] == 1_250_000


def test_a_pulse_on_a_clk_edge_moves_one_ps_later():
    assert generator.off_edge(10_000_000 + 1_230_000 + 5_000, 5_000) == 11_235_001
    assert generator.off_edge(10_000_000 + 1_230_001 + 5_000, 5_000) == 11_235_001


@pytest.mark.parametrize("edges", [0, 1])
def test_short_pulse_holds_the_edges_it_is_made_for(edges):
    case = stand_in_case()
    generator.short_pulse(case, 3, edges)
    _, _, trace = expected(case)
    assert trace[3][2] == edges
    assert trace[4][:2] == trace[3][:2]


def edges_within(case, start, end, falling=False):
    """Rising (or falling) clk edges strictly between two times counted from a fall of fclk."""
    first = case.phase_ps + (CLOCK_PS // 2 if falling else 0)
    return sum(start < first + k * CLOCK_PS < end for k in range(HALF_FRAME_PS // CLOCK_PS))


@pytest.mark.parametrize("count", [10, 28, 29])
def test_glitch_lies_across_its_rising_clk_edge_after_the_rise(count):
    case = generator.glitch_case(generator.np.random.default_rng(3), 4, edge_count=count)
    period, offset = case.glitch
    assert offset + GLITCH_PS // 2 == case.phase_ps + (count - 1) * CLOCK_PS
    result, _, trace = expected(case)
    assert trace[3][2] == -1 and trace[4][:2] == trace[3][:2]
    assert period == generator.first_period(case) + 3


@pytest.mark.parametrize("kind", [0, 1, 2])
def test_spike_lies_in_the_second_frame_after_done(kind):
    case = generator.glitch_case(generator.np.random.default_rng(5), 2)
    generator.spike_after_done(case, generator.np.random.default_rng(6), kind)
    period, offset, length = case.spike
    result, _, _ = expected(case)
    assert period == generator.first_period(case) + result.measurements + 1
    assert generator.SPIKE_MARGIN_PS <= offset and offset + length <= HALF_FRAME_PS - generator.SPIKE_MARGIN_PS
    assert edges_within(case, offset, offset + length) == {0: 1, 1: 0, 2: SPIKE_LONGEST_PS // CLOCK_PS}[kind]
    if kind == 1:
        assert edges_within(case, offset, offset + length, falling=True) == 1
    assert length <= SPIKE_LONGEST_PS


@pytest.mark.parametrize("mode, index", [(generator.DARK, 0), (generator.LOW, 0), (generator.DARK, 7),
                                         (generator.LOW, 11)])
def test_one_missing_pulse_is_measured_again(mode, index):
    case = stand_in_case()
    case.modes[index] = mode
    result, frames, trace = expected(case)
    assert (result.code, result.t0_count, result.failed, result.measurements, frames) == (20, 50, False, 13, 13)
    assert trace[index][2] == (-1 if mode == generator.DARK else 0)
    assert trace[index][:2] == trace[index + 1][:2]


@pytest.mark.parametrize("first, second", [(0, 1), (3, 9), (10, 11)])
def test_a_second_missing_pulse_ends_failed(first, second):
    case = stand_in_case()
    case.modes[first] = case.modes[second] = generator.DARK
    result, frames, _ = expected(case)
    assert (result.code, result.t0_count, result.failed, result.measurements, frames) == (16, 255, True, second + 1,
                                                                                         second + 1)


def test_pw_stuck_high_ends_failed_on_the_next_frame():
    case = stand_in_case()
    case.modes[4] = generator.HIGH
    result, _, _ = expected(case)
    assert (result.code, result.t0_count, result.failed, result.measurements) == (16, 255, True, 6)


def test_a_retry_with_a_waited_frame_ends_within_14_frames():
    case = stand_in_case(release=5_000_000)
    case.modes[11] = generator.DARK
    result, frames, _ = expected(case)
    assert (result.measurements, frames) == (13, 14)


@pytest.mark.parametrize("offset, code", [(0, 13), (1, 12), (-1, 13), (2, 12)])
def test_the_fitted_line_gives_the_code_rounded_half_up(offset, code):
    # dN = 200 + offset + 2 code reaches 225 at code (25 - offset) / 2
    def measure(trial, current, index):
        n4 = 100 + trial
        return n4 if current == 4 else n4 + 200 + offset + 2 * trial

    result = calibration.calibrate(measure)
    n4 = 100 + code
    assert (result.code, result.measurements, result.failed) == (code, 12, False)
    assert result.readings[-1][0] == code
    assert result.t0_count == (4 * n4 - (n4 + 200 + offset + 2 * code) + 1) // 3


def test_the_refit_over_six_readings_keeps_its_own_code():
    # a corrective pair that reads 6 half periods high pulls the line by one code
    def measure(trial, current, index):
        n4 = 100 + trial
        extra = 6 if index >= 10 and current == 1 else 0
        return n4 if current == 4 else n4 + 200 + 2 * trial + extra

    sums = calibration.Sums()
    result = calibration.calibrate(measure)
    for index in range(0, 12, 2):
        (code, _, single), (_, _, quadruple) = result.readings[index:index + 2]
        sums.add(code, single - quadruple)
    assert result.readings[10][0] == 13
    assert result.code == sums.target_code() == 12


def test_the_sums_give_the_least_squares_crossing():
    sums = calibration.Sums()
    for code, difference in ((16, 240), (8, 218), (12, 229), (10, 224), (11, 226)):
        sums.add(code, difference)
    slope, intercept = generator.np.polyfit([16, 8, 12, 10, 11], [240, 218, 229, 224, 226], 1)
    assert sums.target_code() == int((225 - intercept) / slope + 0.5)


def test_falling_readings_end_failed():
    def measure(trial, current, index):
        return 100 if current == 4 else 300 + 40 - trial

    result = calibration.calibrate(measure)
    assert (result.code, result.t0_count, result.failed, result.measurements) == (16, 255, True, 10)


@pytest.mark.parametrize("single, quadruple, valid", [
    (200, 50, True), (199, 49, False), (480, 150, True), (481, 150, False), (350, 200, True), (349, 200, False),
    (250, 50, True), (249, 49, False), (600, 300, True), (601, 301, False)])
def test_reading_windows(single, quadruple, valid):
    def measure(trial, current, index):
        if index < 2:
            return single if current == 1 else quadruple
        return 100 + trial if current == 4 else 300 + 2 * trial + 25

    result = calibration.calibrate(measure)
    assert (len(result.readings) > 2 and result.readings[2][0] != calibration.MID_CODE) == valid


@pytest.mark.parametrize("single", [481, 260, 700, 250])
def test_difference_out_of_window_measures_the_single_again(single):
    def measure(trial, current, index):
        if index == 0:
            return single
        return 100 + trial if current == 4 else 300 + 2 * trial + 25

    clean = calibration.calibrate(lambda trial, current, index: measure(trial, current, index + 1))
    result = calibration.calibrate(measure)
    assert result.readings[2][:2] == (calibration.MID_CODE, 1)
    assert (result.code, result.t0_count, result.failed) == (clean.code, clean.t0_count, False)
    assert result.measurements == clean.measurements + 1


@pytest.mark.parametrize("expect, miss", [
    ([20, 50, 0, 12, 12, 20, 0], 0), ([21, 50, 0, 12, 12, 20, 0], 0), ([22, 50, 0, 12, 12, 20, 0], 1),
    ([16, 255, 1, 2, 2, 20, 0], 1), ([16, 255, 1, 2, 2, -1, 0], 0), ([20, 50, 0, 13, 15, 20, 0], 1)])
def test_a_case_held_to_its_best_code_that_misses_is_flagged(expect, miss):
    assert misses_requirement(expect) == miss


@pytest.mark.parametrize("release_ns, clock_ns, frames", [
    (15_000, 5, 12), (5_000, 5, 13), (19_970, 5, 13), (19_930, 5, 12), (19_950, 15, 12), (19_950, 5, 13)])
def test_frames_from_the_release_of_rst_n(release_ns, clock_ns, frames):
    assert calibration.frames(release_ns * 1e-9, 12, 20e-6, clock_phase=clock_ns * 1e-9) == frames


def test_half_periods_counts_both_clk_edges():
    assert calibration.half_periods(0.0, 95e-9, 2e-9) == 10
    assert calibration.half_periods(0.0, 95e-9, 7e-9) == 9
    assert calibration.half_periods(95e-9, 0.0, 2e-9) == 0


def test_committed_directed_cases_match_their_generator(tmp_path):
    for index, (name, make) in enumerate(generator.DIRECTED.items(), start=1):
        write_cases(tmp_path / name, "test", make(generator.np.random.default_rng([generator.SEED, index])))
        written = (tmp_path / name).read_text().splitlines()[1:]
        assert written == (ROOT / "tests/cases/logic" / name).read_text().splitlines()[1:], name


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_draws_match_the_model(tmp_path, corner):
    draws = generator.model_draws(corner, generator.DRAWS, generator.DRAW_SEED)
    name = f"draws_{corner}.txt"
    write_cases(tmp_path / name, "test",
                generator.draw_cases(corner, draws, generator.np.random.default_rng(generator.corner_seed(corner))))
    written = (tmp_path / name).read_text().splitlines()[1:]
    assert written == (ROOT / "tests/cases/logic" / name).read_text().splitlines()[1:]


def test_draws_cover_every_corner():
    assert set(CORNERS) == {"typ", "slow_cold", "slow_hot", "fast_hot"}
    assert not (ROOT / "tests/cases/logic/draws.txt").exists()


# case files and bench output

def good_case_file(path):
    write_cases(path, "test", [record(stand_in_case())])
    return path


def test_case_file_reads_back(tmp_path):
    (kind, name, fields), = read_cases(good_case_file(tmp_path / "cases.txt"))
    assert (kind, name, fields["expect"]) == ("calibration", "stand_in", [20, 50, 0, 12, 12, 20, 0])


@pytest.mark.parametrize("damage", ["missing", "header", "truncated", "word", "field", "spike", "glitch", "range"])
def test_damaged_case_file_fails(tmp_path, damage):
    path = good_case_file(tmp_path / "cases.txt")
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "header":
        path.write_text(text.split("\n", 1)[1])
    elif damage == "truncated":
        path.write_text(text[:len(text) // 2])
    elif damage == "word":
        path.write_text(text.replace("noise 0 0", "noise 0 x"))
    elif damage == "field":
        path.write_text(text.replace("mode", "modes"))
    elif damage == "spike":
        path.write_text(text.replace("spike -1 0 0", f"spike 20 3000000 {SPIKE_LONGEST_PS + 1}"))
    elif damage == "glitch":
        path.write_text(text.replace("glitch -1 0", f"glitch 20 {CLOCK_PS}"))
    else:
        path.write_text(text.replace("clock 5000", "clock 10000"))
    with pytest.raises(LogicError):
        read_cases(path)


def test_bench_figures_are_read():
    text = "fail: one\ncases = 3\nfailures = 1\nframes = 13\ncode_err_lsb = 1\n"
    assert read_figures(text, ("cases", "failures", "frames", "code_err_lsb")) == \
        {"cases": 3, "failures": 1, "frames": 13, "code_err_lsb": 1}


@pytest.mark.parametrize("text", ["cases = 3\nfailures = 0\n", "cases = 3\nfailures = x\nframes = 1\n",
                                  "cases = 3\nfailures = 0\nframes = 1\nframes = 2\n"])
def test_bench_output_without_its_figures_fails(text):
    with pytest.raises(LogicError):
        read_figures(text, ("cases", "failures", "frames"))


# the command, with stand-ins for the simulator where it must not get that far

def run_command(tmp_path, cases, path=None):
    environment = dict(os.environ, PATH=path or os.environ["PATH"])
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "biglum.logic", "--cases", str(cases), "--out", str(tmp_path / "build")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def copy_cases(folder):
    folder.mkdir()
    for source in (ROOT / "tests/cases/logic").glob("*.txt"):
        (folder / source.name).write_text(source.read_text())
    return folder


def test_command_fails_on_a_missing_case_file(tmp_path):
    cases = copy_cases(tmp_path / "cases")
    (cases / "release.txt").unlink()
    run = run_command(tmp_path, cases)
    assert run.returncode != 0
    assert "release.txt: case file missing" in run.stderr
    assert "failures =" not in run.stdout


def test_command_fails_on_a_garbled_case_file(tmp_path):
    cases = copy_cases(tmp_path / "cases")
    path = cases / "codes.txt"
    path.write_text(path.read_text().replace("width4", "width 4", 1))
    run = run_command(tmp_path, cases)
    assert run.returncode != 0
    assert "codes.txt" in run.stderr
    assert "failures =" not in run.stdout


def fake_tools(folder, bench_output):
    folder.mkdir()
    (folder / "iverilog").write_text("#!/bin/sh\nwhile [ $# -gt 0 ]; do [ \"$1\" = -o ] && : > \"$2\"; shift; done\n")
    (folder / "vvp").write_text(f"#!/bin/sh\nprintf '{bench_output}'\n")
    for tool in ("iverilog", "vvp"):
        (folder / tool).chmod(0o755)
    return str(folder)


def test_command_fails_on_a_bench_without_its_result_lines(tmp_path):
    tools = fake_tools(tmp_path / "bin", "cases = 292\\nfailures = 0\\n")
    run = run_command(tmp_path, ROOT / "tests/cases/logic", tools)
    assert run.returncode != 0
    assert "printed no misses, frames, move_cycles, code_err_lsb, releases" in run.stderr
    assert "failures =" not in run.stdout


def test_command_fails_on_a_bench_that_saw_no_release(tmp_path):
    cases = sum(len(read_cases(ROOT / "tests/cases/logic" / name)) for name in LOGIC_FILES)
    figures = (f"cases = {cases}\\nfailures = 0\\nmisses = 0\\nframes = 14\\nmove_cycles = 122\\ncode_err_lsb = 1\\n"
               "releases = 0\\n")
    run = run_command(tmp_path, ROOT / "tests/cases/logic", fake_tools(tmp_path / "bin", figures))
    assert run.returncode != 0
    assert "logic_bench checked no release" in run.stderr
    assert "failures =" not in run.stdout


def test_command_fails_without_icarus(tmp_path):
    (tmp_path / "bin").mkdir()
    run = run_command(tmp_path, ROOT / "tests/cases/logic", str(tmp_path / "bin"))
    assert run.returncode != 0
    assert "iverilog is not on the PATH" in run.stderr
