"""Power-up calibration of the channel on transistors, with biglum_cal in Verilator through ngspice's d_cosim."""
import argparse
import math
import os
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from biglum.bench import main_guard, parameter, report, run_folder
from biglum.fit import WaveformError, load_columns, pulses, q_from_pair, rises, tripped

ROOT = Path(__file__).resolve().parent.parent
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")
SOURCES = [ROOT / "cosim/biglum_cal_cosim.sv", ROOT / "rtl/biglum_cal.sv"]
TOP = "biglum_cal_cosim"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TRIM = [f"trim{bit}" for bit in range(4, -1, -1)]
T0_COUNT = [f"t0_count{bit}" for bit in range(7, -1, -1)]
STEERING = ["cal1", "cal4", *TRIM]

# biglum_cal's ports in order, buses most significant bit first
LOGIC_INPUTS = ["clk", "rst_n", "fclk", "pw"]
LOGIC_OUTPUTS = ["release", "cal1", "cal4", *TRIM, "busy", "done", *T0_COUNT, "failed"]
RECORDED = ["rst_n", "fclk", "pw", *LOGIC_OUTPUTS]

RAMP_S = 10e-6
BUFFER_RISE_S = 34.0e-12 / 0.8
BUFFER_FALL_S = 28.5e-12 / 0.8
RELEASE_RISE_S = 150.9e-12 / 0.8
RELEASE_FALL_S = 86.1e-12 / 0.8
LED_A = 250e-9
# the kit buffer's edge and ctrl's gate lie between a rise of release at the logic and the rise of pw
RELEASE_LAG_LIMIT_S = 5e-9
LED_FRAMES = 3
CAL_FRAMES = 14


class LogicError(ValueError):
    pass


# logic record

@dataclass
class Trace:
    times: np.ndarray
    values: np.ndarray

    def at(self, time):
        """Value at a time, the last change at or before it counting; nan where unknown."""
        index = np.searchsorted(self.times, time, side="right") - 1
        if index < 0:
            raise LogicError(f"no value before {time:.6g} s")
        return self.values[index]

    def rises(self, after=-math.inf, until=math.inf):
        """Times where the value goes from 0 to 1, after < t <= until."""
        previous = np.concatenate(([np.nan], self.values[:-1]))
        times = self.times[(previous == 0) & (self.values == 1)]
        return times[(times > after) & (times <= until)]


def read_text(path, what):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: {what} missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: {what} unreadable ({error})") from None


def read_vcd(path, names):
    """One-bit traces of an ngspice eprvcd file, in seconds, with x and z as nan."""
    path = Path(path)
    identifiers = {}
    scale = None
    changes = {}
    now = None
    header = True
    for number, line in enumerate(read_text(path, "logic record").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if header:
            if words[0] == "$timescale":
                value, unit = words[1], words[2]
                prefixes = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
                if unit not in prefixes or not value.isdigit():
                    raise WaveformError(f"{path}:{number}: unknown timescale {value} {unit}")
                scale = int(value) * prefixes[unit]
            elif words[0] == "$var":
                if len(words) < 6 or words[2] != "1":
                    raise WaveformError(f"{path}:{number}: expected a one-bit $var line, got {line!r}")
                identifiers[words[3]] = words[4]
            elif words[0] == "$enddefinitions":
                header = False
            continue
        if words[0] in ("$dumpvars", "$end"):
            continue
        if words[0].startswith("#"):
            stamp = words[0][1:]
            if not stamp.isdigit():
                raise WaveformError(f"{path}:{number}: garbled time {words[0]!r}")
            if now is not None and int(stamp) < now:
                raise WaveformError(f"{path}:{number}: time runs backwards")
            now = int(stamp)
            continue
        state, identifier = words[0][0], words[0][1:]
        if state not in "01xXzZ" or identifier not in identifiers or len(words) != 1:
            raise WaveformError(f"{path}:{number}: garbled value change {line!r}")
        changes.setdefault(identifiers[identifier], []).append((now or 0, int(state) if state in "01" else math.nan))
    if header:
        raise WaveformError(f"{path}: no $enddefinitions, the record is truncated")
    if scale is None:
        raise WaveformError(f"{path}: no $timescale")
    missing = [name for name in names if name not in changes]
    if missing:
        raise WaveformError(f"{path}: no values for {', '.join(missing)}")
    return {name: Trace(np.array([stamp * scale for stamp, _ in changes[name]]),
                        np.array([value for _, value in changes[name]], dtype=float)) for name in names}


def logic_record(path):
    """Traces of the recorded logic nodes, by signal name."""
    traces = read_vcd(path, [f"{name}_d" for name in RECORDED])
    return {name: traces[f"{name}_d"] for name in RECORDED}


def bus(traces, bits, time):
    """Unsigned value of bits (most significant first) at a time."""
    value = 0
    for name in bits:
        bit = traces[name].at(time)
        if math.isnan(bit):
            raise LogicError(f"{name} unknown at {time:.6g} s")
        value = 2 * value + int(bit)
    return value


# channel waveform

def channel_waveform(path, vdd):
    """The pw pulses of the run, and the rises of the comparator's trip."""
    try:
        time, vectors = load_columns(path, ["pw", "trip"])
    except FileNotFoundError:
        raise
    except OSError as error:
        raise WaveformError(f"{path}: waveform unreadable ({error})") from None
    return pulses(time, vectors["pw"], vdd / 2), rises(time, vectors["trip"], vdd / 2)


def check_tripped(pulse, trip_rises):
    if not tripped(pulse, trip_rises):
        raise WaveformError(f"the pw pulse at {pulse.start:.6g} s ended without a trip")


def release_lag(found, traces):
    """Longest time from a rise of the logic's release to the rise of pw, over every pw pulse; each pulse must
    start within RELEASE_LAG_LIMIT_S of a rise of release."""
    release_rises = traces["release"].rises()
    longest = 0.0
    for pulse in found:
        earlier = release_rises[release_rises <= pulse.start]
        if len(earlier) == 0 or pulse.start - earlier[-1] > RELEASE_LAG_LIMIT_S:
            raise LogicError(f"pw rose at {pulse.start:.6g} s without a rise of release just before it")
        longest = max(longest, pulse.start - earlier[-1])
    return longest


# calibration figures

def frame_steps(found, traces):
    """Each pw pulse with the steering and code that the logic held when it began."""
    steps = []
    for pulse in found:
        cal1 = traces["cal1"].at(pulse.start)
        cal4 = traces["cal4"].at(pulse.start)
        if math.isnan(cal1) or math.isnan(cal4):
            raise LogicError(f"steering unknown at {pulse.start:.6g} s")
        steps.append((pulse, int(cal1), int(cal4), bus(traces, TRIM, pulse.start)))
    return steps


def done_figures(traces, reset_release):
    """The time done rose, and the code, frames, t0_count and failed there."""
    rises = traces["done"].rises(after=reset_release)
    if len(rises) == 0:
        raise LogicError("done never rose after the release of rst_n")
    done = rises[0]
    if traces["busy"].at(done) != 0:
        raise LogicError(f"busy still high when done rose at {done:.6g} s")

    # failed must read 0 from the release of rst_n to the end of the record
    flag = traces["failed"]
    later = flag.values[flag.times > reset_release]
    if np.any(np.isnan(later)):
        raise LogicError("failed unknown after the release of rst_n")
    failed = int(bus(traces, ["failed"], done) or np.any(later == 1))

    # frames counted as the logic bench counts them, by the rises of fclk from the release of rst_n to done
    frames = len(traces["fclk"].rises(after=reset_release, until=done))
    if frames == 0:
        raise LogicError(f"done rose at {done:.6g} s with no rise of fclk after the release of rst_n")
    return done, {"cal_code": bus(traces, TRIM, done),
                  "cal_frames": frames,
                  "t0_count": bus(traces, T0_COUNT, done),
                  "failed": failed,
                  "reset_release_us": reset_release * 1e6,
                  "done_us": done * 1e6}


def check_calibrated(figures):
    if figures["failed"]:
        raise LogicError(f"the calibration failed, with code {figures['cal_code']} and t0_count "
                         f"{figures['t0_count']} at done")


def pulse_figures(found, trip_rises, traces, done, code, unit_current):
    """Q from the last pulse pair at the kept code, and the lit pulses that follow done."""
    steps = frame_steps(found, traces)
    measured = [step for step in steps if step[0].end < done and step[3] == code]
    single = [pulse for pulse, cal1, cal4, _ in measured if cal1 and not cal4]
    quadruple = [pulse for pulse, cal1, cal4, _ in measured if cal4 and not cal1]
    if not single or not quadruple:
        raise LogicError(f"no 100 nA and 400 nA pulse pair at the kept code {code}")
    for pulse in (single[-1], quadruple[-1]):
        check_tripped(pulse, trip_rises)
    q, t0 = q_from_pair(unit_current, single[-1].width, 4 * unit_current, quadruple[-1].width)
    figures = {"pw1_us": single[-1].width * 1e6, "pw4_us": quadruple[-1].width * 1e6,
               "q_fc": q * 1e15, "t0_us": t0 * 1e6}

    lit = [step for step in steps if step[0].start > done]
    if len(lit) < LED_FRAMES:
        raise LogicError(f"{len(lit)} pulses after done, expected {LED_FRAMES}")
    for index, (pulse, cal1, cal4, lit_code) in enumerate(lit[:LED_FRAMES], 1):
        if cal1 or cal4 or lit_code != code:
            raise LogicError(f"steering or code moved after done, at {pulse.start:.6g} s")
        check_tripped(pulse, trip_rises)
        figures[f"pw250_{index}_us"] = pulse.width * 1e6
    return figures


# shared library

def build_library(folder):
    """Verilate the wrapper and biglum_cal with ngspice's vlnggen script into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = ["ngspice", str(VLNGGEN), "--", "-j", "1", "--top-module", TOP, f"-GOUTPUTS={len(LOGIC_OUTPUTS)}",
               *map(str, SOURCES)]
    run = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    cpu = cpu_since(before)
    (folder / "vlnggen.log").write_text(run.stdout + run.stderr)
    # vlnggen names the library after a .v source, and after nothing for .sv sources
    unnamed = folder / ".so"
    if run.returncode != 0 or not unnamed.exists():
        raise RuntimeError(f"vlnggen built no library, see {folder / 'vlnggen.log'}")
    library = folder / f"{TOP}.so"
    unnamed.replace(library)
    return library, cpu


# stimulus and deck

def digital(names):
    return " ".join(f"{name}_d" for name in names)


def clock_stimulus(clock_start, stop, count_period, reset_release):
    """d_source lines for clk and rst_n: clk from clock_start to stop, rst_n high from its release on."""
    edges = [(clock_start + half * count_period / 2, "1s" if half % 2 == 0 else "0s")
             for half in range(math.ceil((stop - clock_start) / (count_period / 2)))]
    events = sorted([(time, "clk", state) for time, state in edges] + [(reset_release, "rst_n", "1s")])
    states = {"clk": "0s", "rst_n": "0s"}
    lines = ["0 0s 0s"]
    for time, name, state in events:
        if time <= 0:
            raise ValueError(f"{name} changes at {time:g} s, where the stimulus starts")
        if time == float(lines[-1].split()[0]):
            raise ValueError(f"clk and rst_n change together at {time:g} s")
        states[name] = state
        lines.append(f"{time:.12g} {states['clk']} {states['rst_n']}")
    return "\n".join(lines) + "\n"


def deck(library, stimulus, stop, window, ramp):
    def level(name):
        return f"pwl(0 0 {RAMP_S:g} {{{name}}})" if ramp else f"{{{name}}}"

    lines = ["biglum power-up calibration, biglum_cal in verilator through d_cosim",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {STDCELLS}",
             f".include {ROOT}/cells/biglum.spice",
             "",
             "* supplies and references" + (", ramped together as in the start-up bench" if ramp else ""),
             f"vdd vdd 0 {level('vdd')}",
             f"vbench vbench 0 {level('vdd')}",
             f"vcm_source vcm_source 0 {level('vcm')}",
             "rvcm vcm_source vcm 1k",
             "cvcm vcm 0 10p",
             f"vth_source vth_source 0 {level('vth')}",
             "rvth vth_source vth 1k",
             "cvth vth 0 10p",
             f"iref vbench iref {level('iref')}",
             "riref iref 0 10g",
             "",
             "* frame clock through kit inverters, low for the first half frame",
             "vfclk fclk_source 0 pulse(0 {vdd} {0.5/f_frame} 2n 2n {0.5/f_frame-2n} {1/f_frame})",
             "xfclk1 fclk_bar fclk_source vbench 0 sg13g2_inv_1",
             "xfclk2 fclk fclk_bar vbench 0 sg13g2_inv_2",
             "",
             "* count clock and reset, digital with exact edges, since they drive the logic alone",
             f"aclock [{digital(['clk', 'rst_n'])}] clock",
             f'.model clock d_source(input_file="{stimulus}")',
             "",
             "* photodiode, dark until done lights the led",
             "cpd in 0 {cpd}",
             "rpd in vcm_source 1g",
             "vpd in pd_sense 0",
             f"gled pd_sense 0 led 0 {{{LED_A:g}/vdd}}",
             "",
             "* calibration logic, reading fclk where the channel reads it",
             f"asense [fclk pw_load] [{digital(['fclk', 'pw'])}] sense",
             ".model sense adc_bridge(in_low={vdd/2} in_high={vdd/2})",
             f"alogic [{digital(LOGIC_INPUTS)}] [{digital(LOGIC_OUTPUTS)}] biglum_cal",
             f'.model biglum_cal d_cosim(simulation="{library}")',
             "",
             "* release, steering and trim straight from the bridges",
             "* The ramps are the 10-90 % edges of sg13g2_buf_1 at these pins (cosim/buffer_edges.sp) made linear.",
             "* Bridges with 0.1 ns edges into kit buffers stopped runs with timestep too small on steering edges.",
             f"adrive [{digital([*STEERING, 'done'])}] [{' '.join(STEERING)} led] drive",
             f".model drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={BUFFER_RISE_S:g} "
             f"t_fall={BUFFER_FALL_S:g})",
             "arelease [release_d] [release] release_drive",
             f".model release_drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
             f"t_rise={RELEASE_RISE_S:g} t_fall={RELEASE_FALL_S:g})",
             "",
             "xdut vdd 0 in vcm vth iref fclk release cal1 cal4 trim0 trim1 trim2 trim3 trim4 pw biglum",
             "xload pw_load pw vbench 0 sg13g2_buf_1",
             "",
             ".control",
             "set num_threads=1",
             # time points at a bridge's breakpoint can lie under 0.1 ps apart, which 10 digits print as one
             "set numdgt=15",
             "save v(pw) v(xdut.trip)",
             f"tran 2n {stop:.10g} {window:.10g} 20n" + (" uic" if ramp else ""),
             "wrdata pw.txt v(pw) v(xdut.trip)",
             f"eprvcd {digital(RECORDED)} > logic.vcd",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def timing(reset_release, period, frames):
    """Stop time, and the start of the stored window, a quarter period into the last low half of fclk that
    begins half a period or more before the release of rst_n, where pw is low. ngspice's eprvcd also starts there."""
    return reset_release + frames * period + period / 4, (math.floor(reset_release / period - 0.5) + 0.25) * period


def clock_start(reset_release, period, count_period):
    """clk starts one frame before the release of rst_n, a quarter count period off its edge."""
    return max(count_period / 4, reset_release - period + count_period / 4)


def ngspice_errors(*outputs):
    """Lines of ngspice's stdout and stderr that void a run."""
    return [line.strip() for output in outputs for line in output.splitlines()
            if line.strip().lower().startswith("error") or "timestep too small" in line.lower()]


def cpu_since(before):
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def run_ngspice(folder, deck_name):
    """Run a deck in folder on one thread, and return its CPU time; any error on stdout or stderr fails."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                         text=True)
    cpu = cpu_since(before)
    (folder / "run.log").write_text(run.stdout)
    (folder / "run.err").write_text(run.stderr)
    failed = ngspice_errors(run.stdout, run.stderr)
    if run.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {run.returncode}"
        raise RuntimeError(f"ngspice failed in {folder} after {cpu:.0f} s of CPU: {reason}")
    return cpu


def simulate(folder, reset_release, frames, ramp):
    library, build_cpu = build_library(folder / "verilator")
    period = 1 / parameter("f_frame")
    count_period = 1 / parameter("f_count")
    stop, window = timing(reset_release, period, frames)
    stimulus = folder / "clock.txt"
    start = clock_start(reset_release, period, count_period)
    stimulus.write_text(clock_stimulus(start, stop, count_period, reset_release))
    (folder / "run.sp").write_text(deck(library, stimulus, stop, window, ramp))
    return {"build_cpu_s": build_cpu, "cpu_s": run_ngspice(folder, "run.sp")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frames", type=int, default=CAL_FRAMES + LED_FRAMES, help="frames run after the release of rst_n")
    parser.add_argument("--operating-point", action="store_true", help="start from the DC operating point, not a ramp")
    options = parser.parse_args()

    folder = run_folder()
    reset_release = parameter("reset_release")
    report(simulate(folder, reset_release, options.frames, not options.operating_point))

    vdd = parameter("vdd")
    found, trip_rises = channel_waveform(folder / "pw.txt", vdd)
    traces = logic_record(folder / "logic.vcd")
    done, figures = done_figures(traces, reset_release)
    figures["pw_after_release_ns"] = release_lag(found, traces) * 1e9
    report(figures)
    check_calibrated(figures)
    report(pulse_figures(found, trip_rises, traces, done, figures["cal_code"], parameter("iref")))


if __name__ == "__main__":
    main_guard(main)
