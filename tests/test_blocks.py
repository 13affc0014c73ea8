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
