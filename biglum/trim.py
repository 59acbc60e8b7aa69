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


def code_figures(codes, widths, unit):
    """Q (fC) and t0 (us) of each code from its (PW at unit, PW at 4 unit) pair, the currents taken as nominal."""
    figures = {}
    for code, (width_1x, width_4x) in zip(codes, widths, strict=True):
        q, t0 = q_from_pair(unit, width_1x, 4 * unit, width_4x)
        figures[f"q_code{code}_fc"] = q * 1e15
        figures[f"t0_code{code}_us"] = t0 * 1e6
    return figures


def main():
    codes = codes_given(sys.argv[1:])
    found, _, _ = frame_pulses(run_folder() / "pw.txt", ["pw", "trip"], 2 * len(codes), parameter("vdd"))
    widths = [(found[2 * k].width, found[2 * k + 1].width) for k in range(len(codes))]
    report(code_figures(codes, widths, parameter("iref")))


if __name__ == "__main__":
    main_guard(main)
