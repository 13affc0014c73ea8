"""Counter readout tests"""

import numpy as np
import pytest

from quietsample import counting

VDD = 1.8


# reading the count pins

def test_read_count_bit_order():
    levels = [VDD, 0.0, 0.0, VDD] + [0.0] * 12
    value = counting.read_count(levels, VDD)
    print(f"pins 0 and 3 high read as {value}")
    assert value == 9


def test_read_count_top_bit():
    levels = [0.0] * 15 + [VDD]
    assert counting.read_count(levels, VDD) == 1 << 15


def test_read_count_rejects_mid_level():
    levels = [VDD] * 5 + [0.9] + [0.0] * 10
    with pytest.raises(ValueError, match="between the rails"):
        counting.read_count(levels, VDD)


def test_read_count_rejects_garbled_input():
    with pytest.raises(ValueError):
        counting.read_count([], VDD)
    with pytest.raises(ValueError):
        counting.read_count([VDD, float("nan")], VDD)


# expected counts of a retimed window

def test_expected_counts_rounds_both_ways():
    allowed = counting.expected_counts(0.5e-9, 1.0e-9, 11.2e-9, 30e-12)
    print(f"10.2 ns window on a 0.5 ns clock allows {sorted(allowed)}")
    assert allowed == {20, 21}


def test_expected_counts_whole_cycles():
    allowed = counting.expected_counts(0.5e-9, 1.0e-9, 11.0e-9, 0.0)
    assert allowed == {20}


def test_expected_counts_skew_widens():
    allowed = counting.expected_counts(0.5e-9, 1.0e-9, 11.0e-9, 30e-12)
    assert allowed == {19, 20, 21}


def test_expected_counts_rejects_swapped_window():
    with pytest.raises(ValueError):
        counting.expected_counts(0.5e-9, 3e-9, 1e-9, 30e-12)


def test_expected_counts_rejects_bad_period():
    with pytest.raises(ValueError):
        counting.expected_counts(0.0, 0.0, 2e-9, 30e-12)


# pulses reaching the counter

def square(count, high=VDD, width=0.2e-9, period=0.5e-9, step=10e-12):
    time = np.arange(0, count * period + period, step)
    wave = np.where((time % period) < width, high, 0.0)
    wave[time < period / 2] = 0.0
    return time, wave


def test_full_pulses_counts_square_wave():
    time, wave = square(12)
    full, partial = counting.full_pulses(time, wave, VDD)
    print(f"square wave: {full} full pulses, {partial} runts")
    assert (full, partial) == (12, 0)


def test_full_pulses_finds_runt():
    time, wave = square(6)
    wave[(time > 3.3e-9) & (time < 3.35e-9)] = 0.8
    full, partial = counting.full_pulses(time, wave, VDD)
    assert (full, partial) == (6, 1)


def test_full_pulses_rejects_garbled_input():
    with pytest.raises(ValueError):
        counting.full_pulses([0.0, 1.0], [0.0], VDD)
    with pytest.raises(ValueError):
        counting.full_pulses([0.0, 1.0], [0.0, float("inf")], VDD)
