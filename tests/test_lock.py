import numpy as np
import pytest

from quietsample import lock


def edges_with_counts(counts, period=20e-9):
    sampling = np.arange(len(counts) + 1) * period + 1e-9
    output = []
    for index, count in enumerate(counts):
        output += list(sampling[index] + (np.arange(count) + 0.5) * period / count)
    return sampling, np.array(output)


def test_counts_right():
    sampling, output = edges_with_counts([18] * 10)
    assert lock.cycle_count_errors(sampling, output, 18) == (0, [18] * 10)


def test_counts_wrong_either_way():
    sampling, output = edges_with_counts([18, 17, 18, 19, 18])
    errors, counts = lock.cycle_count_errors(sampling, output, 18)
    assert errors == 2
    assert counts == [18, 17, 18, 19, 18]


def test_counts_need_two_instants():
    with pytest.raises(ValueError):
        lock.cycle_count_errors([1e-9], [2e-9, 3e-9], 18)


def test_late_ring_sped_up():
    assert lock.correction_right([10, 8, 6, 4]) == 1
    assert lock.correction_right([32, 20, 4, -6, -3]) == 1
    # the first cycle may drift a little before the loop acts
    assert lock.correction_right([40.18, 40.38, 37.7, 23.4, 10.8]) == 1


def test_early_ring_slowed():
    assert lock.correction_right([-10, -8, -6, -4]) == 1


def test_error_grows_either_side():
    assert lock.correction_right([4, 6, 8, 10]) == 0
    assert lock.correction_right([-4, -6, -8, -10]) == 0


def test_swing_past_the_start_fails():
    # a run from +9.4 to -89 ps changes sign, but its magnitude grows
    assert lock.correction_right([9.4, 13.3, -89.2, -84.0]) == 0
    assert lock.correction_right([10, 12, 6, 2]) == 0
    # too little of the error corrected
    assert lock.correction_right([10, 9, 8, 7, 6]) == 0


def test_garbled_errors_fail():
    with pytest.raises(ValueError):
        lock.correction_right([10])
    with pytest.raises(ValueError):
        lock.correction_right([10, float("nan")])
    with pytest.raises(ValueError):
        lock.correction_right([0, 1])


def test_inwin_read_at_the_reference_edges():
    vdd = 1.8
    reads = np.arange(70) * 20e-9 + 5e-9
    stamps = np.linspace(0, 1.5e-6, 15001)
    inwin = np.full_like(stamps, vdd)
    # two low cycles among the last 64, one before them
    for low in (3, 20, 50):
        inwin[(stamps > reads[low] - 1e-9) & (stamps < reads[low] + 1e-9)] = 0.0
    assert lock.inwin_highs(reads, stamps, inwin, vdd, 64) == 62
    assert lock.inwin_highs(reads, stamps, inwin, vdd, 10) == 10


def test_inwin_needs_enough_cycles():
    stamps = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        lock.inwin_highs(np.arange(10) * 20e-9, stamps, np.ones(101), 1.8, 64)
    with pytest.raises(ValueError):
        lock.inwin_highs(np.arange(70) * 20e-9, stamps, np.ones(101), 1.8, 64)


def memory_samples(gain, alpha, zero, offsets, start=0.0):
    held = [start]
    for offset in offsets[1:]:
        held.append(alpha * held[-1] + (1 - alpha) * gain * (offset - zero))
    return np.array(held)


@pytest.mark.parametrize("gain, alpha", [(5.5e9, 0.38), (3.0e9, 0.1)])
def test_memory_fit_known_answer(gain, alpha):
    offsets = np.array([12, 12, 12, 12, 44, 38, 30, 24, 19, 15, 13]) * 1e-12
    held = memory_samples(gain, alpha, 10e-12, offsets, start=-0.3)
    fitted_gain, fitted_alpha, zero = lock.memory_fit(offsets, held)
    assert fitted_gain == pytest.approx(gain, rel=1e-6)
    assert fitted_alpha == pytest.approx(alpha, abs=1e-6)
    assert zero == pytest.approx(10e-12, abs=1e-16)


def test_memory_fit_needs_moving_offsets():
    with pytest.raises(ValueError):
        lock.memory_fit(np.full(8, 10e-12), np.zeros(8))
    with pytest.raises(ValueError):
        lock.memory_fit([1e-12, 2e-12], [0.0, 0.1])
    with pytest.raises(ValueError):
        lock.memory_fit(np.arange(6) * 1e-12, [0, 0.1, float("nan"), 0.2, 0.3, 0.4])


def test_equilibrium_from_held_cycles():
    # 55 mV held at 20 ps with 5.5 mV/ps puts zero held difference at 10 ps
    assert lock.equilibrium([20e-12, 20e-12], [0.055, 0.055], 5.5e9, 0.0) == pytest.approx(10e-12)
    # the charge zero 11 mV above it lies 2 ps later
    assert lock.equilibrium([20e-12], [0.055], 5.5e9, 0.011) == pytest.approx(12e-12)
    with pytest.raises(ValueError):
        lock.equilibrium([20e-12], [0.055], -5.5e9, 0.0)
    with pytest.raises(ValueError):
        lock.equilibrium([], [], 5.5e9, 0.0)


def test_excursion_takes_either_sign():
    assert lock.excursion([9.4, 13.3, -89.2, -84.0]) == pytest.approx(89.2)
    assert lock.excursion([-9.4, 95.0, 3.0]) == pytest.approx(95.0)
    with pytest.raises(ValueError):
        lock.excursion([])
