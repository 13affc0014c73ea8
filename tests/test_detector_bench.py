import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "detector.py"
spec = importlib.util.spec_from_file_location("detector_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
PERIOD = 20e-9


def synthetic_run(gate_times, inwins, trailing=True):
    """Gate and registered inwin of a few reference cycles with known figures."""
    step = 5e-12
    count = len(gate_times)
    stamps = np.arange(0, (count + 1) * PERIOD + 2e-9, step)
    sampling = 2e-9 + PERIOD * np.arange(count + (1 if trailing else 0))
    gate = np.zeros_like(stamps)
    inwin = np.zeros_like(stamps)
    for k in range(count):
        rise = sampling[k] + 1e-9
        gate[(stamps > rise) & (stamps < rise + gate_times[k])] = VDD
        # inwin is registered as the next sample starts
        inwin[(stamps > sampling[k] + PERIOD - 0.3e-9) & (stamps < sampling[k] + 2 * PERIOD - 0.3e-9)] = \
            VDD * inwins[k]
    return stamps, sampling, gate, inwin


def test_cycle_reads_known_answer():
    stamps, sampling, gate, inwin = synthetic_run([2.2e-9, 2.4e-9, 2.0e-9], [1, 0, 1])
    gate_times, registered = bench.cycle_reads(stamps, sampling, gate, inwin, VDD, 3)
    print("gate times ns", gate_times * 1e9, "inwin", registered)
    assert gate_times == pytest.approx([2.2e-9, 2.4e-9, 2.0e-9], abs=20e-12)
    assert registered == pytest.approx([1.0, 0.0, 1.0])


def test_cycle_reads_without_trailing_sample_fails():
    stamps, sampling, gate, inwin = synthetic_run([2.2e-9, 2.2e-9], [1, 1], trailing=False)
    with pytest.raises(bench.BenchError):
        bench.cycle_reads(stamps, sampling, gate, inwin, VDD, 2)


def test_cycle_reads_without_gate_pulse_fails():
    stamps, sampling, gate, inwin = synthetic_run([2.2e-9, 2.2e-9], [1, 1])
    gate[stamps > sampling[1]] = 0.0
    with pytest.raises(bench.BenchError):
        bench.cycle_reads(stamps, sampling, gate, inwin, VDD, 2)


def test_aimed_offsets_reach_their_targets():
    zero, gain, alpha = 270e-12, 6e-3 / 1e-12, 0.35
    targets = [0.35, -0.09, 0.09, 0.5, -0.8]
    offsets = bench.aimed_offsets(targets, zero, gain, alpha, start=0.1, reach=1e-9)
    held, reached = 0.1, []
    for offset in offsets:
        held = alpha * held + (1 - alpha) * gain * (offset - zero)
        reached.append(held)
    print("offsets ps", np.round((np.array(offsets) - zero) * 1e12, 1), "held", np.round(reached, 3))
    assert reached == pytest.approx(targets, abs=1e-9)


def test_aimed_offsets_stay_within_reach():
    offsets = bench.aimed_offsets([2.0, -2.0], 0.0, 6e9, 0.3, reach=200e-12)
    assert offsets == pytest.approx([200e-12, -200e-12])


def test_aimed_offsets_refuse_a_bad_memory():
    with pytest.raises(bench.BenchError):
        bench.aimed_offsets([0.1], 0.0, 6e9, 1.2)
    with pytest.raises(bench.BenchError):
        bench.aimed_offsets([0.1], 0.0, -6e9, 0.3)


def test_drift_known_answer_and_garbled():
    planned = [100e-12, 130e-12, 100e-12, 130e-12]
    measured = [p + 0.7e-12 * k + 1e-12 for k, p in enumerate(planned)]
    assert bench.drift(planned, measured) == pytest.approx(0.7e-12)
    assert bench.drift(planned[::-1], [p + 0.7e-12 * k for k, p in enumerate(planned[::-1])]) == \
        pytest.approx(0.7e-12)
    with pytest.raises(bench.BenchError):
        bench.drift(planned, measured[:2] + [np.nan, 1e-10])


def test_plans_cover_every_case():
    zero, gain, alpha = 270e-12, 6e-3 / 1e-12, 0.35
    plans = {"centre": bench.centre_plan(zero), "cases": bench.case_plan(zero, gain, alpha),
             "window": bench.window_plan(zero)}
    roles = [role for plan in plans.values() for *_, role in plan]
    print(roles)
    for code, ratio in bench.CASES:
        cases = [(c, n) for _, c, n, role in plans["cases"] if role == f"code{code}_n{ratio}"]
        assert cases == [(code, ratio)] * 2
    assert roles.count("window") == len(bench.WINDOW_STEPS)
    assert [role for *_, role in plans["centre"]][-16:] == ["centre"] * 16
    # a case cycle never carries a change of code, which lands in the cycle before the change
    plan = plans["cases"]
    for k in range(len(plan) - 1):
        if plan[k][1:3] != plan[k + 1][1:3]:
            assert plan[k][3] in ("carry", "settle")
    # every measured case cycle follows a settled cycle of the same code
    for k, (_, code, ratio, role) in enumerate(plan):
        if role.startswith("code"):
            assert plan[k - 1][1:3] == (code, ratio) and plan[k - 1][3] != "carry"
    centre = [offset for offset, *_, role in plans["centre"] if role == "centre"]
    assert sorted(set(np.round(np.array(centre) * 1e15))) == [255000, 285000]
    offsets = [offset for offset, *_ in plans["cases"] + plans["window"]]
    assert max(abs(np.array(offsets) - zero)) <= bench.WINDOW_REACH + 1e-15


def test_gains_known_answer():
    cycles = [{"held": h, "charge": 0.02e-15 + 2e-6 * 2e-9 * h, "gate_time": 2e-9} for h in (-0.1, 0.0, 0.1)]
    result = bench.gains(cycles, "test")
    assert result["gm"] == pytest.approx(2e-6, rel=1e-6)
    assert result["charge_zero"] == pytest.approx(0.02e-15, rel=1e-6)


def test_gains_leave_out_the_saturated_cycles():
    cycles = [{"held": h, "charge": 2e-6 * 2e-9 * h, "gate_time": 2e-9} for h in (-0.1, 0.0, 0.1)]
    cycles.append({"held": 0.5, "charge": 10e-15, "gate_time": 2e-9})
    assert bench.gains(cycles, "test")["gm"] == pytest.approx(2e-6, rel=1e-6)


def test_gains_single_level_fails():
    cycles = [{"held": 0.1, "charge": 1e-15, "gate_time": 2e-9}] * 3
    with pytest.raises(bench.BenchError):
        bench.gains(cycles, "test")


def test_window_thresholds_known_answer():
    held = [0.35, -0.35, 0.45, -0.45, 0.55, -0.55, 0.65, -0.65]
    inwin = [1, 1, 1, 0, 0, 0, 0, 0]
    assert bench.window_threshold(held, inwin, 1) == pytest.approx(0.5)
    assert bench.window_threshold(held, inwin, -1) == pytest.approx(-0.4)
    assert bench.window_threshold(held[::-1], inwin[::-1], 1) == pytest.approx(0.5)
    assert bench.window_threshold(held[::-1], inwin[::-1], -1) == pytest.approx(-0.4)


def test_window_threshold_of_one_side_alone():
    held = [0.35, 0.65, -0.45, -0.55]
    inwin = [1, 1, 1, 0]
    assert bench.window_threshold(held, inwin, -1) == pytest.approx(-0.5)
    assert bench.window_threshold(held[::-1], inwin[::-1], -1) == pytest.approx(-0.5)
    with pytest.raises(bench.BenchError):
        bench.window_threshold(held, inwin, 1)


def test_window_thresholds_unbracketed_fails():
    with pytest.raises(bench.BenchError):
        bench.window_threshold([0.35, -0.35, 0.65, -0.65], [1, 1, 1, 0], 1)


def test_window_thresholds_not_monotonic_fails():
    with pytest.raises(bench.BenchError):
        bench.window_threshold([0.35, 0.45, 0.55, -0.5, -0.6], [0, 1, 0, 1, 0], 1)


def test_flatness_picks_the_worst_in_either_order():
    flat = {16: 1.6, 18: 1.8, 20: 2.0}
    assert bench.flatness(flat) == pytest.approx(0.0, abs=1e-9)
    worst = {16: 1.6, 18: 1.8, 20: 2.2}
    reverse = dict(reversed(list(worst.items())))
    assert bench.flatness(worst) == pytest.approx(bench.flatness(reverse))
    scaled = np.array([0.1, 0.1, 0.11])
    assert bench.flatness(worst) == pytest.approx(np.max(np.abs(scaled / scaled.mean() - 1)) * 100)


def test_flatness_rejects_a_negative_gm():
    with pytest.raises(bench.BenchError):
        bench.flatness({16: 1.6, 20: -2.0})


def test_choose_band_needs_the_clock_range():
    assert bench.choose_band(np.array([0.7e9, 0.85e9, 0.93e9, 1.1e9])) == 2
    with pytest.raises(bench.BenchError):
        bench.choose_band(np.array([0.5e9, 0.6e9, 1.2e9]))
