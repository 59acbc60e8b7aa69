import pytest

from biglum.cal import line_code, step_source


def test_line_code_hits_the_target():
    assert line_code(255.0, 364.0) == round(31 * 45 / 109)
    assert line_code(200.0, 400.0) == 16


def test_line_code_clamps_to_the_range():
    assert line_code(310.0, 420.0) == 0
    assert line_code(200.0, 290.0) == 31


def test_line_code_refuses_a_falling_line():
    with pytest.raises(RuntimeError):
        line_code(364.0, 255.0)


def test_step_source_moves_in_the_low_half():
    assert step_source("cal1", [1, 0, 1], 20, 1.2) == "vcal1 cal1_source 0 pwl(0 1.2 25u 1.2 25.0001u 0 45u 0 45.0001u 1.2)"
    assert step_source("trim4", [0, 0, 1, 1], 20, 1.2) == "vtrim4 trim4_source 0 pwl(0 0 45u 0 45.0001u 1.2)"
