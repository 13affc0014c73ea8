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
