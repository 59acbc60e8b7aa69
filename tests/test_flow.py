import json

import pytest

from biglum.flow import FlowError, cell_figures, drc_violations, router_violations, worst_slacks

DRC_ITEM = """  <item>
   <category>'M2.b'</category>
   <cell>biglum_cal</cell>
   <values>
    <value>edge-pair: (10,2;10,3)/(10.1,3;10.1,2)</value>
   </values>
  </item>
"""


def write_route_metrics(path, errors=3, antenna_nets=2):
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 470,
                                "detailedroute__route__drc_errors": errors,
                                "detailedroute__antenna__violating__nets": antenna_nets}))
    return path


def write_drc_report(path, items):
    path.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories>\n </categories>\n'
                    f" <items>\n{DRC_ITEM * items} </items>\n</report-database>\n")
    return path


def write_slacks(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_router_violations_add_drc_errors_and_antenna_nets(tmp_path):
    assert router_violations(write_route_metrics(tmp_path / "route.json")) == 5
    assert router_violations(write_route_metrics(tmp_path / "clean.json", 0, 0)) == 0


def test_router_violations_fail_without_the_final_count(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 470,
                                "detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(FlowError, match="drc_errors"):
        router_violations(path)


def test_router_violations_fail_on_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowError, match="not valid JSON"):
        router_violations(path)
    with pytest.raises(FlowError, match="missing"):
        router_violations(tmp_path / "absent.json")


def test_router_violations_fail_on_a_count_that_is_not_a_whole_number(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": "none",
                                "detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(FlowError, match="no count"):
        router_violations(path)


def test_drc_violations_count_items(tmp_path):
    assert drc_violations(write_drc_report(tmp_path / "three.lyrdb", 3)) == 3
    assert drc_violations(write_drc_report(tmp_path / "clean.lyrdb", 0)) == 0


def test_drc_violations_fail_on_a_truncated_or_missing_report(tmp_path):
    path = write_drc_report(tmp_path / "drc.lyrdb", 2)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(FlowError, match="not a complete report"):
        drc_violations(path)
    with pytest.raises(FlowError, match="missing"):
        drc_violations(tmp_path / "absent.lyrdb")


def test_drc_violations_fail_without_an_item_list(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text("<report-database><categories/></report-database>")
    with pytest.raises(FlowError, match="no item list"):
        drc_violations(path)


def test_worst_slacks_take_the_worse_corner_of_each_check(tmp_path):
    path = write_slacks(tmp_path / "slacks.txt", ["slow max 1.25", "slow min 0.40", "fast max 6.10", "fast min 0.11"])
    assert worst_slacks(path) == (pytest.approx(1.25), pytest.approx(0.11))
    path = write_slacks(tmp_path / "swapped.txt", ["slow max 6.10", "slow min 0.11", "fast max 1.25", "fast min 0.40"])
    assert worst_slacks(path) == (pytest.approx(1.25), pytest.approx(0.11))


def test_worst_slacks_keep_the_sign(tmp_path):
    path = write_slacks(tmp_path / "slacks.txt", ["slow max -0.86", "slow min 0.26", "fast max 5.4", "fast min -0.02"])
    assert worst_slacks(path) == (pytest.approx(-0.86), pytest.approx(-0.02))


def test_worst_slacks_fail_on_a_missing_corner(tmp_path):
    path = write_slacks(tmp_path / "slacks.txt", ["slow max 1.25", "slow min 0.40", "fast max 6.10"])
    with pytest.raises(FlowError, match="no slack for fast min"):
        worst_slacks(path)


def test_worst_slacks_fail_on_a_garbled_line(tmp_path):
    path = write_slacks(tmp_path / "slacks.txt", ["slow max 1.25", "slow min", "fast max 6.10", "fast min 0.11"])
    with pytest.raises(FlowError, match="unreadable line"):
        worst_slacks(path)
    path = write_slacks(tmp_path / "word.txt", ["slow max 1.25", "slow min none", "fast max 6.10", "fast min 0.11"])
    with pytest.raises(FlowError, match="unreadable slack"):
        worst_slacks(path)


def test_worst_slacks_fail_where_no_path_is_constrained(tmp_path):
    for value in ["1e+30", "nan", "-inf"]:
        path = write_slacks(tmp_path / "slacks.txt", ["slow max 1.25", f"slow min {value}", "fast max 6.10",
                                                      "fast min 0.11"])
        with pytest.raises(FlowError, match="no constrained path"):
            worst_slacks(path)


def test_worst_slacks_fail_on_a_missing_or_empty_file(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        worst_slacks(tmp_path / "absent.txt")
    with pytest.raises(FlowError, match="no slack"):
        worst_slacks(write_slacks(tmp_path / "empty.txt", []))


def write_final_report(path, fields):
    path.write_text(json.dumps(fields))
    return path


def test_cell_figures_read_count_and_area(tmp_path):
    path = write_final_report(tmp_path / "6_report.json", {"finish__design__instance__count__stdcell": 1930,
                                                            "finish__design__instance__area__stdcell": 22504.2})
    assert cell_figures(path) == (1930, pytest.approx(22504.2))


@pytest.mark.parametrize("fields, message", [
    ({"finish__design__instance__area__stdcell": 22504.2}, "no count"),
    ({"finish__design__instance__count__stdcell": 1930}, "no cell area"),
    ({"finish__design__instance__count__stdcell": 1930, "finish__design__instance__area__stdcell": "n/a"}, "no cell area"),
    ({"finish__design__instance__count__stdcell": 1930, "finish__design__instance__area__stdcell": 0}, "no cell area")])
def test_cell_figures_fail_without_a_count_or_an_area(tmp_path, fields, message):
    with pytest.raises(FlowError, match=message):
        cell_figures(write_final_report(tmp_path / "6_report.json", fields))
