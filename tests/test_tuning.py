"""Ring tuning reduction tests"""

import math

import numpy as np
import pytest

from quietsample import tuning

LEVELS = [0.4, 0.65, 0.9, 1.15, 1.4]


def exponential_band(bottom, ratio):
    """Band whose frequency rises by ratio from 0.4 to 1.4 V, evenly on a log scale."""
    return [bottom * ratio ** ((level - 0.4) / 1.0) for level in LEVELS]


def linear_band(at_mid, gain):
    return [at_mid + gain * (level - 0.9) for level in LEVELS]


def pulse_wave(period, duty, stop, step=1e-12, delay=0.0):
    """Square wave with 1 ps edges, rising at delay + k * period."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period) / period
    return time, np.where(phase < duty, 1.8, 0.0)


# frequency from edges

def test_frequency_of_a_sine():
    frequency = 0.9e9
    time = np.linspace(0, 20e-9, 40001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    found, last = tuning.frequency_from_edges(time, wave, 0.9, 6e-9, 4)
    print(f"sine at 0.9 GHz reads {found / 1e9:.6f} GHz")
    assert found == pytest.approx(frequency, rel=1e-4)
    assert len(last) == 5 and last[0] > 6e-9


def test_frequency_uses_rising_edges():
    # a 25% duty clock whose rising edges sit at 0.3 ns + k x 1.25 ns
    time, wave = pulse_wave(1.25e-9, 0.25, 15e-9, delay=0.3e-9)
    found, last = tuning.frequency_from_edges(time, wave, 0.9, 5e-9, 4)
    print(f"25% clock reads {found / 1e9:.5f} GHz, last edge {last[-1] * 1e9:.4f} ns")
    assert found == pytest.approx(0.8e9, rel=1e-3)
    phase = np.mod(last - 0.3e-9, 1.25e-9)
    assert np.all(np.minimum(phase, 1.25e-9 - phase) < 5e-12)


def test_frequency_needs_enough_edges():
    time, wave = pulse_wave(1e-9, 0.5, 8e-9)
    print("four periods after 6 ns of an 8 ns run must fail")
    with pytest.raises(ValueError, match="rising edges"):
        tuning.frequency_from_edges(time, wave, 0.9, 6e-9, 4)


def test_frequency_rejects_garbled_time():
    time, wave = pulse_wave(1e-9, 0.5, 10e-9)
    print("a time axis of another length must fail")
    with pytest.raises(ValueError):
        tuning.frequency_from_edges(time[:-5], wave, 0.9, 1e-9, 4)


# ratio, overlap and position

def test_ratio_known_answer():
    curves = {0: exponential_band(0.5e9, 1.36), 1: exponential_band(0.55e9, 1.42)}
    ratios = tuning.band_ratios(curves, LEVELS, 0.4, 1.4)
    print(f"ratios {ratios}")
    assert ratios[0] == pytest.approx(1.36)
    assert ratios[1] == pytest.approx(1.42)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_ratio_worst_in_both_orders(order):
    ratios = [1.45, 1.23, 1.38]
    curves = {band: exponential_band(0.5e9 * 1.1 ** band, ratios[band]) for band in order}
    band, least = tuning.worst(tuning.band_ratios(curves, LEVELS, 0.4, 1.4), min)
    print(f"bands in order {order}: least ratio {least:.3f} in band {band}")
    assert band == 1 and least == pytest.approx(1.23)


def test_overlap_known_answer():
    # band 1 starts at 0.6 GHz, band 0 reaches 0.66 GHz, so 10 % overlap
    curves = {0: exponential_band(0.5e9, 1.32), 1: exponential_band(0.6e9, 1.32)}
    overlaps = tuning.band_overlaps(curves, LEVELS, 0.4, 1.4)
    print(f"overlaps {overlaps}")
    assert list(overlaps) == [(0, 1)]
    assert overlaps[0, 1] == pytest.approx(10.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_overlap_worst_in_both_orders(order):
    # tops 0.66 and 0.88 GHz against bottoms 0.6 and 0.72 GHz: 10 % and 22.2 %
    bottoms = {0: 0.5e9, 1: 0.6e9, 2: 0.72e9}
    tops = {0: 0.66e9, 1: 0.88e9, 2: 1.0e9}
    curves = {band: exponential_band(bottoms[band], tops[band] / bottoms[band]) for band in order}
    pair, least = tuning.worst(tuning.band_overlaps(curves, LEVELS, 0.4, 1.4), min)
    print(f"bands in order {order}: least overlap {least:.2f} % between {pair}")
    assert pair == (0, 1) and least == pytest.approx(10.0)


def test_overlap_gap_is_negative():
    curves = {0: exponential_band(0.5e9, 1.1), 1: exponential_band(0.61e9, 1.3)}
    overlaps = tuning.band_overlaps(curves, LEVELS, 0.4, 1.4)
    print(f"a gap between bands reads {overlaps[0, 1]:.2f} %")
    assert overlaps[0, 1] == pytest.approx(100 * (0.55 / 0.61 - 1))


def test_vmid_position_known_answer():
    # even on a log scale, so f(0.9 V) sits at 50 %; a band bent low sits below
    bent = [0.5e9, 0.52e9, 0.56e9, 0.63e9, 0.7e9]
    curves = {0: exponential_band(0.5e9, 1.4), 1: bent}
    positions = tuning.vmid_positions(curves, LEVELS, 0.4, 0.9, 1.4)
    print(f"positions {positions}")
    assert positions[0] == pytest.approx(50.0)
    assert positions[1] == pytest.approx(100 * math.log(1.12) / math.log(1.4))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_vmid_position_worst_in_both_orders(order):
    middles = {0: 0.55e9, 1: 0.6e9, 2: 0.65e9}
    curves = {band: [0.5e9, 0.52e9, middles[band], 0.68e9, 0.7e9] for band in order}
    positions = tuning.vmid_positions(curves, LEVELS, 0.4, 0.9, 1.4)
    low_band, low = tuning.worst(positions, min)
    high_band, high = tuning.worst(positions, max)
    print(f"bands in order {order}: {low:.1f} % in band {low_band}, {high:.1f} % in band {high_band}")
    assert (low_band, high_band) == (0, 2)
    assert low < 30 < 70 < high


def test_secant_gains_known_answer():
    curves = {0: linear_band(0.9e9, 300e6), 1: linear_band(1.0e9, 450e6)}
    gains = tuning.secant_gains(curves, LEVELS, 0.65, 1.15)
    print(f"secant gains {gains}")
    assert gains[0] == pytest.approx(300e6)
    assert gains[1] == pytest.approx(450e6)


# lock point

def test_lock_point_known_answer():
    # band 3 runs at 0.85 GHz at vmid with 320 MHz/V, so 0.9 GHz lies at 1.05625 V
    curves = {2: linear_band(0.78e9, 250e6), 3: linear_band(0.85e9, 320e6), 4: linear_band(0.98e9, 400e6)}
    band, vctrl, gain = tuning.lock_point(curves, LEVELS, 0.9e9, 0.9)
    print(f"lock in band {band} at {vctrl:.5f} V, {gain / 1e6:.1f} MHz/V")
    assert band == 3
    assert vctrl == pytest.approx(0.9 + 0.05e9 / 320e6)
    assert gain == pytest.approx(320e6)


def test_lock_point_uses_its_own_segment():
    # a band that flattens above vmid reports the gain of the segment that holds the target
    curves = {5: [0.7e9, 0.8e9, 0.88e9, 0.92e9, 0.94e9]}
    band, vctrl, gain = tuning.lock_point(curves, LEVELS, 0.9e9, 0.9)
    print(f"flattening band: {vctrl:.4f} V, {gain / 1e6:.1f} MHz/V")
    assert gain == pytest.approx(0.04e9 / 0.25)
    assert vctrl == pytest.approx(0.9 + 0.125)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lock_point_nearest_band_in_both_orders(order):
    table = {0: linear_band(0.86e9, 300e6), 1: linear_band(0.95e9, 300e6)}
    curves = {band: table[band] for band in order}
    band, _, _ = tuning.lock_point(curves, LEVELS, 0.9e9, 0.9)
    print(f"bands in order {order}: lock band {band}")
    assert band == 0


def test_lock_point_out_of_reach_fails():
    curves = {0: linear_band(0.6e9, 100e6)}
    print("a band that never reaches the target must fail")
    with pytest.raises(ValueError, match="does not reach"):
        tuning.lock_point(curves, LEVELS, 0.9e9, 0.9)


# garbled tables

@pytest.mark.parametrize("curves, levels, message", [
    ({0: [0.5e9, 0.6e9, math.nan, 0.8e9, 0.9e9]}, LEVELS, "finite"),
    ({0: [0.5e9, 0.6e9, 0.7e9, 0.8e9]}, LEVELS, "frequencies for"),
    ({0: [0.5e9, 0.6e9, 0.7e9, -0.8e9, 0.9e9]}, LEVELS, "positive"),
    ({0: linear_band(0.9e9, 3e8)}, [0.4, 0.9, 0.65, 1.15, 1.4], "increase"),
    ({0: linear_band(0.9e9, 3e8)}, [0.4, 0.65, 0.8, 1.15, 1.4], "no column at 0.9"),
    ({}, LEVELS, "no bands"),
])
def test_garbled_table_fails(curves, levels, message):
    print(f"garbled table, expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        tuning.vmid_positions(curves, levels, 0.4, 0.9, 1.4)


def test_falling_band_fails_position():
    curves = {0: [0.9e9, 0.8e9, 0.7e9, 0.6e9, 0.5e9]}
    with pytest.raises(ValueError, match="does not rise"):
        tuning.vmid_positions(curves, LEVELS, 0.4, 0.9, 1.4)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        tuning.worst({}, min)
