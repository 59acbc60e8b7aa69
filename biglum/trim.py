"""Post of the trim bench: Q from each 100 nA and 400 nA pulse pair at codes 0, 16 and 31."""
from biglum.bench import frame_pulses, main_guard, parameter, report, run_folder
from biglum.fit import q_from_pair

CODES = (0, 16, 31)


def main():
    found, _, _ = frame_pulses(run_folder() / "pw.txt", ["pw", "trip"], 2 * len(CODES), parameter("vdd"))
    unit = parameter("iref")
    figures = {}
    for k, code in enumerate(CODES):
        single, quadruple = found[2 * k], found[2 * k + 1]
        q, t0 = q_from_pair(unit, single.width, 4 * unit, quadruple.width)
        figures[f"q_code{code}_fc"] = q * 1e15
        figures[f"t0_code{code}_us"] = t0 * 1e6
    report(figures)


if __name__ == "__main__":
    main_guard(main)
