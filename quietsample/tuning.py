"""Ring tuning reductions"""

import math

import numpy as np

from quietsample import edges as edge_times


def frequency_from_edges(time, wave, level, settle, periods):
    """Frequency over the last whole periods of rising edges after settle.

    Returns the frequency and the rising edges that bound the periods.
    """
    if periods < 1:
        raise ValueError("periods must be at least 1")
    rising = edge_times.crossings(time, wave, level, "rise")
    rising = rising[rising > settle]
    if len(rising) < periods + 1:
        raise ValueError(f"only {len(rising)} rising edges after {settle:g} s, {periods + 1} needed")
    last = rising[-(periods + 1):]
    span = last[-1] - last[0]
    if not span > 0:
        raise ValueError("rising edges do not advance")
    return periods / span, last


def _table(curves, levels, needed):
    """Check a tuning table: band -> frequencies at each control level."""
    levels = [float(level) for level in levels]
    if len(levels) < 2 or any(not math.isfinite(level) for level in levels):
        raise ValueError("levels must be two or more finite voltages")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError("levels must increase")
    for level in needed:
        if not any(math.isclose(level, known, abs_tol=1e-9) for known in levels):
            raise ValueError(f"no column at {level:g} V")
    if not curves:
        raise ValueError("no bands")
    table = {}
    for band, values in curves.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (len(levels),):
            raise ValueError(f"band {band}: {values.size} frequencies for {len(levels)} levels")
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"band {band}: frequencies must be finite and positive")
        table[band] = values
    return levels, table


def _at(levels, values, level):
    return values[min(range(len(levels)), key=lambda k: abs(levels[k] - level))]


def band_ratios(curves, levels, low, high):
    """Frequency at high over that at low, for each band."""
    levels, table = _table(curves, levels, [low, high])
    return {band: _at(levels, values, high) / _at(levels, values, low) for band, values in table.items()}


def band_overlaps(curves, levels, low, high):
    """Overlap in percent of each band's top with the next faster band's bottom.

    Bands are taken in order of their frequency at low, so a band numbering that
    runs either way gives the same pairs.
    """
    levels, table = _table(curves, levels, [low, high])
    if len(table) < 2:
        raise ValueError("overlap needs two or more bands")
    order = sorted(table, key=lambda band: _at(levels, table[band], low))
    return {(slow, fast): 100 * (_at(levels, table[slow], high) / _at(levels, table[fast], low) - 1)
            for slow, fast in zip(order, order[1:])}


def vmid_positions(curves, levels, low, mid, high):
    """Position of f(mid) between f(low) and f(high) on a log scale, in percent."""
    levels, table = _table(curves, levels, [low, mid, high])
    positions = {}
    for band, values in table.items():
        bottom, centre, top = (_at(levels, values, level) for level in (low, mid, high))
        if top <= bottom:
            raise ValueError(f"band {band}: frequency does not rise from {low:g} to {high:g} V")
        positions[band] = 100 * math.log(centre / bottom) / math.log(top / bottom)
    return positions


def secant_gains(curves, levels, low, high):
    """Gain in Hz/V between two control levels, for each band."""
    levels, table = _table(curves, levels, [low, high])
    return {band: (_at(levels, values, high) - _at(levels, values, low)) / (high - low)
            for band, values in table.items()}


def lock_point(curves, levels, target, vmid):
    """Band nearest target at vmid, the control voltage that gives target and the gain there.

    The gain is the slope of the segment of the curve that holds target, and the
    control voltage is interpolated on that segment.
    """
    levels, table = _table(curves, levels, [vmid])
    if not (math.isfinite(target) and target > 0):
        raise ValueError("target must be a positive frequency")
    band = min(table, key=lambda b: abs(_at(levels, table[b], vmid) - target))
    curve = table[band]
    for k in range(len(levels) - 1):
        if curve[k] <= target <= curve[k + 1] and curve[k + 1] > curve[k]:
            gain = (curve[k + 1] - curve[k]) / (levels[k + 1] - levels[k])
            return band, levels[k] + (target - curve[k]) / gain, gain
    raise ValueError(f"band {band} does not reach {target:g} Hz on a rising segment")


def worst(values, pick):
    """Key and value of the least (pick=min) or greatest (pick=max) entry."""
    if not values:
        raise ValueError("nothing to choose from")
    key = pick(values, key=lambda k: values[k])
    return key, values[key]
