"""Lock criterion of a closed run"""

import math

import numpy as np

from quietsample import counting, edges

LOCK_CYCLES = 20
REFERENCE_FREQUENCY = 50e6


def settling_time(reference, offset, band):
    """Time from the first reference edge to the last entry into +-band."""
    outside = np.nonzero(np.abs(offset) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] + 1 >= len(reference):
        return math.inf
    return reference[outside[-1] + 1] - reference[0]


def loop_figures(stamps, vctrl, sampling, falling, ratio, output=None, sampled=None,
                 reference_frequency=REFERENCE_FREQUENCY, cycles=LOCK_CYCLES):
    """Lock, settling, spur and ripple from the edges of a closed run.

    sampling holds the sampling instants, falling the ring edges whose phase is
    tracked, output the edges that leave the macro and sampled the falls of the
    sampled node (both default to falling).
    """
    reference_period = 1 / reference_frequency
    output_period = reference_period / ratio
    if output is None:
        output = falling
    if sampled is None:
        sampled = falling
    if len(sampling) < cycles + 2:
        raise ValueError(f"only {len(sampling)} sampling instants")

    # phase error of the falling edge at each sampling instant
    error = edges.phase_error_at(sampling, falling, output_period)
    final = float(np.mean(error[-cycles:]))
    offset = error - final

    # mean period over the last reference cycles
    start = sampling[-cycles - 1]
    window = output[(output >= start) & (output < sampling[-1])]
    if len(window) < cycles * ratio - 1:
        raise ValueError(f"{len(window)} output edges in the last {cycles} reference cycles")
    period_ppm = edges.mean_period_error_ppm(window, output_period)
    variation = float(np.ptp(error[-cycles:]))

    # A loop of the wrong sign settles on the rising edge instead, so the falling edge must
    # also sit within a quarter period of the sampling instant.
    on_falling_edge = abs(np.mean(edges.phase_error_at(sampling[-cycles:], sampled,
                                                       output_period))) < output_period / 4
    locked = int(abs(period_ppm) <= 20 and variation < 2e-12 and on_falling_edge)

    # vctrl ripple over the same cycles
    span = (stamps >= start) & (stamps <= sampling[-1])
    tone = counting.tone_amplitude(stamps, vctrl, reference_frequency, start, cycles)
    level = np.interp(np.linspace(start, sampling[-1], cycles * 256), stamps, vctrl)

    return {
        "locked": locked,
        "spur_dbc": edges.spur_dbc(window, reference_frequency, ratio),
        "period_error_ppm": period_ppm,
        "phase_variation_ps": variation * 1e12,
        "lock_point_ps": final * 1e12,
        "initial_error_ps": offset[0] * 1e12,
        "settle_2ps_us": settling_time(sampling, offset, 2e-12) * 1e6,
        "settle_10ps_us": settling_time(sampling, offset, 10e-12) * 1e6,
        "vctrl_ripple_mv": float(np.ptp(vctrl[span])) * 1e3,
        "vctrl_ripple_fref_mv": tone * 1e3,
        "vctrl_final_v": float(np.mean(level)),
        "trajectory": np.column_stack([sampling, error * 1e12, offset * 1e12]),
    }


def cycle_count_errors(windows, output, ratio):
    """Reference cycles whose output edge count differs from ratio.

    The windows must sit away from the output edges (half an output period from
    the lock point), because an edge that drifts across a window edge is
    otherwise counted twice or not at all.
    """
    if ratio < 1:
        raise ValueError("ratio must be positive")
    counts = counting.counts_between(output, windows)
    if not counts:
        raise ValueError("needs at least two sampling instants")
    return sum(1 for count in counts if count != ratio), counts


def correction_right(errors):
    """1 when a short run started off its lock point moves toward it.

    errors are the phase errors from the lock point at each sampling instant,
    positive when the ring is late. A late ring must end the run earlier than
    it started and an early ring later, so the correction has the right sign.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("needs two or more finite errors")
    first, last = errors[0], errors[-1]
    if first == 0:
        raise ValueError("the run starts at the lock point, so no correction shows")
    return int((first - last) * first > 0)


def excursion(errors):
    """Largest error from the lock point over a run, in the errors' unit."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 1 or not np.all(np.isfinite(errors)):
        raise ValueError("needs finite errors")
    return float(np.max(np.abs(errors)))
