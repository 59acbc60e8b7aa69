"""The start-up calibration of biglum_cal, step for step, and the 10 ns count of one pulse.

rtl/biglum_cal.sv is the design; this module must give the same code, t0_count and frame count
for the same readings, which the logic bench checks draw by draw.
"""
from dataclasses import dataclass, field
import math

TARGET = 225
CODES = 32
TOP_CODE = CODES - 1
MID_CODE = 16
T0_FAILED = 255
T0_LARGEST = 254
SEARCH_PAIRS = 5
MEASUREMENTS = 2 * (SEARCH_PAIRS + 1)
HALF_PERIOD_S = 10e-9
CLOCK_PERIOD_S = 2 * HALF_PERIOD_S
COUNT_FULL = 1023

# reset release and fclk synchronisers: a fall of fclk closer than this to the release of rst_n
# may be missed, and the logic then waits for the next one
RELEASE_LATENCY_S = 100e-9

# the fclk synchroniser first samples on this rising clk edge after the release of rst_n
RELEASE_EDGE = 3


@dataclass
class Result:
    code: int
    t0_count: int
    measurements: int
    failed: bool
    readings: list = field(default_factory=list)


def half_periods(start, end, phase):
    """Half periods of clk counted for a pw pulse from start to end (s): the clk edges, one every
    10 ns from phase on, that fall strictly inside the pulse."""
    if not (math.isfinite(start) and math.isfinite(end) and math.isfinite(phase)):
        raise ValueError(f"non-finite pulse time ({start}, {end}, {phase})")
    if end <= start:
        return 0
    first = math.floor((start - phase) / HALF_PERIOD_S) + 1
    last = math.ceil((end - phase) / HALF_PERIOD_S) - 1
    return max(0, last - first + 1)


def t0_from_pair(n1, n4):
    dividend = 4 * n4 - n1
    if dividend < 0:
        return 0
    return min(T0_LARGEST, (dividend + 1) // 3)


def calibrate(measure):
    """Run the search. measure(code, current, index) gives the reading in half periods of the
    index-th measured frame at that trim code, with current 1 (cal1, 100 nA) or 4 (cal4, 400 nA),
    or None when pw did not end before fclk fell."""
    readings = []

    def read(code, current):
        value = measure(code, current, len(readings))
        readings.append((code, current, value))
        if value is not None and not 0 < value < 2 * COUNT_FULL:
            value = None
        return value

    def read_pair(code):
        """Both readings of a code, or None for the second once either is invalid."""
        n1 = read(code, 1)
        return (n1, None) if n1 is None else (n1, read(code, 4))

    def failed():
        return Result(MID_CODE, T0_FAILED, len(readings), True, readings)

    kept = 0
    trial = MID_CODE
    for pair in range(SEARCH_PAIRS):
        bit = SEARCH_PAIRS - 1 - pair
        trial = kept | (1 << bit)
        n1, n4 = read_pair(trial)
        if n4 is None:
            return failed()
        bit_kept = n1 - n4 <= TARGET
        kept = trial if bit_kept else trial & ~(1 << bit)
        search = (trial, n1, n4)

    corrective_code = min(kept + 1, TOP_CODE) if bit_kept else kept
    n1, n4 = read_pair(corrective_code)
    if n4 is None:
        return failed()

    search_distance = abs(search[1] - search[2] - TARGET)
    corrective_distance = abs(n1 - n4 - TARGET)
    if corrective_distance < search_distance or (corrective_distance == search_distance
                                                  and corrective_code < search[0]):
        return Result(corrective_code, t0_from_pair(n1, n4), len(readings), False, readings)
    return Result(search[0], t0_from_pair(search[1], search[2]), len(readings), False, readings)


def frames(release_phase, measurements, period, clock_phase=None):
    """Frames from the release of rst_n to done, counted as rising edges of fclk. fclk is low in
    the first half of each period; release_phase is the release's time within its period (s).
    Without clock_phase a release within RELEASE_LATENCY_S of the fall of fclk is taken to miss it.
    With clock_phase, the time of one rising clk edge (s), the count is exact."""
    if not 0 <= release_phase < period:
        raise ValueError(f"release phase {release_phase} outside one period of {period}")
    if clock_phase is None:
        missed = release_phase > period - RELEASE_LATENCY_S
    else:
        if not math.isfinite(clock_phase):
            raise ValueError(f"non-finite clock phase {clock_phase}")
        first = clock_phase + (math.floor((release_phase - clock_phase) / CLOCK_PERIOD_S) + 1) * CLOCK_PERIOD_S
        missed = first + (RELEASE_EDGE - 1) * CLOCK_PERIOD_S >= period
    waited = 1 if release_phase < 0.5 * period or missed else 0
    return waited + measurements
