import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("core_layout", pathlib.Path(__file__).parent.parent / "layout" / "core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def centroid(places):
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


def test_sections_have_their_unit_counts():
    plan = core.centroid_plan()
    for net, count in core.SECTIONS.items():
        assert sum(1 for value in plan.values() if value == net) == count
    assert sum(1 for value in plan.values() if value == "vss") == 11 * 13 - 99


def test_every_section_is_centred_on_the_middle_unit():
    plan = core.centroid_plan()
    assert plan[(5, 6)] == "bottom0"
    for net in core.SECTIONS:
        assert centroid([place for place, value in plan.items() if value == net]) == pytest.approx((5, 6))


def test_large_sections_spread_over_the_array():
    plan = core.centroid_plan()
    rows = {r for (r, _), value in plan.items() if value == "bottom4"}
    columns = {c for (_, c), value in plan.items() if value == "bottom4"}
    assert len(rows) >= 5 and len(columns) >= 5


def test_unit_counts_that_do_not_fill_the_array_fail(monkeypatch):
    monkeypatch.setattr(core, "SECTIONS", dict(core.SECTIONS, out=64))
    with pytest.raises(SystemExit):
        core.centroid_plan()


def test_a_second_odd_section_fails(monkeypatch):
    monkeypatch.setattr(core, "SECTIONS", dict(core.SECTIONS, out=65, bottom1=3))
    with pytest.raises(SystemExit):
        core.centroid_plan()


def test_active_units_have_a_closed_ring_of_dummies():
    plan = core.centroid_plan()
    active = {place for place, value in plan.items() if value != "vss"}
    for r, c in active:
        for dr in (-1, 0, 1):
            for dc in (-1, 0, 1):
                assert (r + dr, c + dc) in plan
    assert all(0 < r < 10 and 0 < c < 12 for r, c in active)
