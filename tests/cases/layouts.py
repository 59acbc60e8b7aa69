"""Writes the small layouts that tests/test_rules.py checks: python3 tests/cases/layouts.py [FOLDER]."""
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def tie(x, y, size=2.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1))]


def nplus(x, y, width=2.0, height=2.0):
    return [(ACTIV, (x, y, x + width, y + height))]


# name: (shapes in drawing order, known figures)
# tie reach: the farthest point of the N+ area from the tie, by hand
CASES = {
    "reach_clean_tie_first": (tie(17, 0) + nplus(0, 0), {"lub_worst_um": 17.0, "lub_violations": 0}),
    "reach_clean_nplus_first": (nplus(0, 0) + tie(17, 0), {"lub_worst_um": 17.0, "lub_violations": 0}),
    "reach_far_tie_first": (tie(24, 0) + nplus(0, 0), {"lub_worst_um": 24.0, "lub_violations": 1}),
    "reach_far_nplus_first": (nplus(0, 0) + tie(24, 0), {"lub_worst_um": 24.0, "lub_violations": 1}),
    "reach_diagonal_clean": (nplus(0, 0, 1, 1) + tie(13, 13), {"lub_worst_um": 18.385, "lub_violations": 0}),
    "reach_diagonal_far": (nplus(0, 0, 1, 1) + tie(15, 15), {"lub_worst_um": 21.213, "lub_violations": 1}),
    "reach_two_areas_near_first": (nplus(0, 0) + nplus(40, 0) + tie(10, 0),
                                   {"lub_worst_um": 30.0, "lub_violations": 1}),
    "reach_two_areas_far_first": (nplus(40, 0) + nplus(0, 0) + tie(10, 0),
                                  {"lub_worst_um": 30.0, "lub_violations": 1}),
    "reach_nwell_only": (nplus(0, 0) + [(NWELL, (-1, -1, 3, 3))] + tie(40, 0),
                         {"lub_worst_um": 0.0, "lub_violations": 0}),
    "metal1_clean_wide_first": ([(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.75, 0, 0.91, 5))],
                                {"space_m1_e_um": 0.25, "wide_space_violations": 0}),
    "metal1_clean_narrow_first": ([(METAL1, (0.75, 0, 0.91, 5)), (METAL1, (0, 0, 0.5, 5))],
                                  {"space_m1_e_um": 0.25, "wide_space_violations": 0}),
    "metal1_close_wide_first": ([(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.86, 5))],
                                {"space_m1_e_um": 0.2, "wide_space_violations": 1}),
    "metal1_close_narrow_first": ([(METAL1, (0.7, 0, 0.86, 5)), (METAL1, (0, 0, 0.5, 5))],
                                  {"space_m1_e_um": 0.2, "wide_space_violations": 1}),
    "metal1_narrow_pair": ([(METAL1, (0, 0, 0.3, 5)), (METAL1, (0.5, 0, 0.8, 5))],
                           {"space_m1_e_um": 1.0, "wide_space_violations": 0}),
    "metal1_short_run": ([(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 4.2, 0.86, 9))],
                         {"space_m1_e_um": 1.0, "wide_space_violations": 0}),
    "metal2_close": ([(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.72, 0, 0.92, 5))],
                     {"space_mn_e_um": 0.22, "wide_space_violations": 1}),
    "metal2_clean": ([(METAL2, (0.76, 0, 0.96, 5)), (METAL2, (0, 0, 0.5, 5))],
                     {"space_mn_e_um": 0.26, "wide_space_violations": 0}),
    "metal3_very_wide_close": ([(METAL3, (0, 0, 12, 12)), (METAL3, (12.5, 0, 13, 12))],
                               {"space_mn_f_um": 0.5, "wide_space_violations": 1}),
    "metal3_very_wide_clean": ([(METAL3, (12.7, 0, 13.2, 12)), (METAL3, (0, 0, 12, 12))],
                               {"space_mn_f_um": 0.7, "wide_space_violations": 0}),
    "metal2_both_wide_close": ([(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.7, 0, 1.2, 5))],
                               {"space_mn_e_um": 0.2, "wide_space_violations": 1}),
    "metal2_shielded": ([(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.76, 0, 0.96, 5)), (METAL2, (1.22, 0, 1.72, 5))],
                        {"space_mn_e_um": 0.26, "wide_space_violations": 0}),
    "metal1_notch_close": ([(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.5, 0, 1.2, 0.5)), (METAL1, (0.7, 0, 1.2, 5))],
                           {"space_m1_e_um": 0.2, "wide_space_violations": 1}),
    "metal1_neck_short_runs": ([(METAL1, (0, 0, 2, 2)), (METAL1, (2, 0.9, 2.2, 1.1)), (METAL1, (2.2, 0, 4, 2))],
                               {"space_m1_e_um": 1.0, "wide_space_violations": 0}),
    "metal1_neck_close": ([(METAL1, (0, 0, 2, 5)), (METAL1, (2, 2.4, 2.2, 2.6)), (METAL1, (2.2, 0, 4, 5))],
                          {"space_m1_e_um": 0.2, "wide_space_violations": 2}),
    "topmetal2_close": ([(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10, 0, 13, 60))],
                        {"space_tm2_br_um": 4.0, "wide_space_violations": 1}),
    "topmetal2_clean": ([(TOPMETAL2, (11.5, 0, 14.5, 60)), (TOPMETAL2, (0, 0, 6, 60))],
                        {"space_tm2_br_um": 5.5, "wide_space_violations": 0}),
}


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for (layer, datatype), (left, bottom, right, top_edge) in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (shapes, _) in CASES.items():
        write(folder / f"{name}.gds", shapes)
    return folder


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "layouts")
