"""Calibration bench: block simulations at the corner give the model's parameters, the model calibrates
1000 mismatch draws, and the core on transistors is measured at the code that the model picks."""
import os
import re

import numpy as np

from biglum import model
from biglum.bench import main_guard, parameter, report, run_folder
from biglum.fit import q_from_pair
from biglum.noise import check_operating_point, estimate, load_spectrum
from biglum.pairs import PDK_ROOT, ROOT, STDCELLS, environment_file, pair_widths, simulate, spice_options

CAP_MISMATCH = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
DRAWS = 1000
SEED = 7
MISMATCH_SEEDS = range(101, 121)
AMBIENT_STEP_A = 0.1e-9
AMBIENT_LIMIT_A = 20e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections in place of the nominal ones, and its own seed."""
    lines = []
    swapped = 0
    for line in header.splitlines():
        found = re.match(r"(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+)(\w+)\s*$", line, re.IGNORECASE)
        if found:
            line = f"{found.group(1)}{found.group(2)}_mismatch"
            swapped += 1
        if re.match(r"\.option\s", line, re.IGNORECASE) and "seed=" in line:
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    if swapped != 4:
        raise RuntimeError(f"header: found {swapped} of the 4 model sections that have mismatch variants")
    if not any("seed=" in line for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def deck_body(path):
    """A bench deck without its title line and without its own includes of project files."""
    lines = path.read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include $root")) + "\n"


def printed(text, names, where):
    """Values of `name = number` lines that ngspice printed, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"{where}: {name} printed {len(found)} times, expected once")
        values[name] = float(found[0])
        if not np.isfinite(values[name]):
            raise RuntimeError(f"{where}: {name} is not finite")
    return values


def block_deck(header, netlist, body):
    return (f"cal block run\n.include {header}\n.include {netlist}\n.include {STDCELLS}\n"
            f".option {spice_options()}\n" + body + "\n")


def cap_units(netlist):
    """Cf units on the input node of the core: the area of one unit (um2) and the number of fixed units,
    checking that the trim sections hold 1, 2, 4, 8 and 16 units of the same size."""
    text = netlist.read_text()
    core = re.search(r"^\.subckt\s+core\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not core:
        raise RuntimeError(f"{netlist}: no core subcircuit")
    units = re.findall(rf"^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+l=({NUMBER})u\s+w=({NUMBER})u\s*$",
                       core.group(0), re.MULTILINE | re.IGNORECASE)
    on_input = [(plus, minus, float(length) * float(width)) for plus, minus, length, width in units
                if plus == "in"]
    if not on_input:
        raise RuntimeError(f"{netlist}: no cap_cmim unit on the input node of the core")
    areas = {round(area, 4) for _, _, area in on_input}
    if len(areas) != 1:
        raise RuntimeError(f"{netlist}: Cf units of unequal area {sorted(areas)}")
    fixed = sum(1 for _, minus, _ in on_input if minus == "out")
    sections = sorted(sum(1 for _, minus, _ in on_input if minus == net)
                      for net in {minus for _, minus, _ in on_input if minus != "out"})
    if sections != list(model.SECTION_UNITS):
        raise RuntimeError(f"{netlist}: trim sections of {sections} units, expected {list(model.SECTION_UNITS)}")
    return areas.pop(), fixed


def cap_coefficient(path=CAP_MISMATCH):
    """The kit's cap_cmim area mismatch: relative sigma of a 1 um2 capacitor."""
    if not path.exists():
        raise FileNotFoundError(f"{path}: kit capacitor mismatch models missing")
    found = re.search(rf"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*({NUMBER})\s*,", path.read_text())
    if not found:
        raise RuntimeError(f"{path}: no cap_carea_mm agauss line")
    return float(found.group(1))


def leakage(header, netlist):
    """Net current out of the input node in integration (A), from every block terminal on it."""
    _, text = simulate("leak", block_deck(header, netlist, deck_body(ROOT / "benches/input_leak.sp")))
    terms = printed(text, ["leak_ota_pa", "leak_switch_pa", "leak_cf_pa", "leak_mirror_pa"], "leak")
    return sum(terms.values()) * 1e-12


def comparator_slope(header, netlist):
    _, text = simulate("slope", block_deck(header, netlist, deck_body(ROOT / "benches/cal/slope.sp")))
    values = printed(text, ["offset_mv", "delay_100_ns", "delay_400_ns"], "slope")
    return values["offset_mv"] * 1e-3, values["delay_100_ns"] * 1e-9, values["delay_400_ns"] * 1e-9


def decision_noise(header, netlist):
    folder, _ = simulate("noise", block_deck(header, netlist, deck_body(ROOT / "benches/noise.sp")))
    check_operating_point(folder / "operating.txt")
    figures = estimate(load_spectrum(folder / "ramp.txt"), load_spectrum(folder / "reset.txt"),
                       load_spectrum(folder / "loop.txt", "gain"), parameter("cpd"),
                       parameter("vth") - parameter("vcm"))
    return figures["total_100_mv"] * 1e-3, figures["total_400_mv"] * 1e-3


def mismatch(header, netlist):
    """Nominal mirror ratios, and the covariance of (ratio_1x, ratio_4x, comparator minus ota offset)
    over the seeded draws."""
    names = ["ratio_1x", "ratio_4x", "ota_offset_mv", "comparator_offset_mv"]
    body = deck_body(ROOT / "benches/cal/draw.sp")
    _, text = simulate("draw_nominal", block_deck(header, netlist, body))
    nominal = printed(text, names, "draw_nominal")
    samples = []
    mismatch_file = run_folder() / "mismatch_header.spice"
    for seed in MISMATCH_SEEDS:
        mismatch_file.write_text(mismatch_header(header.read_text(), seed))
        _, text = simulate(f"draw_{seed}", block_deck(mismatch_file, netlist, body))
        values = printed(text, names, f"draw_{seed}")
        samples.append([values["ratio_1x"], values["ratio_4x"],
                        (values["comparator_offset_mv"] - values["ota_offset_mv"]) * 1e-3])
    samples = np.array(samples)
    if np.allclose(samples.std(axis=0), 0):
        raise RuntimeError("the seeded draws do not differ; the mismatch sections were not loaded")
    return nominal["ratio_1x"], nominal["ratio_4x"], np.cov(samples, rowvar=False)


def true_charge(widths, current_1x, current_4x, parameters_so_far):
    """Q and t0 of one code from its pair, with the comparator's slope part and the real currents taken out."""
    width_1x, width_4x = widths
    charge = (width_1x - width_4x) / (1 / current_1x - 1 / current_4x)
    if not charge > 0:
        raise RuntimeError(f"the pulse pair ({width_1x:.4g} s at 100 nA, {width_4x:.4g} s at 400 nA) "
                           "gives no positive Q")
    for _ in range(4):
        swing = parameters_so_far.swing_v
        delay_1x = model.comparator_delay(parameters_so_far, current_1x * swing / charge)
        delay_4x = model.comparator_delay(parameters_so_far, current_4x * swing / charge)
        charge = (width_1x - width_4x - (delay_1x - delay_4x)) / (1 / current_1x - 1 / current_4x)
    t0 = width_4x - charge / current_4x - model.comparator_delay(parameters_so_far, current_4x * swing / charge)
    return charge, t0


def code_charges(pairs, current_1x, current_4x, parameters_so_far):
    """Q (C) and t0 (s) at codes 0, 15, 16 and 31 from their pairs, given as {code: (PW at 100 nA, PW at 400 nA)}.
    Q must rise through the four codes, so a missing code or a pair read in the wrong order is refused."""
    if sorted(pairs) != list(model.MEASURED_CODES):
        raise RuntimeError(f"pulse pairs at codes {sorted(pairs)}, expected {list(model.MEASURED_CODES)}")
    found = {code: true_charge(pairs[code], current_1x, current_4x, parameters_so_far) for code in pairs}
    charges = [found[code][0] for code in model.MEASURED_CODES]
    if charges[0] <= 0 or any(later <= earlier for earlier, later in zip(charges, charges[1:])):
        listed = ", ".join(f"{charge * 1e15:.2f} fC at {code}" for code, charge in zip(model.MEASURED_CODES, charges))
        raise RuntimeError(f"Q does not rise through the measured codes ({listed})")
    return found


class Partial:
    """Enough of the parameters to evaluate the comparator delay before Q is known."""
    def __init__(self, **fields):
        self.__dict__.update(fields)


def parameters_at_corner(header, netlist):
    swing = parameter("vth") - parameter("vcm")
    iref = parameter("iref")
    offset, delay_100, delay_400 = comparator_slope(header, netlist)
    partial = Partial(swing_v=swing, comparator_offset_v=offset, delay_100_s=delay_100, delay_400_s=delay_400)
    leak = leakage(header, netlist)
    ratio_1x, ratio_4x, covariance = mismatch(header, netlist)
    noise_100, noise_400 = decision_noise(header, netlist)
    area, fixed = cap_units(netlist)
    current_1x = ratio_1x * iref + leak
    current_4x = 4 * ratio_4x * iref + leak
    widths = pair_widths(header, netlist, "codes", list(model.MEASURED_CODES))
    found = code_charges(dict(zip(model.MEASURED_CODES, widths)), current_1x, current_4x, partial)
    charge = {f"q_code{code}_fc": q * 1e15 for code, (q, _) in found.items()}
    delay = {f"t0_code{code}_s": t0 for code, (_, t0) in found.items()}
    return model.Parameters(
        corner=os.environ.get("SIGNOFF_CORNER", "unknown"), swing_v=swing, iref_a=iref,
        frame_s=1 / parameter("f_frame"), **charge, **delay, delay_100_s=delay_100, delay_400_s=delay_400,
        comparator_offset_v=offset, ratio_1x=ratio_1x, ratio_4x=ratio_4x, covariance=covariance.tolist(),
        cap_unit_sigma=cap_coefficient() / np.sqrt(area), fixed_units=fixed,
        noise_100_v=noise_100, noise_400_v=noise_400, leakage_a=leak)


def array_shape(parameters):
    """Q at code 16 above the straight line between codes 0 and 31, and the step from 15 to 16, in mean LSB."""
    p = parameters
    line = p.q_code0_fc + 16 * p.lsb_fc
    return {"q16_above_line_lsb": (p.q_code16_fc - line) / p.lsb_fc,
            "step_15_16_lsb": (p.q_code16_fc - p.q_code15_fc) / p.lsb_fc}


def ambient_limit(parameters):
    """Largest ambient current (A) on the input node, in steps of 0.1 nA, for which every draw still
    calibrates within 3 % of 300 fC."""
    ambient = 0.0
    while ambient < AMBIENT_LIMIT_A:
        trial = ambient + AMBIENT_STEP_A
        _, figures = model.run(parameters, DRAWS, SEED, ambient_a=trial)
        if figures["model_failed_draws"] or figures["model_q_min_fc"] < 291 or figures["model_q_max_fc"] > 309:
            return ambient
        ambient = trial
    return ambient


def main():
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    parameters = parameters_at_corner(header, netlist)
    parameters.save(run_folder() / "model.json")

    outcomes, figures = model.run(parameters, DRAWS, SEED)
    np.savetxt(run_folder() / "calibrated.txt", [[o.code, o.best, o.q_fc, o.frames, o.failed] for o in outcomes],
               fmt=["%d", "%d", "%.4f", "%d", "%d"], header="code best q_fc frames failed")

    code = model.nominal_code(parameters)
    ((width_1x, width_4x),) = pair_widths(header, netlist, "chosen", [code])
    iref = parameters.iref_a
    core_q = q_from_pair(iref, width_1x, 4 * iref, width_4x)[0] * 1e15
    nominal = model.nominal(parameters)
    model_width = nominal.pulse_width(code, 1)

    figures.update(model.doubled_noise(parameters, DRAWS, SEED))
    figures.update(array_shape(parameters))
    figures.update({
        "lsb_half_periods": model.lsb_half_periods(parameters),
        "model_code": code,
        "core_q_fc": core_q,
        "core_pw_100_us": width_1x * 1e6,
        "model_pw_100_us": model_width * 1e6,
        "pw_agree_pct": 100 * (model_width - width_1x) / width_1x,
        "ambient_limit_na": ambient_limit(parameters) * 1e9,
    })
    report(figures)


if __name__ == "__main__":
    main_guard(main)
