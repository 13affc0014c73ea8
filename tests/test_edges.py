"""Edge-time measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from quietsample import edges

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9
REFERENCE = 50e6
RATIO = 20


def ideal_edges(count, period=PERIOD, start=0.2e-9):
    return start + period * np.arange(count)


def modulated_edges(peak, count=400, period=PERIOD, frequency=REFERENCE, phase=0.0):
    """Clock whose edges carry a sine of given peak time deviation."""
    base = ideal_edges(count, period)
    return base + peak * np.sin(2 * np.pi * frequency * base + phase)


def sideband_dbc(peak, period=PERIOD):
    return 20 * math.log10(2 * math.pi * peak / period / 2)


# reading wrdata files

def test_read_two_vectors():
    time, values = edges.read_waveforms(CASES / "clock_two_vectors.txt")
    print(f"read {len(time)} samples of {values.shape[1]} vectors")
    assert values.shape == (len(time), 2)
    assert time[0] == 0.0 and time[-1] == pytest.approx(10e-9)
    assert np.all(np.diff(time) > 0)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "not found"),
    ("empty.txt", "no data"),
    ("text_in_number.txt", "non-numeric"),
    ("short_row.txt", "columns"),
    ("time_backwards.txt", "not increasing"),
])
def test_bad_files_raise(name, message):
    print(f"reading {name}, expecting '{message}'")
    with pytest.raises(ValueError, match=message) as error:
        edges.read_waveforms(CASES / name)
    assert name in str(error.value)


def test_odd_column_count_raises(tmp_path):
    path = tmp_path / "single_scale.txt"
    path.write_text("0 0 0\n1e-12 1 1\n")
    with pytest.raises(ValueError, match="pairs"):
        edges.read_waveforms(path)


# crossings

def test_clean_clock_from_file():
    time, values = edges.read_waveforms(CASES / "clock_two_vectors.txt")
    rises = edges.crossings(time, values[:, 0], 0.9, "rise")
    print(f"{len(rises)} rising edges, first at {rises[0] * 1e12:.3f} ps")
    assert len(rises) == 10
    assert rises == pytest.approx(0.25e-9 + PERIOD * np.arange(10), abs=1e-16)

    mean, rms = edges.period_jitter(rises)
    print(f"mean period {mean * 1e12:.6f} ps, period jitter {rms * 1e15:.3f} fs")
    assert mean == pytest.approx(PERIOD, rel=1e-9)
    assert rms < 1e-16
    assert edges.cycle_to_cycle(rises) < 1e-16
    assert np.max(np.abs(edges.time_interval_error(rises))) < 1e-16
    assert edges.mean_period_error_ppm(rises, PERIOD) == pytest.approx(0, abs=1e-3)


def test_rise_and_fall_on_asymmetric_clock():
    time, values = edges.read_waveforms(CASES / "clock_two_vectors.txt")
    rises = edges.crossings(time, values[:, 1], 0.9, "rise")
    falls = edges.crossings(time, values[:, 1], 0.9, "fall")
    print(f"rise at {rises[0] * 1e12:.1f} ps, fall at {falls[0] * 1e12:.1f} ps")
    assert rises == pytest.approx(0.15e-9 + PERIOD * np.arange(10), abs=1e-16)
    assert falls == pytest.approx(0.70e-9 + PERIOD * np.arange(10), abs=1e-16)

    duty = np.mean(falls - rises) / PERIOD * 100
    print(f"duty {duty:.2f} %")
    assert duty == pytest.approx(55.0, abs=1e-6)


def test_crossing_level_moves_edge():
    time, values = edges.read_waveforms(CASES / "clock_two_vectors.txt")
    low = edges.crossings(time, values[:, 1], 0.45, "fall")
    high = edges.crossings(time, values[:, 1], 1.35, "fall")
    assert low[0] - high[0] == pytest.approx(150e-12, abs=1e-16)


def test_bad_direction_raises():
    with pytest.raises(ValueError, match="direction"):
        edges.crossings([0, 1], [0, 1], 0.5, "up")


# jitter

def test_alternating_periods():
    periods = PERIOD + 6e-12 * np.where(np.arange(200) % 2, -1.0, 1.0)
    marks = np.concatenate([[0.0], np.cumsum(periods)])
    mean, rms = edges.period_jitter(marks)
    c2c = edges.cycle_to_cycle(marks)
    print(f"period jitter {rms * 1e12:.4f} ps, cycle-to-cycle {c2c * 1e12:.4f} ps")
    assert mean == pytest.approx(PERIOD, rel=1e-9)
    assert rms == pytest.approx(6e-12, rel=1e-6)
    assert c2c == pytest.approx(12e-12, rel=1e-6)


def test_mean_period_error_sign():
    slow = ideal_edges(50, period=1.0002e-9)
    fast = ideal_edges(50, period=0.9999e-9)
    print(f"slow {edges.mean_period_error_ppm(slow, PERIOD):.2f} ppm, "
          f"fast {edges.mean_period_error_ppm(fast, PERIOD):.2f} ppm")
    assert edges.mean_period_error_ppm(slow, PERIOD) == pytest.approx(200, rel=1e-6)
    assert edges.mean_period_error_ppm(fast, PERIOD) == pytest.approx(-100, rel=1e-6)


def test_time_interval_error():
    marks = ideal_edges(11, period=1.001e-9)
    fitted = edges.time_interval_error(marks)
    given = edges.time_interval_error(marks, period=PERIOD)
    print(f"fitted TIE peak {np.max(np.abs(fitted)):.2e} s, against 1 ns {given[0] * 1e12:.3f} ps")
    assert np.max(np.abs(fitted)) < 1e-18
    assert given == pytest.approx(1e-12 * (np.arange(11) - 5), abs=1e-18)

    # a single late edge shows up on that edge alone
    marks = ideal_edges(11)
    marks[3] += 5e-12
    tie = edges.time_interval_error(marks, period=PERIOD)
    assert tie[3] - tie[2] == pytest.approx(5e-12, rel=1e-6)
    assert tie[4] == pytest.approx(tie[2], abs=1e-18)


def test_too_few_edges_raise():
    with pytest.raises(ValueError):
        edges.period_jitter([1e-9])
    with pytest.raises(ValueError):
        edges.cycle_to_cycle([1e-9, 2e-9])
    with pytest.raises(ValueError):
        edges.period_jitter([2e-9, 1e-9])


# phase error

@pytest.mark.parametrize("offsets", [(30e-12, -10e-12), (-10e-12, 30e-12)])
def test_phase_error_sign(offsets):
    reference = 1e-9 + np.arange(4) / REFERENCE
    output = []
    for index, moment in enumerate(reference):
        shift = offsets[index % 2]
        output.extend(moment + shift + PERIOD * np.arange(-3, RATIO - 3))
    error = edges.phase_error_at(reference, np.array(output), PERIOD)
    print(f"offsets {[f'{o * 1e12:+.0f}' for o in offsets]} ps read as {np.round(error * 1e12, 3)} ps")
    assert error == pytest.approx(np.tile(offsets, 2), abs=1e-16)


def test_phase_error_wraps():
    reference = np.array([5e-9])
    output = ideal_edges(10, start=0.6e-9)
    error = edges.phase_error_at(reference, output, PERIOD)
    print(f"output 0.6 ns late reads {error[0] * 1e12:.1f} ps")
    assert error[0] == pytest.approx(-0.4e-9, abs=1e-16)
    late = edges.phase_error_at(reference, ideal_edges(10, start=0.49e-9), PERIOD)
    early = edges.phase_error_at(reference, ideal_edges(10, start=0.51e-9), PERIOD)
    assert late[0] == pytest.approx(0.49e-9, abs=1e-16)
    assert early[0] == pytest.approx(-0.49e-9, abs=1e-16)


def test_phase_error_beyond_last_output_edge():
    output = ideal_edges(10)
    error = edges.phase_error_at([output[-1] + 0.7e-9], output, PERIOD)
    print(f"reference 0.7 ns after the last output edge reads {error[0] * 1e12:.1f} ps")
    assert error[0] == pytest.approx(0.3e-9, abs=1e-16)
    with pytest.raises(ValueError, match="outside"):
        edges.phase_error_at([output[-1] + 1.2e-9], output, PERIOD)
    with pytest.raises(ValueError, match="outside"):
        edges.phase_error_at([output[0] - 1.2e-9], output, PERIOD)


# reference spur

@pytest.mark.parametrize("peak, phase", [(1e-12, 0.0), (2e-12, 1.0), (0.3e-12, 2.5)])
def test_spur_of_sine_modulation(peak, phase):
    marks = modulated_edges(peak, phase=phase)
    spur = edges.spur_dbc(marks, REFERENCE, RATIO)
    print(f"{peak * 1e12:.1f} ps sine: {spur:.3f} dBc, expected {sideband_dbc(peak):.3f}")
    assert spur == pytest.approx(sideband_dbc(peak), abs=0.2)


def test_spur_of_one_picosecond_sine():
    spur = edges.spur_dbc(modulated_edges(1e-12), REFERENCE, RATIO)
    assert spur == pytest.approx(-50.1, abs=0.1)


def test_spur_at_other_ratio_and_partial_cycle():
    period = 1 / (18 * REFERENCE)
    marks = modulated_edges(2e-12, count=18 * 12 + 7, period=period)
    spur = edges.spur_dbc(marks, REFERENCE, 18)
    print(f"N = 18, 2 ps sine: {spur:.3f} dBc, expected {sideband_dbc(2e-12, period):.3f}")
    assert spur == pytest.approx(sideband_dbc(2e-12, period), abs=0.2)


def test_spur_of_sawtooth():
    index = np.arange(400)
    sawtooth = 18e-12 * (np.mod(index, RATIO) / RATIO - 0.5)
    spur = edges.spur_dbc(ideal_edges(400) + sawtooth, REFERENCE, RATIO)
    print(f"18 ps sawtooth: {spur:.2f} dBc")
    assert spur == pytest.approx(-35.0, abs=0.5)


def test_spur_ignores_drift_and_harmonic():
    marks = ideal_edges(400, period=1.0001e-9)
    marks += 5e-12 * np.sin(2 * np.pi * 2 * REFERENCE * marks)
    spur = edges.spur_dbc(marks, REFERENCE, RATIO)
    print(f"drift plus 100 MHz tone: {spur:.1f} dBc at 50 MHz")
    assert spur < -80


def test_spur_too_few_edges_raise():
    with pytest.raises(ValueError):
        edges.spur_dbc(ideal_edges(RATIO - 1), REFERENCE, RATIO)


def test_crossing_slope_of_a_ramp_wave():
    time = np.linspace(0, 10e-9, 100001)
    # triangle with 10 V/ns rising and 5 V/ns falling edges between 0 and 1.8 V
    rise, fall = 1.8 / 10e9, 1.8 / 5e9
    phase = np.mod(time, rise + fall)
    value = np.where(phase < rise, phase * 10e9, 1.8 - (phase - rise) * 5e9)
    assert edges.crossing_slope(time, value, 0.9, "rise", 20e-12) == pytest.approx(10e9, rel=1e-3)
    assert edges.crossing_slope(time, value, 0.9, "fall", 20e-12) == pytest.approx(5e9, rel=1e-3)


def test_crossing_slope_needs_a_crossing():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        edges.crossing_slope(time, np.zeros_like(time), 0.9, "fall", 10e-12)
    with pytest.raises(ValueError):
        edges.crossing_slope(time, time, 0.9, "fall", 0)
