from pathlib import Path

import pytest

from biglum import cal, model
from biglum.cal import array_shape, cap_coefficient, cap_units, code_charges, mismatch_header, printed, true_charge
from biglum.pairs import step_source

HEADER = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.option seed=1 reltol=1e-4
.param vdd=1.2
"""


def test_step_source_moves_in_the_low_half():
    assert step_source("cal1", [1, 0, 1], 20, 1.2) == "vcal1 cal1_source 0 pwl(0 1.2 25u 1.2 25.0001u 0 45u 0 45.0001u 1.2)"
    assert step_source("trim4", [0, 0, 1, 1], 20, 1.2) == "vtrim4 trim4_source 0 pwl(0 0 45u 0 45.0001u 1.2)"


def test_mismatch_header_swaps_the_sections_and_the_seed():
    text = mismatch_header(HEADER, 123)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerCAP.lib cap_typ_mismatch" in text
    assert "cornerHBT.lib hbt_typ\n" in text
    assert "seed=123" in text and "seed=1 " not in text


def test_mismatch_header_refuses_a_header_without_models():
    with pytest.raises(RuntimeError):
        mismatch_header(".param vdd=1.2\n", 5)


def test_printed_reads_each_value_once():
    text = "ratio_1x = 9.99e-01\nratio_4x = 1.0002\n"
    assert printed(text, ["ratio_1x", "ratio_4x"], "deck") == {"ratio_1x": 0.999, "ratio_4x": 1.0002}


@pytest.mark.parametrize("text", ["ratio_1x = 1\n", "ratio_1x = 1\nratio_1x = 1\nratio_4x = 1\n",
                                  "ratio_1x = nan\nratio_4x = 1\n", "ratio_1x = 1\nratio_4x = x\n"])
def test_printed_refuses_missing_repeated_or_garbled_values(text):
    with pytest.raises(RuntimeError):
        printed(text, ["ratio_1x", "ratio_4x"], "deck")


def core_netlist(tmp_path, sections=(1, 2, 4, 8, 16), fixed=66, last_area="2.77u w=2.77u"):
    lines = [".subckt core vdd vss in out vcm rst vbp trim0 trim1 trim2 trim3 trim4"]
    lines += [f"X{k} in out cap_cmim l=2.77u w=2.77u" for k in range(fixed - 1)]
    lines.append(f"Xlast in out cap_cmim l={last_area}")
    for bit, units in enumerate(sections):
        lines += [f"Xs{bit}_{k} in bottom{bit} cap_cmim l=2.77u w=2.77u" for k in range(units)]
    lines += ["Xdummy vss vss cap_cmim l=2.77u w=2.77u", "Xmiller a b cap_cmim l=28u w=28u", ".ends"]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cap_units_counts_the_array(tmp_path):
    area, fixed = cap_units(core_netlist(tmp_path))
    assert area == pytest.approx(2.77 * 2.77)
    assert fixed == 66


def test_cap_units_refuses_wrong_sections_or_sizes(tmp_path):
    with pytest.raises(RuntimeError):
        cap_units(core_netlist(tmp_path, sections=(1, 2, 4, 8, 8)))
    with pytest.raises(RuntimeError):
        cap_units(core_netlist(tmp_path, last_area="3u w=3u"))
    path = tmp_path / "empty.spice"
    path.write_text(".subckt ota a b\n.ends\n")
    with pytest.raises(RuntimeError):
        cap_units(path)


def test_cap_coefficient_reads_the_kit_line(tmp_path):
    path = tmp_path / "caps.lib"
    path.write_text(".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'\n")
    assert cap_coefficient(path) == 0.01
    path.write_text(".param cap_carea_mm=1\n")
    with pytest.raises(RuntimeError):
        cap_coefficient(path)
    with pytest.raises(FileNotFoundError):
        cap_coefficient(tmp_path / "missing.lib")


def delays():
    return cal.Partial(swing_v=0.3, comparator_offset_v=0.2e-3, delay_100_s=14e-9, delay_400_s=9e-9)


def widths(charge, t0, current_1x, current_4x, partial):
    def width(current):
        return charge / current + t0 + model.comparator_delay(partial, current * partial.swing_v / charge)
    return width(current_1x), width(current_4x)


def test_true_charge_recovers_q_and_t0_in_either_order():
    partial = delays()
    pair = widths(300e-15, 0.7e-6, 99.9e-9, 400.4e-9, partial)
    charge, t0 = true_charge(pair, 99.9e-9, 400.4e-9, partial)
    assert charge == pytest.approx(300e-15, rel=1e-6)
    assert t0 == pytest.approx(0.7e-6, rel=1e-6)
    swapped, t0_swapped = true_charge(pair[::-1], 400.4e-9, 99.9e-9, partial)
    assert swapped == pytest.approx(300e-15, rel=1e-6)
    assert t0_swapped == pytest.approx(0.7e-6, rel=1e-6)


def test_true_charge_takes_the_slope_part_out():
    partial = delays()
    pair = widths(300e-15, 0.7e-6, 100e-9, 400e-9, partial)
    naive = (pair[0] - pair[1]) / (1 / 100e-9 - 1 / 400e-9)
    assert naive > 300.4e-15
    assert true_charge(pair, 100e-9, 400e-9, partial)[0] == pytest.approx(300e-15, rel=1e-6)


KNOWN = {0: (250e-15, 0.80e-6), 15: (306e-15, 0.78e-6), 16: (311e-15, 0.77e-6), 31: (370e-15, 0.72e-6)}


def known_pairs(partial):
    return {code: widths(charge, t0, 99.9e-9, 400.4e-9, partial) for code, (charge, t0) in KNOWN.items()}


def test_code_charges_meet_the_four_codes():
    partial = delays()
    found = code_charges(known_pairs(partial), 99.9e-9, 400.4e-9, partial)
    assert sorted(found) == [0, 15, 16, 31]
    for code, (charge, t0) in KNOWN.items():
        assert found[code][0] == pytest.approx(charge, rel=1e-6)
        assert found[code][1] == pytest.approx(t0, rel=1e-6)


def test_code_charges_give_a_model_that_meets_every_measured_pair():
    partial = delays()
    pairs = known_pairs(partial)
    found = code_charges(pairs, 99.9e-9, 400.4e-9, partial)
    fields = dict(corner="typ", swing_v=0.3, iref_a=100e-9, frame_s=20e-6, delay_100_s=14e-9, delay_400_s=9e-9,
                  comparator_offset_v=0.2e-3, ratio_1x=0.999, ratio_4x=1.001, covariance=[[0.0] * 3] * 3,
                  cap_unit_sigma=0.0, fixed_units=66, noise_100_v=0.0, noise_400_v=0.0, leakage_a=0.0)
    fields.update({f"q_code{code}_fc": q * 1e15 for code, (q, _) in found.items()})
    fields.update({f"t0_code{code}_s": t0 for code, (_, t0) in found.items()})
    channel = model.nominal(model.Parameters(**fields))
    for code, (width_1x, width_4x) in pairs.items():
        assert channel.pulse_width(code, 1) == pytest.approx(width_1x, rel=1e-9)
        assert channel.pulse_width(code, 4) == pytest.approx(width_4x, rel=1e-9)


def test_code_charges_refuse_a_missing_or_extra_code():
    partial = delays()
    pairs = known_pairs(partial)
    del pairs[15]
    with pytest.raises(RuntimeError, match="codes"):
        code_charges(pairs, 99.9e-9, 400.4e-9, partial)
    pairs = known_pairs(partial)
    pairs[8] = pairs[15]
    with pytest.raises(RuntimeError, match="codes"):
        code_charges(pairs, 99.9e-9, 400.4e-9, partial)


def test_code_charges_refuse_swapped_pairs():
    partial = delays()
    pairs = known_pairs(partial)
    pairs[15], pairs[16] = pairs[16], pairs[15]
    with pytest.raises(RuntimeError, match="does not rise"):
        code_charges(pairs, 99.9e-9, 400.4e-9, partial)
    pairs = known_pairs(partial)
    pairs[0] = pairs[0][::-1]
    with pytest.raises(RuntimeError, match="no positive Q"):
        code_charges(pairs, 99.9e-9, 400.4e-9, partial)


def test_array_shape_in_lsb():
    channel = model.Parameters(corner="typ", swing_v=0.3, iref_a=100e-9, frame_s=20e-6, q_code0_fc=250.0,
                               q_code15_fc=250.0 + 15.5 * 4, q_code16_fc=250.0 + 16.3 * 4, q_code31_fc=250.0 + 31 * 4,
                               t0_code0_s=0.7e-6, t0_code15_s=0.7e-6, t0_code16_s=0.7e-6, t0_code31_s=0.7e-6,
                               delay_100_s=10e-9, delay_400_s=10e-9, comparator_offset_v=0.0, ratio_1x=1.0,
                               ratio_4x=1.0, covariance=[[0.0] * 3] * 3, cap_unit_sigma=0.0, fixed_units=66,
                               noise_100_v=0.0, noise_400_v=0.0, leakage_a=0.0)
    shape = array_shape(channel)
    assert shape["q16_above_line_lsb"] == pytest.approx(0.3)
    assert shape["step_15_16_lsb"] == pytest.approx(0.8)
