"""Post of the range bench: PW of each input outside the range, and of the 250 nA frame after it."""
from biglum.bench import frame_pulses, main_guard, parameter, report, run_folder

INPUTS = ("0na", "10na", "2ua", "10ua")

# 0 nA and 10 nA never reach vth, so fclk ends their pulses
UNTRIPPED = (1, 3)


def main():
    found, _, _ = frame_pulses(run_folder() / "range.txt", ["pw", "trip", "out"], 2 * len(INPUTS) + 1,
                              parameter("vdd"), untripped=UNTRIPPED)
    widths = [pulse.width for pulse in found]
    reference = widths[0]
    figures = {"pw_250na_us": reference * 1e6}
    for k, name in enumerate(INPUTS):
        figures[f"pw_{name}_us"] = widths[2 * k + 1] * 1e6
        figures[f"after_{name}_pct"] = 100 * (widths[2 * k + 2] - reference) / reference
    report(figures)


if __name__ == "__main__":
    main_guard(main)
