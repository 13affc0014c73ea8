"""Edge-time measurements"""

import math
from pathlib import Path

import numpy as np


def read_waveforms(path):
    """Read an ngspice wrdata file into (time, values[sample, vector]).

    Columns come in pairs (time, value), one pair per vector, as wrdata
    writes them without wr_singlescale. Blank lines and lines starting
    with '#' are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: waveform file not found")

    rows = []
    width = None
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric text: {text!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path}:{number}: non-finite number")
            if width is None:
                width = len(row)
                if width < 2 or width % 2:
                    raise ValueError(f"{path}:{number}: {width} columns, expected time/value pairs")
            elif len(row) != width:
                raise ValueError(f"{path}:{number}: {len(row)} columns, expected {width}")
            rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data")

    # check that every vector shares one time axis
    data = np.array(rows)
    time = data[:, 0]
    times = data[:, 0::2]
    scale = max(np.max(np.abs(time)), 1e-30)
    if np.any(np.abs(times - time[:, None]) > 1e-9 * scale):
        raise ValueError(f"{path}: time columns differ (wr_singlescale set?)")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")

    return time, data[:, 1::2]


def crossings(time, value, level, direction):
    """Times where value crosses level ('rise' or 'fall'), linearly interpolated.

    May return fewer than two crossings, even none; the period functions
    below raise on too few edges.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of one length")

    # select samples that straddle the level
    before, after = value[:-1], value[1:]
    if direction == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif direction == "fall":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # interpolate between them
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing_slope(time, value, level, direction, span):
    """Mean magnitude of the slope through each crossing, over +-span around it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if span <= 0:
        raise ValueError("span must be positive")
    found = crossings(time, value, level, direction)
    found = found[(found - span >= time[0]) & (found + span <= time[-1])]
    if len(found) == 0:
        raise ValueError(f"no {direction} crossing of {level:g} away from the ends")
    rise = np.interp(found + span, time, value) - np.interp(found - span, time, value)
    return float(np.mean(np.abs(rise)) / (2 * span))


def _periods(edges, least=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise ValueError(f"need at least {least} edges, got {np.size(edges)}")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise ValueError("edge times must increase")
    return periods


def period_jitter(edges):
    """Mean period and rms period deviation."""
    periods = _periods(edges)
    return float(np.mean(periods)), float(np.std(periods))


def cycle_to_cycle(edges):
    """Rms of the differences of successive periods."""
    periods = _periods(edges, least=3)
    return float(np.sqrt(np.mean(np.diff(periods) ** 2)))


def time_interval_error(edges, period=None):
    """TIE of each edge against the least-squares line, or a given period.

    With a period the ideal edges are k * period plus the offset that
    makes the mean TIE zero.
    """
    _periods(edges)
    edges = np.asarray(edges, dtype=float)
    index = np.arange(len(edges))
    if period is None:
        slope, offset = np.polyfit(index, edges - edges[0], 1)
        return edges - edges[0] - (offset + slope * index)
    error = edges - edges[0] - period * index
    return error - np.mean(error)


def phase_error_at(reference_edges, output_edges, period):
    """Signed time from each reference edge to the nearest output edge.

    Positive means the output is late. Values are wrapped into
    (-period/2, period/2]. A reference edge more than one period
    outside the span of output edges is an error.
    """
    reference = np.asarray(reference_edges, dtype=float)
    output = np.asarray(output_edges, dtype=float)
    if period <= 0:
        raise ValueError("period must be positive")
    if len(output) == 0 or len(reference) == 0:
        raise ValueError("need reference and output edges")
    if np.any(np.diff(output) <= 0):
        raise ValueError("output edge times must increase")
    if reference.min() < output[0] - period or reference.max() > output[-1] + period:
        raise ValueError("reference edges outside the output edges")

    # pick the nearer neighbour of each reference edge
    if len(output) == 1:
        delta = output[0] - reference
    else:
        after = np.clip(np.searchsorted(output, reference), 1, len(output) - 1)
        late = output[after] - reference
        early = output[after - 1] - reference
        delta = np.where(np.abs(early) <= np.abs(late), early, late)

    # wrap into (-period/2, period/2]
    return delta - period * np.ceil((delta - period / 2) / period)


def spur_dbc(output_edges, reference_frequency, ratio):
    """Reference spur in dBc from output edge times.

    Uses the last whole number of reference cycles (a multiple of ratio
    edges). The edge times are fitted by least squares to a line plus a
    sine and cosine at the reference frequency; the phase amplitude of
    that component is Phi_1 = 2*pi*amplitude/T_out, and each sideband of
    narrowband phase modulation is Phi_1/2.
    """
    ratio = int(ratio)
    if ratio < 2:
        raise ValueError("ratio must be an integer of at least 2")
    edges = np.asarray(output_edges, dtype=float)
    _periods(edges)
    cycles = len(edges) // ratio
    if cycles < 1 or cycles * ratio < 8:
        raise ValueError(f"need at least one reference cycle ({ratio} edges) and 8 edges")
    edges = edges[len(edges) - cycles * ratio:]

    # fit offset, period and the reference-frequency component together
    index = np.arange(len(edges))
    relative = edges - edges[0]
    angle = 2 * np.pi * reference_frequency * relative
    basis = np.column_stack([np.ones_like(relative), index, np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, relative, rcond=None)
    period = coefficients[1]
    amplitude = math.hypot(coefficients[2], coefficients[3])

    phase = 2 * np.pi * amplitude / period
    if phase == 0:
        return -math.inf
    return 20 * math.log10(phase / 2)


def mean_period_error_ppm(edges, target_period):
    """Mean period error against target_period, in ppm (signed)."""
    mean, _ = period_jitter(edges)
    return (mean - target_period) / target_period * 1e6
