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
RETRIES = 1
HALF_PERIOD_S = 10e-9
CLOCK_PERIOD_S = 2 * HALF_PERIOD_S
COUNT_FULL = 1023

# valid readings in half periods; no code at any corner gives a reading outside these
SINGLE_WINDOW = (200, 700)
QUADRUPLE_WINDOW = (50, 300)
DIFFERENCE_WINDOW = (150, 330)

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


class Failed(Exception):
    pass


@dataclass
class Sums:
    """Running sums of the line dN = a + b code through the pair readings."""
    count: int = 0
    code: int = 0
    code_square: int = 0
    difference: int = 0
    product: int = 0

    def add(self, code, difference):
        self.count += 1
        self.code += code
        self.code_square += code * code
        self.difference += difference
        self.product += code * difference

    def target_code(self):
        """The code where the least-squares line reaches TARGET, rounded half up and clamped, as
        numerator / slope with numerator = TARGET spread + code product - difference code_square."""
        spread = self.count * self.code_square - self.code * self.code
        slope = self.count * self.product - self.code * self.difference
        if slope <= 0:
            raise Failed("the readings do not rise with the code")
        numerator = TARGET * spread + self.code * self.product - self.difference * self.code_square
        if numerator < 0:
            return 0
        return min(TOP_CODE, (2 * numerator + slope) // (2 * slope))


def calibrate(measure):
    """Run the search. measure(code, current, index) gives the reading in half periods of the
    index-th measured frame at that trim code, with current 1 (cal1, 100 nA) or 4 (cal4, 400 nA),
    or None when the frame had no valid pulse (no end before fclk fell, no pulse, or a disturbed frame).
    A frame whose reading is not valid is measured once more; a second one ends the calibration failed."""
    readings = []
    retries = RETRIES

    def spend_retry(what):
        nonlocal retries
        if retries == 0:
            raise Failed(f"{what} not valid")
        retries -= 1

    def read(code, current, valid):
        while True:
            value = measure(code, current, len(readings))
            readings.append((code, current, value))
            if value is not None and valid(value):
                return value
            spend_retry(f"reading {len(readings) - 1}")

    def single_valid(value):
        return SINGLE_WINDOW[0] <= value <= SINGLE_WINDOW[1]

    def difference_valid(difference):
        return DIFFERENCE_WINDOW[0] <= difference <= DIFFERENCE_WINDOW[1]

    def read_pair(code):
        single = read(code, 1, single_valid)
        quadruple = read(code, 4, lambda value: QUADRUPLE_WINDOW[0] <= value <= QUADRUPLE_WINDOW[1])
        if difference_valid(single - quadruple):
            return single, quadruple

        # the 100 nA pulse is four times as long as the 400 nA one, so it is the likelier to have been
        # disturbed, and it is the one measured again
        spend_retry(f"difference of readings {len(readings) - 2} and {len(readings) - 1}")
        single = read(code, 1, lambda value: single_valid(value) and difference_valid(value - quadruple))
        return single, quadruple

    sums = Sums()
    try:
        kept = 0
        for pair in range(SEARCH_PAIRS):
            bit = SEARCH_PAIRS - 1 - pair
            trial = kept | (1 << bit)
            single, quadruple = read_pair(trial)
            sums.add(trial, single - quadruple)
            kept = trial if single - quadruple <= TARGET else trial & ~(1 << bit)

        fitted = sums.target_code()
        single, quadruple = read_pair(fitted)
        sums.add(fitted, single - quadruple)
        return Result(sums.target_code(), t0_from_pair(single, quadruple), len(readings), False, readings)
    except Failed:
        return Result(MID_CODE, T0_FAILED, len(readings), True, readings)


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
