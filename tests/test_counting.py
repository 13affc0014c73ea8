"""Cycle counts and tones"""

import math

import numpy as np
import pytest

from quietsample import counting, lock

VDD = 1.8


def divided(modulus, cycles, period=1e-9, offset=0.3e-9):
    clock = offset + period * np.arange(modulus * cycles + 5)
    return clock, clock[::modulus] + 0.1e-9


@pytest.mark.parametrize("modulus", [16, 17, 20])
def test_right_counts_give_no_error(modulus):
    clock, divider = divided(modulus, 6)
    errors, counts = counting.divider_count_errors(clock, divider, modulus, 4)
    assert errors == 0
    assert counts == [modulus] * 4


def test_wrong_modulus_counts_every_cycle():
    clock, divider = divided(17, 6)
    errors, counts = counting.divider_count_errors(clock, divider, 16, 4)
    assert errors == 4
    assert counts == [17] * 4


def test_missing_divider_edges_count_as_errors():
    clock, divider = divided(18, 6)
    errors, _ = counting.divider_count_errors(clock, divider[:3], 18, 4)
    assert errors == 2 + 1
    errors, counts = counting.divider_count_errors(clock, divider[:1], 18, 4)
    assert (errors, counts) == (4, [])


def test_one_swallowed_pulse_is_one_error():
    clock, divider = divided(18, 6)
    clock = np.delete(clock, 40)
    errors, counts = counting.divider_count_errors(clock, divider, 18, 4)
    assert errors == 1
    assert sorted(counts) == [17, 18, 18, 18]


@pytest.mark.parametrize("edges", [[0, 2e-9, 1e-9], [0, float("nan"), 1e-9], [[0, 1], [2, 3]]])
def test_garbled_edges_raise(edges):
    clock, _ = divided(16, 4)
    with pytest.raises(ValueError):
        counting.divider_count_errors(clock, edges, 16, 1)


@pytest.mark.parametrize("amplitude, phase", [(1e-3, 0.0), (25e-6, 1.1)])
def test_tone_of_known_sine(amplitude, phase):
    time = np.linspace(0, 1e-6, 20001)
    value = 0.9 + amplitude * np.sin(2 * math.pi * 50e6 * time + phase) + 0.2e-3 * np.sin(
        2 * math.pi * 100e6 * time)
    found = counting.tone_amplitude(time, value, 50e6, 0.2e-6, 20)
    assert found == pytest.approx(amplitude, rel=1e-3)


def test_tone_ignores_other_frequency():
    time = np.linspace(0, 1e-6, 20001)
    value = 1e-3 * np.sin(2 * math.pi * 150e6 * time)
    assert counting.tone_amplitude(time, value, 50e6, 0.2e-6, 20) < 1e-6


def test_tone_window_outside_waveform_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        counting.tone_amplitude(time, np.zeros_like(time), 50e6, 0.7e-6, 20)
    with pytest.raises(ValueError):
        counting.tone_amplitude(time, np.zeros(5), 50e6, 0.1e-6, 2)


def test_settling_time_last_entry():
    reference = np.arange(10) * 20e-9
    offset = np.array([30, -12, 9, 11, 4, 1, -1, 0.5, 0, 0]) * 1e-12
    assert lock.settling_time(reference, offset, 10e-12) == pytest.approx(80e-9)
    assert lock.settling_time(reference, offset, 2e-12) == pytest.approx(100e-9)
    assert lock.settling_time(reference, -offset, 10e-12) == pytest.approx(80e-9)


def test_settling_time_never_settled_and_always_settled():
    reference = np.arange(5) * 20e-9
    assert lock.settling_time(reference, np.array([0, 0, 0, 0, 5e-12]), 2e-12) == math.inf
    assert lock.settling_time(reference, np.zeros(5), 2e-12) == 0.0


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
