"""Cycle counts between edges"""

import numpy as np


def _edges(values, name):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: not a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: times do not increase")
    return edges


def counts_between(clock_edges, window_edges):
    """Clock edges after each window edge and up to the next one."""
    clock = _edges(clock_edges, "clock edges")
    window = _edges(window_edges, "window edges")
    return [int(np.sum((clock > start) & (clock <= stop)))
            for start, stop in zip(window[:-1], window[1:])]


def divider_count_errors(clock_edges, divider_edges, modulus, counted, skipped=1):
    """Wrong and missing counts over the first counted divider cycles.

    The first skipped divider edges are left out, because the divider starts from an
    unknown state. Returns the number of errors and the counts that were seen.
    """
    if modulus < 1 or counted < 1 or skipped < 0:
        raise ValueError("modulus and counted must be positive, skipped not negative")
    divider = _edges(divider_edges, "divider edges")[skipped:]
    counts = counts_between(clock_edges, divider)[:counted] if len(divider) > 1 else []
    wrong = sum(1 for count in counts if count != modulus)
    return wrong + counted - len(counts), counts


def tone_amplitude(time, value, frequency, start, cycles, points_per_cycle=256):
    """Peak amplitude of the tone at frequency over whole cycles from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value is not finite")
    stop = start + cycles / frequency
    if cycles < 1 or start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the waveform")
    grid = np.linspace(start, stop, cycles * points_per_cycle, endpoint=False)
    level = np.interp(grid, time, value)
    return 2 * abs(np.mean((level - level.mean()) * np.exp(-2j * np.pi * frequency * grid)))


def read_count(levels, vdd, tolerance=0.1):
    """Binary value of the count pins, bit 0 first.

    Every level must lie within tolerance * vdd of a rail, because a pin
    in between means the counter was read while it still rippled.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) == 0:
        raise ValueError("need a 1-D list of pin levels")
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    if not np.all(np.isfinite(levels)):
        raise ValueError("non-finite pin level")

    # accept only full logic levels
    low = levels < tolerance * vdd
    high = levels > (1 - tolerance) * vdd
    if not np.all(low | high):
        stuck = [k for k in range(len(levels)) if not (low[k] or high[k])]
        raise ValueError(f"pins {stuck} between the rails")

    return int(sum(1 << k for k in range(len(levels)) if high[k]))


def expected_counts(period, window_open, window_close, skew):
    """Counts that a window retimed on a clock of the given period may give.

    A window of duration D, retimed on a clock edge, passes floor(D/T) or
    ceil(D/T) cycles depending on its phase. skew allows for a difference
    between the delays of the window's rising and falling edges.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    if not window_close > window_open:
        raise ValueError("window must close after it opens")
    if skew < 0:
        raise ValueError("skew must not be negative")

    # every whole number of cycles that the duration can round to
    duration = window_close - window_open
    least = int(np.floor((duration - skew) / period + 1e-9))
    most = int(np.ceil((duration + skew) / period - 1e-9))
    return set(range(max(least, 0), most + 1))


def full_pulses(time, wave, vdd):
    """Number of pulses on wave that swing through both 10% and 90% of vdd.

    Returns (full, partial): partial counts excursions above 10% that
    never reach 90%, the runts that a clock gate must not pass.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and wave must be 1-D arrays of one length")
    if not np.all(np.isfinite(wave)):
        raise ValueError("non-finite sample")

    # walk through excursions above the low threshold
    full = partial = 0
    above = wave > 0.1 * vdd
    starts = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    stops = np.nonzero(~above[1:] & above[:-1])[0] + 1
    if above[0]:
        starts = np.concatenate(([0], starts))
    for start in starts:
        later = stops[stops > start]
        stop = later[0] if len(later) else len(wave)
        if np.max(wave[start:stop]) > 0.9 * vdd:
            full += 1
        else:
            partial += 1
    return full, partial
