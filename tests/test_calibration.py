"""Gain calibration rule tests"""

import math

import pytest

from quietsample import calibration


def counts_for(kvco, vmid_frequency=0.9e9):
    low = calibration.window_count(vmid_frequency)
    high = calibration.window_count(vmid_frequency + kvco * calibration.CALIBRATION_STEP)
    return low, high


def test_counted_kvco_known_answer():
    # 51 counts over 1.28 us across 0.2 V is 199 MHz/V
    kvco = calibration.counted_kvco(1152, 1203)
    print(f"counted Kvco {kvco / 1e6:.2f} MHz/V")
    assert kvco == pytest.approx(51 / 1.28e-6 / 0.2, rel=1e-12)


def test_window_count_is_whole_cycles():
    assert calibration.window_count(0.9e9) == 1152
    assert calibration.window_count(0.9e9 - 1) == 1151


@pytest.mark.parametrize("kvco, code", [(374e6, 8), (374e6 * 1.095, 7), (374e6 / 1.095, 9),
                                        (374e6 * 1.095 ** 3, 5)])
def test_code_steps_down_as_kvco_rises(kvco, code):
    setting = calibration.gain_code(*counts_for(kvco))
    print(f"Kvco {kvco / 1e6:.1f} MHz/V: code {setting.code}, counted {setting.kvco / 1e6:.1f}")
    assert setting.code == code
    assert not setting.clamped


def test_middle_kvco_sits_between_codes_7_and_8():
    ideal = calibration.CENTRE_CODE
    assert math.isclose(calibration.code_scale(7) * calibration.code_scale(8), 1.0, rel_tol=1e-12)
    assert calibration.code_scale(15) / calibration.code_scale(0) == pytest.approx(3.9, rel=0.01)
    assert ideal == 7.5


@pytest.mark.parametrize("kvco, code", [(950e6, 0), (105e6, 15)])
def test_clamp_is_flagged(kvco, code):
    setting = calibration.gain_code(*counts_for(kvco))
    print(f"Kvco {kvco / 1e6:.0f} MHz/V: code {setting.code}, clamped {setting.clamped}")
    assert setting.code == code
    assert setting.clamped


@pytest.mark.parametrize("counts", [(1152, 1152), (1203, 1152), (1152, 1152 + 400)])
def test_rejected_counts(counts):
    with pytest.raises(calibration.CalibrationError):
        calibration.gain_code(*counts)


@pytest.mark.parametrize("counts", [(1152.5, 1203), (None, 1203), (-1, 1203)])
def test_garbled_counts_fail(counts):
    with pytest.raises(calibration.CalibrationError):
        calibration.gain_code(*counts)


def test_code_outside_range_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.code_scale(16)
