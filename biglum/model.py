"""Behavioural model of the channel at one corner: PW = Q(code) / I + t0(code) + d(I), counted in 10 ns steps.

Every parameter comes from a transistor simulation that the cal command makes at the corner:

| parameter | simulation |
|---|---|
| q_code0_fc to q_code31_fc, t0_code0_s to t0_code31_s | pulse pairs at codes 0, 15, 16 and 31 on the core, steered from the mirror |
| delay_100_s, delay_400_s, comparator_offset_v | comparator and ctrl on ramps of 0.1 and 0.4 V/us, and a DC sweep |
| ratio_1x, ratio_4x | mirror DC operating point with out at vcm |
| mismatch covariance | seeded draws of the mirror ratios and the comparator and OTA offsets (kit mismatch sections) |
| cap_unit_sigma | the kit's cap_cmim mismatch coefficient over the area of one Cf unit |
| noise_100_v, noise_400_v | the noise estimate at the decision for each pulse (.noise, weighted) |
| leakage_a | input node operating point in integration |

Q and t0 per code follow the binary array through the four measured codes: the four low sections share
one step per unit from codes 0 and 15, the MSB section is the step from 0 to 16, and code 31 gives the
change of the low sections' step with the MSB set. The capacitor units are drawn from the kit's mismatch
coefficient on top of that, the transistor terms from the covariance of the seeded draws. Switch charge
injection and t0 are taken as nominal in every draw.
"""
from dataclasses import dataclass, asdict
import json
import math
from pathlib import Path

import numpy as np

from biglum import calibration

TARGET_FC = 300.0
IREF_A = 100e-9
SECTION_UNITS = (1, 2, 4, 8, 16)
MEASURED_CODES = (0, 15, 16, 31)
LOW_CODES = 15
SLOW_SLOPE = 0.1e6
FAST_SLOPE = 0.4e6


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    corner: str
    swing_v: float
    iref_a: float
    frame_s: float
    q_code0_fc: float
    q_code15_fc: float
    q_code16_fc: float
    q_code31_fc: float
    t0_code0_s: float
    t0_code15_s: float
    t0_code16_s: float
    t0_code31_s: float
    delay_100_s: float
    delay_400_s: float
    comparator_offset_v: float
    ratio_1x: float
    ratio_4x: float
    covariance: list
    cap_unit_sigma: float
    fixed_units: int
    noise_100_v: float
    noise_400_v: float
    leakage_a: float

    def __post_init__(self):
        for name, value in asdict(self).items():
            if name in ("corner", "covariance"):
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} is not a finite number: {value!r}")
        covariance = np.asarray(self.covariance, dtype=float)
        if covariance.shape != (3, 3) or not np.all(np.isfinite(covariance)):
            raise ModelError("covariance must be a finite 3 x 3 matrix (ratio_1x, ratio_4x, offset_v)")
        if np.any(np.linalg.eigvalsh((covariance + covariance.T) / 2) < -1e-18):
            raise ModelError("covariance is not positive semi-definite")
        measured = [self.q_code0_fc, self.q_code15_fc, self.q_code16_fc, self.q_code31_fc]
        if np.any(np.diff(measured) <= 0) or np.any(np.diff(nominal_charge(self)) <= 0):
            pairs = ", ".join(f"{q} fC at {code}" for code, q in zip(MEASURED_CODES, measured))
            raise ModelError(f"Q does not rise with the code ({pairs})")
        for name in ("swing_v", "iref_a", "frame_s", "ratio_1x", "ratio_4x", "fixed_units"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive")
        for name in ("cap_unit_sigma", "noise_100_v", "noise_400_v"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative")

    @property
    def lsb_fc(self):
        return (self.q_code31_fc - self.q_code0_fc) / calibration.TOP_CODE

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise FileNotFoundError(f"{path}: model parameters missing")
        try:
            fields = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        if not isinstance(fields, dict):
            raise ModelError(f"{path}: not a table of parameters")
        expected = set(cls.__dataclass_fields__)
        if set(fields) != expected:
            missing, unknown = expected - set(fields), set(fields) - expected
            raise ModelError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**fields)


def comparator_delay(parameters, slope):
    """Comparator and ctrl delay beyond the static trip point at a ramp slope (V/s), as a - b / sqrt(slope)
    through the two measured slopes."""
    static_100 = parameters.comparator_offset_v / SLOW_SLOPE
    static_400 = parameters.comparator_offset_v / FAST_SLOPE
    slow = parameters.delay_100_s - static_100
    fast = parameters.delay_400_s - static_400
    scale = (slow - fast) / (1 / math.sqrt(SLOW_SLOPE) - 1 / math.sqrt(FAST_SLOPE))
    return fast + scale * (1 / math.sqrt(slope) - 1 / math.sqrt(FAST_SLOPE))


@dataclass
class Draw:
    """One channel: its charge per code, mirror ratios, offset, and the current on the input node."""
    parameters: Parameters
    charge_fc: np.ndarray
    ratio_1x: float
    ratio_4x: float
    ambient_a: float = 0.0

    def q_fc(self, code):
        return float(self.charge_fc[code])

    def reading_fc(self, code):
        """Q as a noise-free pulse pair reads it at a code, with the currents taken as 100 nA and 400 nA."""
        iref = self.parameters.iref_a
        difference = self.pulse_width(code, 1) - self.pulse_width(code, 4)
        return 1e15 * difference / (1 / iref - 1 / (4 * iref))

    @property
    def best_code(self):
        """The code of a sweep of all codes whose pair reading lies nearest 300 fC."""
        readings = np.array([self.reading_fc(code) for code in range(calibration.CODES)])
        return int(np.argmin(np.abs(readings - TARGET_FC)))

    @property
    def nearest_code(self):
        """The code whose charge lies nearest 300 fC."""
        return int(np.argmin(np.abs(self.charge_fc - TARGET_FC)))

    def current(self, steered):
        """Current out of the input node (A) with cal1 (steered 1) or cal4 (steered 4)."""
        ratio = self.ratio_1x if steered == 1 else self.ratio_4x
        return steered * ratio * self.parameters.iref_a + self.parameters.leakage_a + self.ambient_a

    def t0(self, code):
        p = self.parameters
        return float(per_code(p.t0_code0_s, p.t0_code15_s, p.t0_code16_s, p.t0_code31_s)[code])

    def width_at(self, code, current):
        """Mean PW (s) at a trim code for a current out of the input node (A)."""
        charge = self.q_fc(code) * 1e-15
        slope = current * self.parameters.swing_v / charge
        return charge / current + self.t0(code) + comparator_delay(self.parameters, slope)

    def pulse_width(self, code, steered):
        return self.width_at(code, self.current(steered))

    def noise(self, steered, code=calibration.MID_CODE):
        """rms of one pulse width (s): the noise at the decision over the ramp slope."""
        voltage = self.parameters.noise_100_v if steered == 1 else self.parameters.noise_400_v
        charge = self.q_fc(code) * 1e-15
        return voltage * charge / (self.parameters.swing_v * self.current(steered))

    def difference_half_periods(self, code):
        """Noise-free dN of a pair at a code, in half periods of clk."""
        return (self.pulse_width(code, 1) - self.pulse_width(code, 4)) / calibration.HALF_PERIOD_S


def per_code(at_0, at_15, at_16, at_31):
    """A quantity of every code of the binary array through its values at codes 0, 15, 16 and 31."""
    codes = np.arange(calibration.CODES)
    low = (codes & LOW_CODES) / LOW_CODES
    msb = codes >> 4
    return at_0 + (at_15 - at_0) * low + msb * ((at_16 - at_0) + (at_31 - at_16 - at_15 + at_0) * low)


def nominal_charge(parameters):
    p = parameters
    return per_code(p.q_code0_fc, p.q_code15_fc, p.q_code16_fc, p.q_code31_fc)


def nominal(parameters, ambient_a=0.0):
    return Draw(parameters, nominal_charge(parameters), parameters.ratio_1x, parameters.ratio_4x, ambient_a)


def draws(parameters, count, seed, ambient_a=0.0):
    """Mismatch draws: every Cf unit from the kit's coefficient, the mirror ratios and the offset jointly
    from the covariance of the seeded transistor draws."""
    rng = np.random.default_rng(seed)
    p = parameters
    lsb = p.lsb_fc
    charge_per_code = nominal_charge(p)
    result = []
    for _ in range(count):
        fixed = rng.normal(0.0, p.cap_unit_sigma, p.fixed_units).sum()
        sections = np.array([rng.normal(0.0, p.cap_unit_sigma, units).sum() for units in SECTION_UNITS])
        ratio_1x, ratio_4x, offset = rng.multivariate_normal([0.0, 0.0, 0.0], p.covariance)
        codes = np.arange(calibration.CODES)
        bits = (codes[:, None] >> np.arange(len(SECTION_UNITS))) & 1
        charge = (charge_per_code + lsb * (fixed + bits @ sections)) * (1 + offset / p.swing_v)
        result.append(Draw(p, charge, p.ratio_1x + ratio_1x, p.ratio_4x + ratio_4x, ambient_a))
    return result


@dataclass
class Outcome:
    code: int
    best: int
    nearest: int
    q_fc: float
    frames: int
    t0_count: int
    failed: bool


def calibrate(draw, rng, noisy=True, noise_scale=1.0, search=calibration.calibrate):
    """The logic's calibration on one draw: each pulse gets its own noise and clk phase, and rst_n its phase.
    noise_scale multiplies the decision noise; search takes a measure function and gives a Result."""
    period = draw.parameters.frame_s

    def measure(code, steered, index):
        width = draw.pulse_width(code, steered)
        if noisy:
            width += rng.normal(0.0, noise_scale * draw.noise(steered, code))
        phase = rng.uniform(0.0, calibration.HALF_PERIOD_S) if noisy else 0.5 * calibration.HALF_PERIOD_S
        if width >= 0.5 * period:
            return None
        return calibration.half_periods(0.0, width, phase)

    result = search(measure)
    release = rng.uniform(0.0, period) if noisy else 0.5 * period
    frames = calibration.frames(release, result.measurements, period)
    return Outcome(result.code, draw.best_code, draw.nearest_code, draw.q_fc(result.code), frames, result.t0_count, result.failed)


def run(parameters, count, seed, ambient_a=0.0, noise_scale=1.0, search=calibration.calibrate):
    """Calibration over count seeded draws, with the figures of the cal bench."""
    if not (math.isfinite(noise_scale) and noise_scale >= 0):
        raise ModelError(f"noise scale {noise_scale!r} is not a finite non-negative number")
    rng = np.random.default_rng(seed + 1)
    outcomes = [calibrate(draw, rng, noise_scale=noise_scale, search=search)
                for draw in draws(parameters, count, seed, ambient_a)]
    # a failed calibration leaves trim 16, and counts with the Q and code error of that code
    charges = np.array([outcome.q_fc for outcome in outcomes])
    errors = np.array([abs(outcome.code - outcome.best) for outcome in outcomes])
    return outcomes, {
        "model_q_min_fc": float(charges.min()),
        "model_q_max_fc": float(charges.max()),
        "model_frames": max(outcome.frames for outcome in outcomes),
        "model_code_err_lsb": int(errors.max()),
        "model_draws_2lsb": int(np.count_nonzero(errors >= 2)),
        "model_failed_draws": sum(outcome.failed for outcome in outcomes),
        "model_charge_code_err_lsb": max(abs(outcome.code - outcome.nearest) for outcome in outcomes),
    }


def doubled_noise(parameters, count, seed):
    """Code error and the count of draws 2 LSB or more from the best code, with the decision noise doubled."""
    _, figures = run(parameters, count, seed, noise_scale=2.0)
    return {"model_code_err_2x_noise_lsb": figures["model_code_err_lsb"],
            "model_draws_2lsb_2x_noise": figures["model_draws_2lsb"],
            "model_failed_draws_2x_noise": figures["model_failed_draws"]}


def lsb_half_periods(parameters):
    """The mean LSB of the nominal channel in half periods of dN."""
    channel = nominal(parameters)
    span = channel.difference_half_periods(calibration.TOP_CODE) - channel.difference_half_periods(0)
    return span / calibration.TOP_CODE


def nominal_code(parameters):
    """The code that the calibration picks on the nominal channel without noise."""
    return calibrate(nominal(parameters), np.random.default_rng(0), noisy=False).code
