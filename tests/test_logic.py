import os
import subprocess
import sys
from pathlib import Path

import pytest

from biglum import calibration
from biglum.logic import LogicError, read_cases, read_figures, write_cases
from cases import logic as generator
from cases.logic import HALF_FRAME_PS, Case, LineChannel, expected, record, widths_of

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12


def stand_in():
    """Q = 250 fC + 2.5 fC a code and t0 = 0.5 us, noise free, so code 20 gives exactly 300 fC."""
    return LineChannel(250.0, 2.5, 0.5e-6)


def stand_in_case(noise=None, release=15_000_000):
    # the first clk edge comes 5 ns after the rise of pw, so every reading is width / 10 ns rounded
    channel = stand_in()
    return Case("stand_in", 5_000, release, widths_of(channel), noise or [0] * 12, best=channel.best_code)


def test_stand_in_best_code():
    assert stand_in().best_code == 20
    assert LineChannel(299.0 - 2.5 * 19, 2.5, 0.5e-6).best_code == 19
    assert LineChannel(301.0 - 2.5 * 20, 2.5, 0.5e-6).best_code == 20


def test_stand_in_calibrates_to_its_best_code():
    result, frames, trace = expected(stand_in_case())
    assert (result.code, result.t0_count, result.measurements, frames) == (20, 50, 12, 12)
    assert trace == [(16, 1, 340), (16, 4, 123), (24, 1, 360), (24, 4, 128), (20, 1, 350), (20, 4, 125),
                     (22, 1, 355), (22, 4, 126), (21, 1, 353), (21, 4, 126), (20, 1, 350), (20, 4, 125)]


def test_noise_lands_on_its_own_measurement():
    noise = [0] * 12
    noise[1] = 10_000
    noise[2] = -10_000
    _, _, trace = expected(stand_in_case(noise))
    assert trace[:3] == [(16, 1, 340), (16, 4, 124), (24, 1, 359)]


def test_release_in_the_low_half_waits_a_frame():
    _, frames, _ = expected(stand_in_case(release=5_000_000))
    assert frames == 13


def test_record_carries_the_expected_values():
    kind, name, fields = record(stand_in_case())
    assert (kind, name) == ("calibration", "stand_in")
    assert fields["expect"] == [20, 50, 12, 12, 20]
    assert fields["width1"][20] == 3_500_000
    assert fields["width4"][20] == 1_250_000


def test_a_pulse_on_a_clk_edge_moves_one_ps_later():
    assert generator.off_edge(10_000_000 + 1_230_000 + 5_000, 5_000) == 11_235_001
    assert generator.off_edge(10_000_000 + 1_230_001 + 5_000, 5_000) == 11_235_001


def test_a_dark_or_missing_pulse_stops_the_search():
    for mode, index in ((generator.DARK, 0), (generator.LOW, 0), (generator.DARK, 7), (generator.HIGH, 10)):
        case = stand_in_case()
        case.modes[index] = mode
        result, frames, _ = expected(case)
        assert (result.code, result.t0_count, result.measurements, frames) == (16, 255, index + 1, index + 1)


@pytest.mark.parametrize("offset, code", [(0, 12), (1, 12), (-1, 13)])
def test_the_nearer_of_the_last_two_codes_is_kept(offset, code):
    # dN = 200 + offset + 2 code: a tie at 12 and 13 keeps the lower code
    def measure(trial, current, index):
        n4 = 100 + trial
        return n4 if current == 4 else n4 + 200 + offset + 2 * trial

    result = calibration.calibrate(measure)
    n4 = 100 + code
    assert result.code == code
    assert result.t0_count == (4 * n4 - (n4 + 200 + offset + 2 * code) + 1) // 3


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


def test_committed_draws_match_the_model(tmp_path):
    draws = generator.model_draws(generator.DRAWS, generator.DRAW_SEED)
    write_cases(tmp_path / "draws.txt", "test",
                generator.draw_cases(draws, generator.np.random.default_rng([generator.SEED, 0])))
    written = (tmp_path / "draws.txt").read_text().splitlines()[1:]
    assert written == (ROOT / "tests/cases/logic/draws.txt").read_text().splitlines()[1:]


# case files and bench output

def good_case_file(path):
    write_cases(path, "test", [record(stand_in_case())])
    return path


def test_case_file_reads_back(tmp_path):
    (kind, name, fields), = read_cases(good_case_file(tmp_path / "cases.txt"))
    assert (kind, name, fields["expect"]) == ("calibration", "stand_in", [20, 50, 12, 12, 20])


@pytest.mark.parametrize("damage", ["missing", "header", "truncated", "word", "field", "range"])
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
    assert "printed no frames, code_err_lsb" in run.stderr
    assert "failures =" not in run.stdout


def test_command_fails_without_icarus(tmp_path):
    (tmp_path / "bin").mkdir()
    run = run_command(tmp_path, ROOT / "tests/cases/logic", str(tmp_path / "bin"))
    assert run.returncode != 0
    assert "iverilog is not on the PATH" in run.stderr
