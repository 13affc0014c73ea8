"""Helper-block reductions"""

import math

import numpy as np
import pytest

from quietsample import helpers

VDD = 1.8


# window trip points

def flag_steps(levels, trip, rising):
    high = levels >= trip if rising else levels < trip
    return np.where(high, VDD, 0.0)


def test_trip_point_known_answer():
    levels = np.arange(0.2, 1.6, 0.01)
    low = helpers.trip_point(levels, flag_steps(levels, 0.512, rising=False), VDD, "fall")
    high = helpers.trip_point(levels, flag_steps(levels, 1.307, rising=True), VDD, "rise")
    print(f"trips {low:.4f} and {high:.4f} V")
    assert low == pytest.approx(0.512, abs=0.006)
    assert high == pytest.approx(1.307, abs=0.006)


def test_trip_point_wrong_direction_fails():
    levels = np.arange(0.2, 1.6, 0.01)
    with pytest.raises(ValueError):
        helpers.trip_point(levels, flag_steps(levels, 0.5, rising=False), VDD, "rise")


@pytest.mark.parametrize("damage", ["short", "nan", "unequal"])
def test_trip_point_garbled_fails(damage):
    levels = np.arange(0.2, 1.6, 0.01)
    flag = flag_steps(levels, 0.5, rising=False)
    if damage == "short":
        levels, flag = levels[:1], flag[:1]
    elif damage == "nan":
        flag[3] = math.nan
    else:
        flag = flag[:-1]
    with pytest.raises(ValueError):
        helpers.trip_point(levels, flag, VDD, "fall")


# preset follower

def follower_current(levels, target, conductance, limit):
    return limit * np.tanh(conductance * (target - levels) / limit)


def test_follower_fit_known_answer():
    levels = np.concatenate([np.arange(0, 0.6, 0.1), np.arange(0.6, 1.3, 0.01)])
    current = follower_current(levels, 0.92, 1.4e-3, 0.6e-3)
    fit = helpers.follower_fit(levels, current)
    print(fit)
    assert fit["target"] == pytest.approx(0.92, abs=1e-3)
    assert fit["conductance"] == pytest.approx(1.4e-3, rel=0.02)
    assert fit["limit"] == pytest.approx(0.6e-3, rel=0.02)


def test_follower_fit_linear_output_has_no_limit():
    levels = np.arange(0, 1.3, 0.01)
    fit = helpers.follower_fit(levels, 2e-4 * (0.9 - levels))
    assert fit["conductance"] == pytest.approx(2e-4, rel=1e-3)
    assert fit["limit"] == helpers.LARGE_CURRENT


def test_follower_fit_wrong_sign_fails():
    levels = np.arange(0, 1.3, 0.01)
    with pytest.raises(ValueError):
        helpers.follower_fit(levels, -1e-3 * (0.9 - levels))


def test_follower_fit_target_outside_sweep_fails():
    levels = np.arange(0, 1.3, 0.01)
    with pytest.raises(ValueError):
        helpers.follower_fit(levels, 1e-3 * (1.6 - levels))


# wide threshold

def test_wide_threshold_known_answer():
    assert helpers.wide_threshold([200e-12, 250e-12, 300e-12], [0, 0, 1]) == pytest.approx(275e-12)
    assert helpers.wide_threshold([300e-12, 200e-12, 250e-12], [1, 0, 1]) == pytest.approx(225e-12)


@pytest.mark.parametrize("flags", [[0, 0, 0], [1, 1, 1], [0, 1, 0], [0, 2, 1]])
def test_wide_threshold_without_one_clean_step_fails(flags):
    with pytest.raises(ValueError):
        helpers.wide_threshold([200e-12, 250e-12, 300e-12], flags)
