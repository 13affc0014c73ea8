"""Step agreement figure tests"""

import numpy as np
import pytest

from quietsample import agreement


def decay(times, start, rate):
    return start * np.exp(-rate * (times - times[0]))


def test_known_difference():
    times = np.arange(20) * 20e-9 + 1e-6
    transistors = decay(times, 30.0, 2e6)
    model = transistors + np.where(np.arange(20) == 7, 4.5, 0.0)
    figure = agreement.step_error_pct(times, transistors, times, model)
    print(f"difference {figure:.3f} %")
    assert figure == pytest.approx(15.0, rel=1e-9)


def test_time_axes_start_at_first_sample():
    # The model starts at zero and the transistors at their first sample
    times = np.arange(30) * 20e-9
    transistors = decay(times, -30.0, 3e6)
    figure = agreement.step_error_pct(times + 2.3e-6, transistors, times, transistors)
    assert figure == pytest.approx(0.0, abs=1e-9)


def test_model_interpolated_between_its_samples():
    fine = np.arange(200) * 2e-9
    coarse = np.arange(20) * 20e-9
    figure = agreement.step_error_pct(coarse, 30.0 - coarse * 1e7, fine, 30.0 - fine * 1e7)
    assert figure == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("where", [2, 15])
def test_largest_of_unequal_differences_in_both_orders(where):
    times = np.arange(20) * 20e-9
    transistors = decay(times, 20.0, 2e6)
    error = np.zeros(20)
    error[where] = -3.0
    error[17 - where] = 1.0
    figure = agreement.step_error_pct(times, transistors, times, transistors + error)
    assert figure == pytest.approx(15.0, rel=1e-9)


def test_scales_by_the_transistors_initial_error():
    times = np.arange(10) * 20e-9
    transistors = decay(times, 60.0, 2e6)
    figure = agreement.step_error_pct(times, transistors, times, transistors + 6.0)
    assert figure == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("case", ["short model", "nan", "backwards", "one sample", "zero start",
                                  "unequal lengths"])
def test_garbled_input_fails(case):
    times = np.arange(10) * 20e-9
    errors = decay(times, 30.0, 2e6)
    model_times, model_errors = times.copy(), errors.copy()
    transistor_times, transistor_errors = times.copy(), errors.copy()
    if case == "short model":
        model_times, model_errors = times[:5], errors[:5]
    elif case == "nan":
        model_errors[3] = np.nan
    elif case == "backwards":
        transistor_times[4] = transistor_times[2]
    elif case == "one sample":
        transistor_times, transistor_errors = times[:1], errors[:1]
    elif case == "zero start":
        transistor_errors[0] = 0.0
    elif case == "unequal lengths":
        model_errors = errors[:-1]
    with pytest.raises(ValueError):
        agreement.step_error_pct(transistor_times, transistor_errors, model_times, model_errors)


def test_scaled_by_the_step():
    # a 3 ps difference on a 32 ps step started 36 ps out
    times = np.arange(10) * 20e-9
    transistors = decay(times, 36.0, 2e6)
    model = transistors + np.where(np.arange(10) == 4, -3.0, 0.0)
    figure = agreement.step_error_pct(times, transistors, times, model, scale=32.0)
    assert figure == pytest.approx(3.0 / 32.0 * 100, rel=1e-9)


def test_zero_or_missing_step_fails():
    times = np.arange(10) * 20e-9
    with pytest.raises(ValueError):
        agreement.step_error_pct(times, decay(times, 30.0, 2e6), times, decay(times, 30.0, 2e6), scale=0.0)
    with pytest.raises(ValueError):
        agreement.step_error_pct(times, decay(times, 30.0, 2e6), times, decay(times, 30.0, 2e6),
                                 scale=float("nan"))
