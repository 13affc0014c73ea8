"""Linear sub-sampling loop"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

REFERENCE_FREQUENCY = 50e6
SEARCH_CYCLES = 64
BAND_BITS = 3
USABLE_VCTRL = (0.4, 1.4)
CURVE_ORDER = 4


@dataclass
class LoopCase:
    """Gains of one locked case of the loop."""

    name: str
    ratio: int
    kvco: float
    held_gain: float
    charge_gain: float
    resistance: float
    c1: float
    c2: float
    memory: float = 0.0
    reference_frequency: float = REFERENCE_FREQUENCY

    @property
    def output_frequency(self):
        return self.ratio * self.reference_frequency

    @property
    def detector_gain(self):
        """Mean transconductor current per radian of output phase, A/rad."""
        current_per_second = self.held_gain * self.charge_gain * self.reference_frequency
        return current_per_second / (2 * math.pi * self.output_frequency)

    @property
    def loop_gain(self):
        """Kd Kvco / (C1 + C2), the constant of T(s) at low frequency, in rad/s2."""
        return self.detector_gain * 2 * math.pi * self.kvco / (self.c1 + self.c2)


# band search

def search_count(frequency, ratio, cycles=SEARCH_CYCLES):
    """Divider output cycles in a window of reference cycles."""
    return math.floor(frequency / ratio * cycles / REFERENCE_FREQUENCY)


def search_band(frequency_of_band, ratio, cycles=SEARCH_CYCLES):
    """Band that the logic's binary search and neighbour check choose.

    Each step sets one band bit and keeps it when the count is at most the
    window length. The neighbouring band above is then counted and the band
    whose count is nearer the window length wins, the lower on a tie.
    """
    counts = {}

    def count(band):
        if band not in counts:
            counts[band] = search_count(frequency_of_band(band), ratio, cycles)
        return counts[band]

    # set bits from the top
    band = 0
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        if count(trial) <= cycles:
            band = trial

    # compare the neighbour
    candidates = [band]
    if band + 1 < 1 << BAND_BITS:
        candidates.append(band + 1)
    chosen = min(candidates, key=lambda b: (abs(count(b) - cycles), b))
    return chosen, counts


# ring tuning curve

@dataclass
class TuningCurve:
    """Polynomial fit of a band's frequency against vctrl."""

    band: int
    vctrl: np.ndarray
    frequency: np.ndarray
    coefficients: np.ndarray

    @classmethod
    def fit(cls, band, vctrl, frequency, order=CURVE_ORDER):
        vctrl = np.asarray(vctrl, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if len(vctrl) != len(frequency) or len(vctrl) < order + 2:
            raise ValueError(f"band {band}: {len(vctrl)} points for an order-{order} fit")
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError(f"band {band}: vctrl points must increase")
        if np.any(np.diff(frequency) <= 0):
            raise ValueError(f"band {band}: frequency does not rise with vctrl")
        return cls(band, vctrl, frequency, np.polyfit(vctrl, frequency, order))

    def __call__(self, vctrl):
        return np.polyval(self.coefficients, vctrl)

    def kvco(self, vctrl):
        return np.polyval(np.polyder(self.coefficients), vctrl)

    @property
    def worst_residual(self):
        return float(np.max(np.abs(self(self.vctrl) - self.frequency) / self.frequency))

    def vctrl_for(self, frequency):
        low, high = self.vctrl[0], self.vctrl[-1]
        if not self(low) <= frequency <= self(high):
            raise ValueError(f"band {self.band}: {frequency / 1e9:.4f} GHz outside "
                             f"{self(low) / 1e9:.4f} to {self(high) / 1e9:.4f} GHz")
        return brentq(lambda v: self(v) - frequency, low, high, xtol=1e-7)

    def middle_third(self):
        """vctrl at both ends of the middle third of the band, on a log scale."""
        low, high = self(self.vctrl[0]), self(self.vctrl[-1])
        ratio = high / low
        return [self.vctrl_for(low * ratio ** (k / 3)) for k in (1, 2)]

    def about(self, centre):
        """Coefficients of the same polynomial in (vctrl - centre), lowest power first."""
        shifted = np.poly1d(self.coefficients)(np.poly1d([1, centre]))
        return list(reversed(shifted.coeffs))


# loop filter

def filter_impedance(frequency, resistance, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 + s * resistance * c1) / (s * (c1 + c2 + s * resistance * c1 * c2))


def fit_filter(frequency, impedance):
    """R, C1 and C2 of the filter from its impedance at vctrl."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if len(frequency) < 6 or frequency.shape != impedance.shape:
        raise ValueError("need at least six impedance points")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ValueError("impedance has zero or non-finite points")

    # start from the low- and high-frequency asymptotes
    omega = 2 * np.pi * frequency
    total = 1 / (omega[0] * abs(impedance[0]))
    c2 = 1 / (omega[-1] * abs(impedance[-1]))
    resistance = float(np.min(np.abs(impedance)))
    start = np.log([resistance, max(total - c2, total / 10), c2])

    def residual(log_parameters):
        model = filter_impedance(frequency, *np.exp(log_parameters))
        error = np.log(model / impedance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    resistance, c1, c2 = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    return float(resistance), float(c1), float(c2), worst


# linear loop

def hold_memory(frequency, memory, reference_frequency=REFERENCE_FREQUENCY):
    """Transfer of the held level when each sample keeps memory of the previous one.

    v[n] = memory v[n-1] + (1 - memory) x[n], so H(z) = (1 - memory) / (1 - memory / z).
    """
    if not 0 <= memory < 1:
        raise ValueError(f"memory {memory} outside 0 to 1")
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / reference_frequency)
    return (1 - memory) / (1 - memory * z_inverse)


def open_loop(case, frequency):
    """T(jw) with the sampling delay of half a reference period and no division by N."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    delay = 0.5 / case.reference_frequency
    impedance = filter_impedance(frequency, case.resistance, case.c1, case.c2)
    memory = hold_memory(frequency, case.memory, case.reference_frequency)
    return case.detector_gain * memory * impedance * 2 * np.pi * case.kvco / s * np.exp(-s * delay)


def loop_figures(case):
    """Crossover, phase margin, closed-loop -3 dB bandwidth and peaking."""
    if not (case.detector_gain > 0 and case.kvco > 0):
        raise ValueError(f"{case.name}: detector gain and Kvco must be positive")

    # crossover, where |T| falls through one
    gain = lambda f: math.log(abs(open_loop(case, f)))
    crossover = brentq(gain, 1e2, 1e10, xtol=1e-3, rtol=1e-12)
    margin = 180 + math.degrees(np.angle(open_loop(case, crossover)))
    margin = (margin + 180) % 360 - 180

    # -3 dB point, the first fall below 1/sqrt(2) above the peak
    grid = crossover * np.logspace(-2, 2, 4001)
    loop = open_loop(case, grid)
    closed = np.abs(loop / (1 + loop))
    peak = int(np.argmax(closed))
    below = np.nonzero(closed[peak:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError(f"{case.name}: closed-loop response does not fall by 3 dB")
    upper = peak + below[0]

    def level(f):
        value = open_loop(case, f)
        return abs(value / (1 + value)) - 1 / math.sqrt(2)

    bandwidth = brentq(level, grid[upper - 1], grid[upper], rtol=1e-12)
    return {
        "crossover_mhz": crossover / 1e6,
        "phase_margin_deg": margin,
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": 20 * math.log10(closed[peak]),
        "zero_mhz": 1 / (2 * math.pi * case.resistance * case.c1) / 1e6,
        "pole_mhz": (case.c1 + case.c2) / (2 * math.pi * case.resistance * case.c1 * case.c2) / 1e6,
    }


def gain_spread(cases):
    """Ratio of the highest to the lowest loop gain over the cases."""
    gains = [case.loop_gain for case in cases]
    if not gains or min(gains) <= 0:
        raise ValueError("loop gains must be positive")
    return max(gains) / min(gains)


def step_trajectory(case, initial_error, duration, steps_per_period=400):
    """Phase error at each reference edge of the linear loop after a phase step.

    The linear loop is integrated in time with the detector's current taken
    half a reference period late, which is the delay that the margin uses, and
    passed through a lag of memory T / (1 - memory), the hold memory's delay at
    low frequency. Returns reference-edge times and the error in the unit of
    initial_error.
    """
    period = 1 / case.reference_frequency
    step = period / steps_per_period
    lag = steps_per_period // 2
    count = int(round(duration / period)) * steps_per_period
    omega_out = 2 * math.pi * case.output_frequency
    kd = case.detector_gain
    kv = 2 * math.pi * case.kvco

    # integrate phase, vctrl and the C1 node from rest, the hold settled on the step
    phase = np.zeros(count + 1)
    phase[0] = initial_error * omega_out
    vctrl = 0.0
    node = 0.0
    held = phase[0]
    follow = 1 - math.exp(-step * (1 - case.memory) / (case.memory * period)) if case.memory else 1.0
    for n in range(count):
        held += (phase[max(n - lag, 0)] - held) * follow
        current = -kd * held
        through = (vctrl - node) / case.resistance
        vctrl += step * (current - through) / case.c2
        node += step * through / case.c1
        phase[n + 1] = phase[n] + step * kv * vctrl

    edges = np.arange(0, count + 1, steps_per_period)
    return edges * step, phase[edges] / omega_out
