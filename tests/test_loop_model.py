"""Linear loop model tests"""

import math

import numpy as np
import pytest

from quietsample import loop_model as lm


def nominal(name="nominal", kvco=300e6, held_gain=10e-3 / 1e-12, charge_gain=1.4e-15, ratio=18,
            memory=0.0):
    return lm.LoopCase(name, ratio, kvco, held_gain, charge_gain, 20e3, 30e-12, 0.83e-12, memory)


# band search

def test_search_picks_nearest_count():
    frequencies = {b: 0.6e9 * 1.1 ** b for b in range(8)}
    band, counts = lm.search_band(frequencies.get, 18)
    print(f"band {band}, counts {counts}")
    assert band == 4
    assert counts[4] == math.floor(frequencies[4] / 18 * 64 / 50e6)


@pytest.mark.parametrize("ratio, expected", [(16, 3), (20, 5)])
def test_search_neighbour_wins_when_nearer(ratio, expected):
    # the first cut's tt bands at vmid, in GHz
    frequencies = dict(enumerate([0.6023, 0.6686, 0.7411, 0.8209, 0.9098, 1.0085, 1.1169, 1.2358]))
    band, _ = lm.search_band(lambda b: frequencies[b] * 1e9, ratio)
    assert band == expected


def test_search_ends_at_the_top_band():
    band, _ = lm.search_band(lambda b: 0.5e9, 18)
    assert band == 7


# tuning curve

def test_curve_kvco_and_lock_point():
    vctrl = np.linspace(0.4, 1.4, 9)
    frequency = 0.9e9 + 400e6 * (vctrl - 0.9) - 100e6 * (vctrl - 0.9) ** 2
    curve = lm.TuningCurve.fit(4, vctrl, frequency)
    assert curve.kvco(1.1) == pytest.approx(400e6 - 2 * 100e6 * 0.2, rel=1e-6)
    assert curve.vctrl_for(0.9e9) == pytest.approx(0.9, abs=1e-6)
    assert curve.about(0.9)[:3] == pytest.approx([0.9e9, 400e6, -100e6], rel=1e-6)


def test_curve_middle_third_on_log_scale():
    vctrl = np.linspace(0.4, 1.4, 9)
    frequency = 0.8e9 * np.exp(0.3 * (vctrl - 0.4))
    ends = lm.TuningCurve.fit(2, vctrl, frequency, order=5).middle_third()
    assert ends == pytest.approx([0.4 + 1 / 3, 0.4 + 2 / 3], abs=2e-4)


@pytest.mark.parametrize("case", ["falling", "short", "outside"])
def test_curve_bad_input_fails(case):
    vctrl = np.linspace(0.4, 1.4, 9)
    frequency = 0.9e9 + 400e6 * (vctrl - 0.9)
    with pytest.raises(ValueError):
        if case == "falling":
            lm.TuningCurve.fit(1, vctrl, frequency[::-1])
        elif case == "short":
            lm.TuningCurve.fit(1, vctrl[:4], frequency[:4])
        else:
            lm.TuningCurve.fit(1, vctrl, frequency).vctrl_for(1.2e9)


# filter fit

def test_filter_fit_recovers_values():
    frequency = np.logspace(3, 9, 25)
    impedance = lm.filter_impedance(frequency, 19.2e3, 30e-12, 0.83e-12)
    resistance, c1, c2, worst = lm.fit_filter(frequency, impedance)
    print(f"R {resistance:.1f}, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")
    assert resistance == pytest.approx(19.2e3, rel=1e-4)
    assert c1 == pytest.approx(30e-12, rel=1e-4)
    assert c2 == pytest.approx(0.83e-12, rel=1e-4)
    assert worst < 1e-6


def test_filter_fit_sees_a_small_c1():
    frequency = np.logspace(3, 9, 25)
    impedance = lm.filter_impedance(frequency, 20e3, 1.88e-12, 0.83e-12)
    _, c1, _, _ = lm.fit_filter(frequency, impedance)
    assert c1 == pytest.approx(1.88e-12, rel=1e-3)


def test_filter_fit_garbled_fails():
    frequency = np.logspace(3, 9, 25)
    impedance = lm.filter_impedance(frequency, 20e3, 30e-12, 0.83e-12)
    impedance[4] = np.nan
    with pytest.raises(ValueError):
        lm.fit_filter(frequency, impedance)


# linear loop

def test_detector_gain_known_answer():
    case = nominal()
    # 10 mV/ps x 1.4 fC/V x 50 MHz over 2 pi x 0.9 GHz
    assert case.detector_gain == pytest.approx(1e10 * 1.4e-15 * 50e6 / (2 * math.pi * 0.9e9), rel=1e-12)


def test_loop_figures_against_a_hand_case():
    # Crossover where Kd Kvco R / f of the zero's plateau meets one, checked by |T| itself
    case = nominal()
    figures = lm.loop_figures(case)
    crossover = figures["crossover_mhz"] * 1e6
    assert abs(lm.open_loop(case, crossover)) == pytest.approx(1.0, rel=1e-6)
    phase = math.degrees(np.angle(lm.open_loop(case, crossover)))
    assert figures["phase_margin_deg"] == pytest.approx(180 + phase, abs=1e-6)
    print(f"crossover {figures['crossover_mhz']:.3f} MHz, margin {figures['phase_margin_deg']:.1f} deg, "
          f"bandwidth {figures['bandwidth_mhz']:.3f} MHz")
    assert 1.2 < figures["bandwidth_mhz"] / figures["crossover_mhz"] < 2.0


def test_double_gain_moves_the_figures():
    low = lm.loop_figures(nominal())
    high = lm.loop_figures(nominal(kvco=600e6))
    assert high["crossover_mhz"] > 1.6 * low["crossover_mhz"]
    assert high["bandwidth_mhz"] > 1.6 * low["bandwidth_mhz"]


def test_delay_costs_margin():
    case = nominal()
    figures = lm.loop_figures(case)
    delay = 360 * figures["crossover_mhz"] * 1e6 * 0.5 / case.reference_frequency
    s = 2j * math.pi * figures["crossover_mhz"] * 1e6
    impedance = lm.filter_impedance(figures["crossover_mhz"] * 1e6, 20e3, 30e-12, 0.83e-12)
    undelayed = 180 + math.degrees(np.angle(impedance / s))
    assert figures["phase_margin_deg"] == pytest.approx(undelayed - delay, abs=1e-6)


def test_reversed_sign_fails():
    with pytest.raises(ValueError):
        lm.loop_figures(nominal(charge_gain=-1.4e-15))


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    cases = [nominal("a", kvco=200e6), nominal("b", kvco=300e6), nominal("c", kvco=500e6)][::order]
    assert lm.gain_spread(cases) == pytest.approx(2.5, rel=1e-12)


def test_step_trajectory_settles_with_the_right_sign():
    case = nominal()
    times, errors = lm.step_trajectory(case, 30e-12, 3e-6)
    assert errors[0] == pytest.approx(30e-12)
    assert abs(errors[-1]) < 0.5e-12
    assert errors[5] < errors[0]
    assert times[1] == pytest.approx(20e-9)


# hold memory

def test_hold_memory_known_answer():
    # H = (1 - a) / (1 - a e^-jwT) is one at DC and (1 - a) / (1 + a) at half the reference
    assert abs(lm.hold_memory(0.0, 0.4)) == pytest.approx(1.0, rel=1e-12)
    assert lm.hold_memory(25e6, 0.4) == pytest.approx(0.6 / 1.4, rel=1e-12)
    low = lm.hold_memory(1e3, 0.4)
    delay = -np.angle(low) / (2 * math.pi * 1e3)
    assert delay == pytest.approx(0.4 / 0.6 * 20e-9, rel=1e-3)


def test_memory_costs_margin_and_bandwidth():
    plain = lm.loop_figures(nominal())
    lagged = lm.loop_figures(nominal(memory=0.5))
    print(f"margin {plain['phase_margin_deg']:.2f} to {lagged['phase_margin_deg']:.2f} deg")
    lag = math.degrees(np.angle(lm.hold_memory(lagged["crossover_mhz"] * 1e6, 0.5)))
    assert lagged["phase_margin_deg"] < plain["phase_margin_deg"] - 1
    assert lagged["phase_margin_deg"] == pytest.approx(
        180 + math.degrees(np.angle(lm.open_loop(nominal(memory=0.5), lagged["crossover_mhz"] * 1e6))),
        abs=1e-6)
    assert lag < 0


@pytest.mark.parametrize("memory", [-0.1, 1.0])
def test_memory_outside_range_fails(memory):
    with pytest.raises(ValueError):
        lm.loop_figures(nominal(memory=memory))


def test_step_trajectory_with_memory_overshoots_more():
    _, plain = lm.step_trajectory(nominal(), 30e-12, 1e-6)
    _, lagged = lm.step_trajectory(nominal(memory=0.5), 30e-12, 1e-6)
    print(f"deepest swing {plain.min() * 1e12:.2f} ps, with memory {lagged.min() * 1e12:.2f} ps")
    assert lagged[0] == pytest.approx(30e-12)
    assert lagged.min() < plain.min() - 0.3e-12
    assert abs(lagged[-1]) < 6e-12
