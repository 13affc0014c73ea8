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
