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
    assert lock.correction_right([10, 12, 6, -20]) == 1


def test_early_ring_slowed():
    assert lock.correction_right([-10, -8, -6, -4]) == 1


def test_error_grows_either_side():
    assert lock.correction_right([4, 6, 8, 10]) == 0
    assert lock.correction_right([-4, -6, -8, -10]) == 0


def test_garbled_errors_fail():
    with pytest.raises(ValueError):
        lock.correction_right([10])
    with pytest.raises(ValueError):
        lock.correction_right([10, float("nan")])
    with pytest.raises(ValueError):
        lock.correction_right([0, 1])


def test_excursion_takes_either_sign():
    assert lock.excursion([9.4, 13.3, -89.2, -84.0]) == pytest.approx(89.2)
    assert lock.excursion([-9.4, 95.0, 3.0]) == pytest.approx(95.0)
    with pytest.raises(ValueError):
        lock.excursion([])
