"""Block deck wiring and staircase measurement tests"""

import numpy as np
import pytest

from quietsample import blocks

NETLIST = """* cells
.subckt lpf vctrl nz vss
.ends lpf
.subckt detector vdd vss ph_s samp gate nbias nsel0 nsel1 nsel2 gain0 gain1 gain2 gain3
+ vctrl inwin
.ends detector
.subckt Ring vdd vss vctrl band0 band1 band2 nbias ph_s ph_d ph_o
.ends Ring
"""


def bench_for(tmp_path, text=NETLIST, vdd=1.8):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    corner = blocks.Corner("header.spice", str(netlist), tmp_path, vdd, "test")
    return blocks.Bench(corner, log=lambda text: None)


def test_ports_parsed_by_name():
    ports = blocks.subcircuit_ports(NETLIST)
    assert ports["lpf"] == ["vctrl", "nz", "vss"]
    assert ports["ring"][-3:] == ["ph_s", "ph_d", "ph_o"]


def test_instance_follows_the_port_order():
    ports = {"lpf": ["vctrl", "nz", "vss"]}
    line = blocks.instance(ports, "lpf", "filter", {"vss": "0", "vctrl": "a", "nz": "b"})
    assert line == "xfilter a b 0 lpf"


def test_optional_port_left_out_when_the_cell_lacks_it():
    ports = {"lpf": ["vctrl", "vss"]}
    line = blocks.instance(ports, "lpf", "filter", {"vctrl": "a", "nz": "b", "vss": "0"})
    assert line == "xfilter a 0 lpf"


@pytest.mark.parametrize("nodes", [{"vctrl": "a", "vss": "0"},
                                   {"vctrl": "a", "nz": "b", "vss": "0", "vdd": "vdd"}])
def test_missing_or_unknown_port_fails(nodes):
    with pytest.raises(blocks.BenchError):
        blocks.instance({"lpf": ["vctrl", "nz", "vss"]}, "lpf", "filter", nodes)


def test_missing_cell_fails():
    with pytest.raises(blocks.BenchError):
        blocks.instance({}, "lpf", "filter", {"vctrl": "a"})


def test_detector_gain_ports_seen(tmp_path):
    bench = bench_for(tmp_path)
    assert bench.detector_has_gain
    line = bench.detector_line()
    assert line.split()[10:14] == ["gain0", "gain1", "gain2", "gain3"]
    assert line.split()[14] == "vout"


def test_staircase_frequencies_known_answer(tmp_path):
    bench = bench_for(tmp_path)
    starts = bench.step_starts(3)
    frequencies = [0.8e9, 0.9e9, 1.1e9]
    stamps = np.arange(0, starts[-1] + blocks.DWELL, 1e-12)
    frequency = np.array(frequencies)[np.searchsorted(starts, stamps, side="right") - 1]
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(stamps))])
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    measured = bench.frequency_steps(stamps, wave, starts)
    print("measured GHz", measured / 1e9)
    assert measured == pytest.approx(frequencies, rel=1e-4)


def test_staircase_without_edges_fails(tmp_path):
    bench = bench_for(tmp_path)
    starts = bench.step_starts(2)
    stamps = np.linspace(0, starts[-1] + blocks.DWELL, 1000)
    with pytest.raises(blocks.BenchError):
        bench.frequency_steps(stamps, np.full_like(stamps, 0.2), starts)


# steady detector levels

def memory_run(alpha, gain, zero, charge_gain, charge_zero, offsets, cycles=8, start=0.0):
    """Held difference and charge of a hold that keeps alpha of its previous level."""
    level, offset, held, charge = [], [], [], []
    value = start
    for index, x in enumerate(offsets):
        for k in range(cycles):
            drift = 0.1e-12 * (index * cycles + k)
            value = alpha * value + (1 - alpha) * gain * (x + drift - zero)
            level.append(index)
            offset.append(x + drift)
            held.append(value)
            charge.append(charge_gain * value + charge_zero)
    return dict(level=level, offset=offset, held=held, charge=charge)


@pytest.mark.parametrize("alpha", [0.1, 0.55])
def test_steady_gains_known_answer(alpha):
    run = memory_run(alpha, 12e9, 100e-12, 2.5e-15, -0.4e-15, [85e-12, 115e-12], start=-0.5)
    figures = blocks.steady_gains(**run)
    print({key: value for key, value in figures.items() if key != "means"})
    assert figures["alpha"] == pytest.approx(alpha, abs=1e-6)
    assert figures["held_gain"] == pytest.approx(12e9, rel=1e-6)
    assert figures["held_zero_offset"] == pytest.approx(100e-12, abs=1e-15)
    assert figures["charge_gain"] == pytest.approx(2.5e-15, rel=1e-6)
    assert figures["charge_at_zero"] == pytest.approx(-0.4e-15, abs=1e-21)
    assert figures["charge_zero_offset"] == pytest.approx(100e-12 + 0.4 / 2.5 / 12e9, abs=1e-15)


def test_steady_gains_sign_of_a_falling_hold():
    run = memory_run(0.2, -12e9, 100e-12, 2.5e-15, 0.0, [115e-12, 85e-12])
    figures = blocks.steady_gains(**run)
    assert figures["held_gain"] == pytest.approx(-12e9, rel=1e-6)


@pytest.mark.parametrize("damage", ["one level", "short level", "nan", "unequal", "no settled cycle"])
def test_steady_gains_garbled_fails(damage):
    run = memory_run(0.2, 12e9, 100e-12, 2.5e-15, 0.0, [85e-12, 115e-12])
    if damage == "one level":
        run["level"] = [0] * len(run["level"])
    elif damage == "short level":
        run = {key: values[5:11] for key, values in run.items()}
    elif damage == "nan":
        run["held"][9] = float("nan")
    elif damage == "unequal":
        run["charge"] = run["charge"][:-1]
    else:
        run["level"] = [k % 2 for k in range(len(run["level"]))]
    with pytest.raises(ValueError):
        blocks.steady_gains(**run)


def test_steady_gains_levels_in_turns():
    run = memory_run(0.5, 12e9, 100e-12, 2.5e-15, -0.4e-15, [85e-12, 115e-12, 85e-12, 115e-12], cycles=4)
    run["level"] = [level % 2 for level in run["level"]]
    figures = blocks.steady_gains(**run)
    assert figures["alpha"] == pytest.approx(0.5, abs=1e-6)
    assert figures["held_gain"] == pytest.approx(12e9, rel=1e-6)
    assert figures["kept"] == 4 * 2


def test_detector_net_found_only_inside_the_detector():
    netlist = (".subckt ring vdd vss bottom\n.ends ring\n"
               ".subckt detector vdd vss samp\nxbi bottom samp vss vss nfet\n.ends detector\n")
    assert blocks.detector_has_net(netlist, "bottom")
    assert not blocks.detector_has_net(netlist, "bottom_main")
    assert not blocks.detector_has_net(netlist.replace("xbi bottom", "xbi other"), "bottom")
    assert not blocks.detector_has_net("", "bottom")


def test_aperture_from_the_bottom_plate_fall():
    bench = blocks.Bench.__new__(blocks.Bench)
    bench.aperture_node = blocks.APERTURE_NODE
    bench.corner = blocks.Corner("h", "n", None, 1.8, "tt")
    stamps = np.linspace(0, 40e-9, 40001)
    sampling = np.array([10e-9, 30e-9])
    bottom = np.where(((stamps > 10.08e-9) & (stamps < 15e-9)) | (stamps > 30.08e-9), 0.0, 1.8)
    assert bench.aperture(stamps, {blocks.APERTURE_NODE: bottom}, sampling) == pytest.approx(80e-12, abs=2e-12)
    with pytest.raises(blocks.BenchError):
        bench.aperture(stamps, {blocks.APERTURE_NODE: np.full_like(stamps, 1.8)}, sampling)
    bench.aperture_node = None
    assert bench.aperture(stamps, {}, sampling) == 0.0


# ph_d loads of the ring runs

LOADED_NETLIST = NETLIST + """.subckt bias vdd vss en nbias pbias vmid vcal
.ends bias
.subckt ring_full vdd vss
.ends ring_full
.subckt pulsegen vdd vss ref ph_d gate_k0 gate_k1 ss_en samp gate
.ends pulsegen
.subckt divider vdd vss ph_d ndiv0 ndiv1 ndiv2 div
.ends divider
.subckt mon_count_sel vdd vss hit ring ring_a ring_b sut csel0 csel1 csel2 window clk
.ends mon_count_sel
"""


def test_ring_runs_load_ph_d_with_the_divider_and_counter_selector(tmp_path):
    bench = bench_for(tmp_path, LOADED_NETLIST)
    lines = bench.blocks(3, 18, None, False)
    print("\n".join(lines))
    divider = [line for line in lines if line.endswith(" divider")]
    select = [line for line in lines if line.endswith(" mon_count_sel")]
    assert divider == ["xdivider vdd 0 ph_d nsel0 nsel1 nsel2 div divider"]
    assert select == ["xcount_select vdd 0 0 0 0 0 ph_d csel0 csel1 csel2 0 count_clk mon_count_sel"]
    assert "vcsel0 csel0 0 1.8" in lines and "vcsel1 csel1 0 0" in lines and "vcsel2 csel2 0 0" in lines
    assert "vnsel1 nsel1 0 1.8" in lines
    assert not any(line.startswith("xdivload") for line in lines)


def test_detector_runs_keep_the_divider_inverter(tmp_path):
    bench = bench_for(tmp_path, LOADED_NETLIST)
    lines = bench.blocks(3, 18, 8, True)
    assert any(line.startswith("xdivload ph_d") for line in lines)
    assert not any(line.endswith(" mon_count_sel") for line in lines)


def test_ring_runs_without_the_counter_selector_fail(tmp_path):
    bench = bench_for(tmp_path, LOADED_NETLIST.replace("mon_count_sel", "other_cell"))
    with pytest.raises(blocks.BenchError):
        bench.blocks(3, 18, None, False)


def test_band_staircase_known_answer(tmp_path):
    bench = bench_for(tmp_path)
    starts = bench.step_starts(4, blocks.BAND_DWELL)
    frequencies = [0.62e9, 0.70e9, 0.78e9, 0.87e9]
    stamps = np.arange(0, starts[-1] + blocks.BAND_DWELL, 1e-12)
    frequency = np.array(frequencies)[np.searchsorted(starts, stamps, side="right") - 1]
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(stamps))])
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    measured = bench.frequency_steps(stamps, wave, starts, blocks.BAND_DWELL)
    print("measured GHz", measured / 1e9)
    assert starts[1] - starts[0] == pytest.approx(blocks.FIRST_DWELL)
    assert starts[2] - starts[1] == pytest.approx(blocks.BAND_DWELL)
    assert measured == pytest.approx(frequencies, rel=1e-4)


# samples placed on an earlier run's ring edges

def test_extended_meets_follow_the_last_reference_cycle():
    period = 1.1e-9
    edges = 0.3e-9 + period * np.arange(100) + 0.2e-12 * np.arange(100) ** 2 / 100
    chosen = 5 + 18 * np.arange(9)
    meets = blocks.extended_meets(edges, chosen)
    known = chosen[chosen < len(edges)]
    print("known", len(known), "of", len(chosen))
    assert meets[:len(known)] == pytest.approx(list(edges[known]), abs=1e-18)
    advance = edges[known[-1]] - edges[known[-2]]
    for k in range(len(known), len(chosen)):
        assert meets[k] == pytest.approx(edges[known[-1]] + (k - len(known) + 1) * advance, abs=1e-18)


def test_extended_meets_need_two_known_cycles():
    with pytest.raises(blocks.BenchError):
        blocks.extended_meets(np.arange(10) * 1e-9, np.array([5, 23, 41]))


def test_detector_gains_aim_briefly_then_hold_on_the_aiming_edges(tmp_path):
    bench = bench_for(tmp_path)
    zero, calls = 100e-12, []
    probe = {"ring_period": 1.1e-9, "pulse_delay": 0.7e-9, "target": 30e-9, "zero": 140e-12,
             "slope": 14e9, "dummy_level": 0.65}
    bench.detector_probe = lambda *arguments: probe

    def levels(band, ratio, vctrl, code, given, offsets, ring_edges=None, cycles=blocks.LEVEL_CYCLES,
               block=blocks.LEVEL_BLOCK):
        calls.append((list(offsets), ring_edges, cycles))
        run = memory_run(0.3, 6e9, zero, 5e-15, 0.0, offsets, cycles=cycles)
        return {key: np.array(values) for key, values in run.items()}, np.arange(3) * 1e-9 + len(calls)

    bench.detector_levels = levels
    gains = bench.detector_gains(3, 18, 1.0, 8)
    print(calls)
    (aim, aim_edges, aim_cycles), (steady, steady_edges, steady_cycles) = calls
    assert aim_cycles == blocks.AIM_CYCLES and aim_edges is None
    assert aim == pytest.approx([140e-12 - blocks.LEVEL_SPAN, 140e-12 + blocks.LEVEL_SPAN])
    assert steady_cycles == blocks.LEVEL_CYCLES
    assert steady_edges == pytest.approx(np.arange(3) * 1e-9 + 1)
    assert np.mean(steady) == pytest.approx(blocks.Bench.lock_target({
        "held_gain": 6e9, "held_zero_offset": zero, "charge_zero_offset": zero}), abs=0.2e-12)
    assert gains["held_gain"] == pytest.approx(6e9, rel=1e-3)


def test_code_steps_drive_gain_and_ratio(tmp_path):
    cells = NETLIST + """.subckt bias vdd vss en nbias pbias islew vmid
.ends bias
.subckt pulsegen vdd vss ref ph_d gate_k0 gate_k1 ss_en samp gate
.ends pulsegen
"""
    bench = bench_for(tmp_path, cells)
    lines = bench.blocks(4, 18, 8, True, code_steps=[(0.0, 8, 18), (10e-9, 5, 20)])
    sources = {line.split()[0]: line for line in lines if line.startswith(("vgain", "vnsel"))}
    print("\n".join(sources.values()))
    # code 8 to 5 is 1000 to 0101, N - 16 from 010 to 100
    assert sources["vgain0"].endswith("pwl(0.000000e+00 0 1.000000e-08 0 1.010000e-08 1.8)")
    assert sources["vgain3"].endswith("pwl(0.000000e+00 1.8 1.000000e-08 1.8 1.010000e-08 0)")
    assert sources["vnsel1"].endswith("pwl(0.000000e+00 1.8 1.000000e-08 1.8 1.010000e-08 0)")
    assert sources["vnsel2"].endswith("pwl(0.000000e+00 0 1.000000e-08 0 1.010000e-08 1.8)")
    static = bench.blocks(4, 18, 8, True)
    assert "vgain3 gain3 0 1.8" in static and "vnsel1 nsel1 0 1.8" in static
