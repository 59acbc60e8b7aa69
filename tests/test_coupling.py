import re
import subprocess
import sys
from pathlib import Path

import pytest

from biglum import coupling

ROOT = Path(__file__).resolve().parent.parent
UNIT_FF = 1.5 * 2.77 * 2.77 + 0.04 * 4 * 2.77


def netlist(wiring="Cw1 in out 4e-15", fixed=66, section=16, extra=(), name="core", ends=True):
    lines = ["* core, extracted by Magic", f".subckt {name} vdd vss in out vcm rst release vbp",
             "+ trim0 trim1 trim2 trim3 trim4"]
    lines += [f"X{k} in out cap_cmim l=2.77u w=2.77u" for k in range(fixed)]
    lines += [f"X{100 + k} in xcf_bottom4 cap_cmim l=2.77u w=2.77u" for k in range(section)]
    lines += ["X3 in xcf_bottom3 cap_cmim l=2.77u w=2.77u",
              "X4 xota_minus_drain in xota_tail xota_tail sg13_lv_pmos w=8u l=0.5u",
              "X5 xota_plus_drain vcm xota_tail xota_tail sg13_lv_pmos w=8u l=0.5u",
              "X6 xota_boost_plate out cap_cmim l=37.5u w=37.5u"]
    lines += [wiring] if wiring else []
    lines += list(extra)
    if ends:
        lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run_command(path):
    return subprocess.run([sys.executable, "-m", "biglum.coupling", str(path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_known_wiring_and_percentage(tmp_path):
    figures = coupling.measure(write(tmp_path, netlist("Cw1 in out 4e-15")))
    assert figures["cf16_units_ff"] == pytest.approx(82 * UNIT_FF)
    assert figures["wiring_in_out_ff"] == pytest.approx(4.0)
    assert figures["wiring_in_out_pct"] == pytest.approx(400 / (82 * UNIT_FF))


def test_unit_capacitance_follows_area_and_perimeter(tmp_path):
    figures = coupling.measure(write(tmp_path, netlist(fixed=1, section=1)))
    assert figures["cf16_units_ff"] == pytest.approx(2 * 11.9526, abs=0.002)


def test_either_node_order_and_suffixes_add_up(tmp_path):
    text = netlist("Cw1 out in 3e-15", extra=["C9 in out 0.5f $ **FLOATING", "C10 out vss 9f"])
    assert coupling.measure(write(tmp_path, text))["wiring_in_out_ff"] == pytest.approx(3.5)


def test_units_across_in_and_out_are_not_wiring(tmp_path):
    figures = coupling.measure(write(tmp_path, netlist(wiring="")))
    assert figures["wiring_in_out_ff"] == 0


def test_ota_couplings_largest_in_both_orders(tmp_path):
    first = ["Cw2 in xota_minus_drain 7e-15", "Cw3 xota_tail in 2e-15", "Cw4 in xota_plus_drain 1e-15"]
    second = ["Cw2 in xota_minus_drain 1e-15", "Cw3 xota_tail in 2e-15", "Cw4 xota_plus_drain in 7e-15"]
    one = coupling.measure(write(tmp_path, netlist(extra=first), "one.spice"))
    two = coupling.measure(write(tmp_path, netlist(extra=second), "two.spice"))
    assert one["in_minus_drain_ff"] == pytest.approx(7) and one["in_plus_drain_ff"] == pytest.approx(1)
    assert two["in_minus_drain_ff"] == pytest.approx(1) and two["in_plus_drain_ff"] == pytest.approx(7)
    assert one["in_tail_ff"] == pytest.approx(2) == two["in_tail_ff"]
    assert one["ota_coupling_max_ff"] == pytest.approx(7) == two["ota_coupling_max_ff"]


def test_other_subcircuits_are_left_out(tmp_path):
    other = ".subckt other in out\nCw1 in out 1e-12\n.ends other\n"
    figures = coupling.measure(write(tmp_path, other + netlist("Cw1 in out 2e-15") + other))
    assert figures["wiring_in_out_ff"] == pytest.approx(2.0)


def test_command_prints_figures(tmp_path):
    run = run_command(write(tmp_path, netlist("Cw1 in out 5e-15")))
    assert run.returncode == 0
    assert re.search(r"^wiring_in_out_ff = 5$", run.stdout, re.MULTILINE)


@pytest.mark.parametrize("text, message", [
    (netlist(name="ota"), "no subcircuit core"),
    (netlist(ends=False), "truncated"),
    (netlist("Cw1 in out 4e-15").replace(" in ", " input ").replace(" in\n", " input\n"), "no net in"),
    (netlist().replace(" out ", " output "), "no net out"),
    (netlist(fixed=0), "not the extracted core"),
    (netlist("Cw1 in out 4x-15"), "not a number"),
    (netlist("Cw1 in out"), "without two nodes"),
    (netlist("Cw1 in out -4e-15"), "negative"),
    (netlist(extra=["X7 in out cap_cmim l=2.77u"]), "without w and l"),
    ("", "no subcircuit core"),
])
def test_bad_netlists_fail(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(coupling.NetlistError, match=message):
        coupling.measure(path)
    run = run_command(path)
    assert run.returncode == 1 and "error" in run.stderr
    assert not re.search(r"^\w+ = ", run.stdout, re.MULTILINE)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        coupling.measure(tmp_path / "none.spice")
    assert run_command(tmp_path / "none.spice").returncode == 1


def test_truncated_extraction_fails(tmp_path):
    whole = netlist("Cw1 in out 4e-15")
    path = write(tmp_path, whole[: len(whole) // 2])
    with pytest.raises(coupling.NetlistError):
        coupling.measure(path)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a netlist at all" * 10)
    with pytest.raises(coupling.NetlistError):
        coupling.measure(path)
    assert run_command(path).returncode == 1


def test_schematic_core_fails(tmp_path):
    text = (".subckt core vdd vss in out\nxota vdd vss vcm in out vbp boost ota\n"
            "xcf vdd vss in out trim0 trim1 trim2 trim3 trim4 cf_array\n.ends core\n")
    with pytest.raises(coupling.NetlistError):
        coupling.measure(write(tmp_path, text))
