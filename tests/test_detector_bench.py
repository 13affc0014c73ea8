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


def synthetic_run(helds, charges, offsets, inwins, gate_time=2.2e-9, supply=100e-6):
    """Waveforms of a few reference cycles with known figures, and a trailing sample."""
    step = 5e-12
    count = len(helds)
    time = np.arange(0, (count + 1) * PERIOD + 2e-9, step)
    samp = np.zeros_like(time)
    gate = np.zeros_like(time)
    ph_s = np.full_like(time, VDD)
    held = np.zeros_like(time)
    current = np.zeros_like(time)
    inwin = np.zeros_like(time)
    for k in range(count + 1):
        sample = 2e-9 + k * PERIOD
        samp[(time > sample - 0.4e-9) & (time < sample)] = VDD
        if k == count:
            break
        rise = sample + 1e-9
        inside = (time > rise) & (time < rise + gate_time)
        gate[inside] = VDD
        held[(time > sample) & (time < sample + PERIOD)] = helds[k]
        current[inside] = charges[k] / gate_time
        # ring falls once a cycle, offset after the sample, and rises again 0.5 ns later
        edge = sample + offsets[k]
        ph_s[(time > edge) & (time < edge + 0.5e-9)] = 0.0
        # inwin is registered as the next sample starts
        inwin[(time > sample + PERIOD - 0.3e-9) & (time < sample + 2 * PERIOD - 0.3e-9)] = VDD * inwins[k]
    waves = {
        "samp": samp, "gate": gate, "ph_s": ph_s,
        "xdetector.vmain": 0.76 + held, "xdetector.vdum": np.full_like(time, 0.76),
        "inwin": inwin, "i(vvctrl)": current, "i(vdetector)": np.full_like(time, -supply),
    }
    return time, waves


def test_cycle_figures_known_answer():
    time, waves = synthetic_run([0.1, -0.2], [0.5e-15, -1.0e-15], [20e-12, -30e-12], [1, 0])
    cycles = bench.cycle_figures(time, waves, VDD, 2)
    assert cycles[0]["held"] == pytest.approx(0.1, abs=1e-3)
    assert cycles[1]["held"] == pytest.approx(-0.2, abs=1e-3)
    assert cycles[0]["charge"] == pytest.approx(0.5e-15, rel=0.02)
    assert cycles[1]["charge"] == pytest.approx(-1.0e-15, rel=0.02)
    assert cycles[0]["offset"] == pytest.approx(20e-12, abs=3e-12)
    assert cycles[1]["offset"] == pytest.approx(-30e-12, abs=3e-12)
    assert cycles[0]["gate_time"] == pytest.approx(2.2e-9, rel=0.01)
    assert cycles[0]["supply"] / PERIOD == pytest.approx(100e-6, rel=0.01)
    assert cycles[0]["inwin"] == pytest.approx(1.0)
    assert cycles[1]["inwin"] == pytest.approx(0.0)


def test_cycle_figures_missing_sample_fails():
    time, waves = synthetic_run([0.1, 0.1], [0.0, 0.0], [0.0, 0.0], [1, 1])
    with pytest.raises(bench.BenchError):
        bench.cycle_figures(time, waves, VDD, 3)


def test_cycle_figures_no_ring_edge_fails():
    time, waves = synthetic_run([0.1], [0.0], [0.0], [1])
    waves["ph_s"] = np.full_like(time, VDD)
    with pytest.raises(bench.BenchError):
        bench.cycle_figures(time, waves, VDD, 1)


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


def test_memory_alpha_known_answer():
    alpha = 0.1
    first = 0.1 * alpha + (-0.1) * (1 - alpha)
    levels = [[0.1, 0.1, 0.1], [first, -0.1, -0.1, -0.1]]
    assert bench.memory_alpha(levels) == pytest.approx(alpha)
    first = -0.1 * alpha + 0.1 * (1 - alpha)
    levels = [[-0.1, -0.1, -0.1], [first, 0.1, 0.1, 0.1]]
    assert bench.memory_alpha(levels) == pytest.approx(alpha)


def test_memory_alpha_needs_a_step():
    with pytest.raises(bench.BenchError):
        bench.memory_alpha([[0.0, 0.0, 0.0], [0.001, 0.0, 0.0, 0.0]])


def test_window_thresholds_known_answer():
    held = [0.35, -0.35, 0.45, -0.45, 0.55, -0.55, 0.65, -0.65]
    inwin = [1, 1, 1, 0, 0, 0, 0, 0]
    upper, lower = bench.window_thresholds(held, inwin)
    assert upper == pytest.approx(0.5)
    assert lower == pytest.approx(-0.4)
    upper, lower = bench.window_thresholds(held[::-1], inwin[::-1])
    assert upper == pytest.approx(0.5)
    assert lower == pytest.approx(-0.4)


def test_window_thresholds_unbracketed_fails():
    with pytest.raises(bench.BenchError):
        bench.window_thresholds([0.35, -0.35, 0.65, -0.65], [1, 1, 1, 0])


def test_window_thresholds_not_monotonic_fails():
    with pytest.raises(bench.BenchError):
        bench.window_thresholds([0.35, 0.45, 0.55, -0.5, -0.6], [0, 1, 0, 1, 0])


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


def test_interpolate_offset_inside_and_beyond():
    offsets = [-20e-12, 0.0, 20e-12]
    held = [-0.1, 0.0, 0.1]
    assert bench.interpolate_offset(offsets, held, 0.05, 5e9) == pytest.approx(10e-12)
    assert bench.interpolate_offset(offsets, held, 0.2, 5e9) == pytest.approx(40e-12)
    assert bench.interpolate_offset(offsets[::-1], held[::-1], -0.2, 5e9) == pytest.approx(-40e-12)


def test_choose_band_needs_the_clock_range():
    assert bench.choose_band(np.array([0.7e9, 0.85e9, 0.93e9, 1.1e9])) == 2
    with pytest.raises(bench.BenchError):
        bench.choose_band(np.array([0.5e9, 0.6e9, 1.2e9]))
