"""Drift bench: t0 and Q from a pulse pair at code 16 at the corner, 10 C nearer 27 C and 30 mV nearer 1.2 V,
each point with the corner's models and only its temperature or its supply changed."""
import math
import re
import subprocess
from dataclasses import dataclass

from biglum.bench import main_guard, parameter, report, run_folder
from biglum.fit import q_from_pair
from biglum.pairs import environment_file, pair_stop_us, pair_widths

CODE = 16
NOMINAL_TEMP_C = 27.0
NOMINAL_VDD_V = 1.2
TEMPERATURE_STEP_C = 10.0
SUPPLY_STEP_V = 0.030
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TEMPERATURE_LINE = re.compile(rf"^\.temp[ \t]+({NUMBER})[ \t]*$", re.IGNORECASE | re.MULTILINE)
SUPPLY_LINE = re.compile(rf"^\.param[ \t]+vdd[ \t]*=[ \t]*({NUMBER})[ \t]*$", re.IGNORECASE | re.MULTILINE)


def header_line(text, pattern, what):
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise RuntimeError(f"header: {len(found)} {what} lines, expected exactly one")
    return found[0]


def header_conditions(text):
    """Temperature (C) and supply (V) that a header sets."""
    temperature = header_line(text, TEMPERATURE_LINE, ".temp")
    supply = header_line(text, SUPPLY_LINE, ".param vdd=")
    return float(temperature.group(1)), float(supply.group(1))


def rewritten(text, temperature=None, supply=None):
    """The header with its .temp line or its .param vdd= line set to another value, and nothing else changed."""
    for value, pattern, what, line in ((temperature, TEMPERATURE_LINE, ".temp", ".temp {:g}"),
                                       (supply, SUPPLY_LINE, ".param vdd=", ".param vdd={:g}")):
        if value is None:
            continue
        found = header_line(text, pattern, what)
        text = text[:found.start()] + line.format(value) + text[found.end():]
    return text


def temperature_point(temperature):
    """10 C nearer 27 C. At 27 C itself the point is 10 C hotter."""
    if temperature > NOMINAL_TEMP_C:
        return temperature - TEMPERATURE_STEP_C
    return temperature + TEMPERATURE_STEP_C


def supply_point(supply):
    """30 mV nearer 1.2 V. At 1.2 V itself the point is 30 mV lower."""
    if supply < NOMINAL_VDD_V - 1e-9:
        return round(supply + SUPPLY_STEP_V, 6)
    return round(supply - SUPPLY_STEP_V, 6)


@dataclass
class Point:
    temperature_c: float
    supply_v: float
    width_1x_s: float
    width_4x_s: float

    def charge_and_t0(self, unit_a):
        return q_from_pair(unit_a, self.width_1x_s, 4 * unit_a, self.width_4x_s)


def drift_figures(unit_a, corner, temperature, supply):
    """Drift of t0 (ns/C, ns/mV) and of Q (%/C, %/mV) from the corner to the point that moves its
    temperature and to the point that moves its supply, whichever way each step goes."""
    if temperature.supply_v != corner.supply_v or temperature.temperature_c == corner.temperature_c:
        raise ValueError("the temperature point must change the temperature alone")
    if supply.temperature_c != corner.temperature_c or supply.supply_v == corner.supply_v:
        raise ValueError("the supply point must change the supply alone")
    q_corner, t0_corner = corner.charge_and_t0(unit_a)
    q_temperature, t0_temperature = temperature.charge_and_t0(unit_a)
    q_supply, t0_supply = supply.charge_and_t0(unit_a)
    kelvin = temperature.temperature_c - corner.temperature_c
    millivolts = 1e3 * (supply.supply_v - corner.supply_v)
    t0_per_kelvin = 1e9 * (t0_temperature - t0_corner) / kelvin
    t0_per_millivolt = 1e9 * (t0_supply - t0_corner) / millivolts
    return {
        "t0_corner_us": t0_corner * 1e6,
        "t0_temperature_point_us": t0_temperature * 1e6,
        "t0_supply_point_us": t0_supply * 1e6,
        "q_corner_fc": q_corner * 1e15,
        "q_temperature_point_fc": q_temperature * 1e15,
        "q_supply_point_fc": q_supply * 1e15,
        "temperature_point_c": temperature.temperature_c,
        "supply_point_v": supply.supply_v,
        "t0_drift_temp_ns_c": abs(t0_per_kelvin),
        "t0_drift_supply_ns_mv": abs(t0_per_millivolt),
        "t0_slope_temp_ns_c": t0_per_kelvin,
        "t0_slope_supply_ns_mv": t0_per_millivolt,
        "q_drift_temp_pct_c": 100 * (q_temperature - q_corner) / q_corner / kelvin,
        "q_drift_supply_pct_mv": 100 * (q_supply - q_corner) / q_corner / millivolts,
    }


def main():
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    text = header.read_text()
    temperature, supply = header_conditions(text)
    if not (math.isclose(temperature, parameter("temp"), abs_tol=1e-9)
            and math.isclose(supply, parameter("vdd"), abs_tol=1e-9)):
        raise RuntimeError(f"header: {temperature:g} C and {supply:g} V, but the corner is "
                           f"{parameter('temp'):g} C and {parameter('vdd'):g} V")

    # both headers are written before the first run, so a bad one costs no simulation
    headers = {"corner": header}
    for name, change in (("temperature", {"temperature": temperature_point(temperature)}),
                         ("supply", {"supply": supply_point(supply)})):
        headers[name] = run_folder() / f"header_{name}.spice"
        headers[name].write_text(rewritten(text, **change))
    conditions = {name: header_conditions(path.read_text()) for name, path in headers.items()}

    stop_us = pair_stop_us(2, 1e6 / parameter("f_frame"))
    points = {}
    for name, path in headers.items():
        point_temperature, point_supply = conditions[name]
        ((width_1x, width_4x),) = pair_widths(path, netlist, name, [CODE], vdd=point_supply, stop_us=stop_us)
        points[name] = Point(point_temperature, point_supply, width_1x, width_4x)
    report(drift_figures(parameter("iref"), points["corner"], points["temperature"], points["supply"]))


if __name__ == "__main__":
    main_guard(main, subprocess.SubprocessError)
