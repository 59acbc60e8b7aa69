import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from biglum import rules

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import layouts  # noqa: E402

FOLDER = Path(__file__).parent / "cases" / "layouts"
ROOT = Path(__file__).resolve().parent.parent


def run_command(path):
    return subprocess.run([sys.executable, "-m", "biglum.rules", str(path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


@pytest.fixture(scope="module")
def cases():
    return layouts.write_all(FOLDER)


@pytest.mark.parametrize("name", sorted(layouts.CASES))
def test_known_figures(cases, name):
    _, expected = layouts.CASES[name]
    figures = rules.measure(cases / f"{name}.gds")
    for figure, value in expected.items():
        assert figures[figure] == pytest.approx(value, abs=0.03), figure


def test_rows_agree_with_violations(cases):
    for name, (_, expected) in layouts.CASES.items():
        figures = rules.measure(cases / f"{name}.gds")
        clean = figures["lub_violations"] == 0 and figures["wide_space_violations"] == 0
        assert clean == (expected.get("lub_violations", 0) == 0 and expected.get("wide_space_violations", 0) == 0)
        assert clean == (figures["lub_worst_um"] <= 20 and figures["wide_space_margin_um"] >= 0), name


def test_no_tie_is_infinite(tmp_path):
    path = tmp_path / "alone.gds"
    layouts.write(path, layouts.nplus(0, 0))
    figures = rules.measure(path)
    assert math.isinf(figures["lub_worst_um"])
    assert figures["lub_violations"] == 1


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rules.measure(tmp_path / "none.gds")
    assert run_command(tmp_path / "none.gds").returncode == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream at all" * 10)
    with pytest.raises(rules.LayoutError):
        rules.measure(path)
    run = run_command(path)
    assert run.returncode == 1 and "error" in run.stderr
    assert not re.search(r"^\w+ = ", run.stdout, re.MULTILINE)


def test_truncated_layout_fails(cases, tmp_path):
    whole = (cases / "metal1_close_wide_first.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(rules.LayoutError):
        rules.measure(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(rules.LayoutError):
        rules.measure(path)


def test_unknown_cell_fails(cases):
    with pytest.raises(rules.LayoutError):
        rules.measure(cases / "metal2_clean.gds", cell="core")


def labelled(path, names):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    metal = layout.layer(8, 0)
    label = layout.layer(8, 25)
    for k, name in enumerate(names):
        top.shapes(metal).insert(db.DBox(k, 0, k + 0.5, 0.5))
        top.shapes(label).insert(db.DText(name, k + 0.25, 0.25))
    layout.write(str(path))


def test_ports_match_the_netlist(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* extracted\n.subckt core vdd vss in\n+ out\nx1 in out vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    labelled(tmp_path / "whole.gds", ["vdd", "vss", "in", "out"])
    assert rules.measure(tmp_path / "whole.gds", "core", netlist)["lub_violations"] == 0
    labelled(tmp_path / "short.gds", ["vdd", "vss", "in"])
    with pytest.raises(rules.LayoutError, match="out"):
        rules.measure(tmp_path / "short.gds", "core", netlist)
    with pytest.raises(rules.LayoutError):
        rules.subcircuit_ports(netlist, "other")
    with pytest.raises(FileNotFoundError):
        rules.measure(tmp_path / "whole.gds", "core", tmp_path / "none.spice")
