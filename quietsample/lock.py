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
                 reference_frequency=REFERENCE_FREQUENCY, cycles=LOCK_CYCLES, aperture=0.0):
    """Lock, settling, spur and ripple from the edges of a closed run.

    sampling holds the sampling instants, falling the ring edges whose phase is
    tracked, output the edges that leave the macro and sampled the falls of the
    sampled node (both default to falling). A bottom-plate sampler holds its
    sample aperture after each sampling instant.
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
    on_falling_edge = abs(np.mean(edges.phase_error_at(sampling[-cycles:] + aperture, sampled,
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


def correction_right(errors, remaining=0.5, overshoot=0.1):
    """1 when the error's magnitude falls over a run started off its equilibrium.

    errors are the phase errors from the equilibrium at each sampling instant. The
    last must lie within remaining of the first, and no cycle may lie further out than
    the first by more than overshoot of it, which leaves room for the first cycle, in
    which the loop has not yet acted, but fails a run that swings through zero to a
    larger error.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("needs two or more finite errors")
    first = abs(errors[0])
    if first == 0:
        raise ValueError("the run starts at its equilibrium, so no correction shows")
    return int(abs(errors[-1]) < remaining * first and np.max(np.abs(errors[1:])) <= (1 + overshoot) * first)


def inwin_highs(reads, stamps, inwin, vdd, cycles=64):
    """Reference cycles of the last ones in which inwin reads high at the logic's clock.

    The logic samples inwin on the rising reference edge, so reads holds those edges.
    """
    reads = np.asarray(reads, dtype=float)
    if len(reads) < cycles:
        raise ValueError(f"{len(reads)} reference edges, need {cycles}")
    if reads[-1] > stamps[-1] or reads[-cycles] < stamps[0]:
        raise ValueError("reference edges outside the run")
    levels = np.interp(reads[-cycles:], stamps, inwin)
    return int(np.sum(levels > vdd / 2))


def memory_fit(offsets, held):
    """Held gain, memory and zero of a sampled hold, v[n] = a v[n-1] + (1 - a) g (x[n] - x0).

    offsets are the sampling offsets x[n] in seconds and held the held differences
    v[n] in volts. Returns (g in V/s, a, x0 in seconds).
    """
    offsets = np.asarray(offsets, dtype=float)
    held = np.asarray(held, dtype=float)
    if offsets.shape != held.shape or offsets.ndim != 1 or len(offsets) < 4:
        raise ValueError("needs four or more offsets and held differences of one length")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(held))):
        raise ValueError("non-finite sample")
    if np.ptp(offsets[1:]) == 0:
        raise ValueError("the offsets do not move, so no gain shows")

    # fit in ps to keep the columns alike
    matrix = np.column_stack([held[:-1], offsets[1:] * 1e12, np.ones(len(offsets) - 1)])
    (alpha, slope, intercept), *_ = np.linalg.lstsq(matrix, held[1:], rcond=None)
    if not 0 <= alpha < 1:
        raise ValueError(f"memory {alpha:.3f} outside 0 to 1")
    if slope == 0:
        raise ValueError("held difference does not follow the offset")
    gain = slope * 1e12 / (1 - alpha)
    return float(gain), float(alpha), float(-intercept / slope * 1e-12)


def equilibrium(offsets, held, held_gain, charge_zero_held):
    """Offset at which the hold reads charge_zero_held, from cycles held at one offset.

    The loop's equilibrium is where the detector gives no net charge, which the
    detector measurement places at a held difference of charge_zero_held.
    """
    offsets = np.asarray(offsets, dtype=float)
    held = np.asarray(held, dtype=float)
    if offsets.shape != held.shape or len(offsets) < 1 or held_gain <= 0:
        raise ValueError("needs held cycles and a positive held gain")
    return float(np.mean(offsets) + (charge_zero_held - np.mean(held)) / held_gain)


def excursion(errors):
    """Largest error from the lock point over a run, in the errors' unit."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 1 or not np.all(np.isfinite(errors)):
        raise ValueError("needs finite errors")
    return float(np.max(np.abs(errors)))
