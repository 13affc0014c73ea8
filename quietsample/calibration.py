"""Transconductor gain calibration"""

import math
from dataclasses import dataclass

REFERENCE_FREQUENCY = 50e6
WINDOW_CYCLES = 64
CALIBRATION_STEP = 0.2
CENTRE_KVCO = 374e6
CENTRE_CODE = 7.5
CODE_STEP = 1.095
LOWEST_CODE = 0
HIGHEST_CODE = 15
ACCEPTED_KVCO = (100e6, 1000e6)


@dataclass
class GainSetting:
    code: int
    clamped: bool
    kvco: float


class CalibrationError(ValueError):
    pass


def window_count(frequency, cycles=WINDOW_CYCLES, reference_frequency=REFERENCE_FREQUENCY):
    """Whole ring cycles counted in a window of reference cycles."""
    if not frequency > 0:
        raise CalibrationError(f"frequency {frequency!r} is not positive")
    return math.floor(frequency * cycles / reference_frequency)


def counted_kvco(count_vmid, count_vcal, cycles=WINDOW_CYCLES,
                 reference_frequency=REFERENCE_FREQUENCY, step=CALIBRATION_STEP):
    """Oscillator gain in Hz/V from the two window counts."""
    for count in (count_vmid, count_vcal):
        if not isinstance(count, int) or count < 0:
            raise CalibrationError(f"count {count!r} is not a whole number of cycles")
    window = cycles / reference_frequency
    return (count_vcal - count_vmid) / window / step


def gain_code(count_vmid, count_vcal):
    """Gain code for the counted Kvco, higher Kvco giving a lower code.

    Every code step is 9.5 %, and code 7.5 sits at the geometric middle
    Kvco, so the nearest code is floor(8 - log(Kvco / middle) / log(step)).
    A Kvco outside the accepted range is rejected.
    """
    kvco = counted_kvco(count_vmid, count_vcal)
    low, high = ACCEPTED_KVCO
    if not low <= kvco <= high:
        raise CalibrationError(f"counted Kvco {kvco / 1e6:.0f} MHz/V outside "
                               f"{low / 1e6:.0f} to {high / 1e6:.0f} MHz/V")

    # nearest code, then clamp
    ideal = CENTRE_CODE - math.log(kvco / CENTRE_KVCO) / math.log(CODE_STEP)
    code = math.floor(ideal + 0.5)
    clamped = not LOWEST_CODE <= code <= HIGHEST_CODE
    code = min(max(code, LOWEST_CODE), HIGHEST_CODE)
    return GainSetting(code=code, clamped=clamped, kvco=kvco)


def code_scale(code):
    """Transconductance of a code relative to the middle of the range."""
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise CalibrationError(f"gain code {code} outside {LOWEST_CODE} to {HIGHEST_CODE}")
    return CODE_STEP ** (code - CENTRE_CODE)
