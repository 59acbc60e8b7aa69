"""Post of the trim benches: Q from each 100 nA and 400 nA pulse pair, at codes 0, 16 and 31 or at the
codes given."""
import sys

from biglum.bench import frame_pulses, main_guard, parameter, report, run_folder
from biglum.fit import q_from_pair

CODES = (0, 16, 31)


def codes_given(words):
    codes = [int(word) for word in words] or list(CODES)
    if any(not 0 <= code <= 31 for code in codes) or len(set(codes)) != len(codes):
        raise ValueError(f"codes {codes}: each from 0 to 31, and each once")
    return codes


def main():
    codes = codes_given(sys.argv[1:])
    found, _, _ = frame_pulses(run_folder() / "pw.txt", ["pw", "trip"], 2 * len(codes), parameter("vdd"))
    unit = parameter("iref")
    figures = {}
    for k, code in enumerate(codes):
        single, quadruple = found[2 * k], found[2 * k + 1]
        q, t0 = q_from_pair(unit, single.width, 4 * unit, quadruple.width)
        figures[f"q_code{code}_fc"] = q * 1e15
        figures[f"t0_code{code}_us"] = t0 * 1e6
    report(figures)


if __name__ == "__main__":
    main_guard(main)
