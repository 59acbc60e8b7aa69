import json
import sys

import pytest

from biglum import calibration, model, search_study
from tests.test_model import parameters


def line_channel(offset, step, noise=None):
    noise = noise or {}

    def measure(code, current, index):
        quadruple = 80
        single = quadruple + offset + step * code
        return (single if current == 1 else quadruple) + noise.get(index, 0)
    return measure


@pytest.mark.parametrize("search", [calibration.calibrate, search_study.nearer_of_two])
def test_both_searches_end_at_the_exact_code_of_a_quiet_line(search):
    result = search(line_channel(150, 3))
    assert (result.code, result.measurements, result.failed) == (25, 12, False)


def test_nearer_of_two_keeps_the_nearer_of_the_last_two_pairs():
    result = search_study.nearer_of_two(line_channel(151, 3))
    assert result.code == 25
    assert result.t0_count == calibration.t0_from_pair(80 + 151 + 75, 80)


def test_nearer_of_two_takes_the_lower_code_on_a_tie():
    result = search_study.nearer_of_two(line_channel(151, 3, {10: 3}))
    assert [code for code, _, _ in result.readings[::2]] == [16, 24, 28, 26, 25, 24]
    assert result.code == 24


def test_nearer_of_two_fails_on_a_missing_reading():
    def dark(code, current, index):
        return None if index == 3 else line_channel(150, 3)(code, current, index)
    result = search_study.nearer_of_two(dark)
    assert result.failed and result.code == calibration.MID_CODE and result.t0_count == calibration.T0_FAILED


def test_study_row_of_a_quiet_channel():
    row = search_study.study(parameters(), "nearer of two", 1.0)
    assert row.draws_2lsb == [0] * len(search_study.SEEDS)
    assert row.worst_lsb == 0 and row.frames in (12, 13)


def write_corners(folder, wrong=None):
    for corner in search_study.CORNERS:
        parameters(corner=wrong if corner == "slow_hot" and wrong else corner).save(folder / f"model_{corner}.json")


def test_study_refuses_a_file_of_another_corner(tmp_path, monkeypatch):
    write_corners(tmp_path, wrong="typ")
    monkeypatch.setattr(sys, "argv", ["search_study", str(tmp_path)])
    with pytest.raises(model.ModelError, match="slow_hot"):
        search_study.main()


def test_study_refuses_a_missing_corner(tmp_path, monkeypatch):
    write_corners(tmp_path)
    (tmp_path / "model_fast_hot.json").unlink()
    monkeypatch.setattr(sys, "argv", ["search_study", str(tmp_path)])
    with pytest.raises(FileNotFoundError):
        search_study.main()
