"""Phase noise and jitter estimate tests"""

import math

import numpy as np
import pytest

from quietsample import behavioural, noise, noise_runs

F0 = 0.9e9
TT_LOOP = {"n": 18, "k": 2, "fref": 50e6, "r": 20e3, "c1": 30e-12, "c2": 0.83e-12,
           "held_gain": 10.0e9, "kvco": 494e6, "gm": 0.88e-6}
SOURCES = {"temperature": 300.0, "c_hold": 100e-15, "gm_noise": 1e-14,
           "reference_l": 1e-15}


def slope_20db(level_dbc, low, high=100e6):
    grid = noise.offset_grid(200, low, high)
    return grid, 10 ** (level_dbc / 10) * (1e6 / grid) ** 2


# integration against the sanity figures

@pytest.mark.parametrize("level, expected", [(-92, 3.93), (-76, 24.8)])
def test_sanity_figures(level, expected):
    grid, ssb = slope_20db(level, 2.5e6)
    jitter = noise.rms_jitter(grid, ssb, F0, low=2.5e6) * 1e12
    print(f"{level} dBc/Hz at 1 MHz above 2.5 MHz: {jitter:.2f} ps")
    assert jitter == pytest.approx(expected, rel=0.02)


def test_jitter_scales_with_root_of_power():
    grid, ssb = slope_20db(-92, 10e3)
    single = noise.rms_jitter(grid, ssb, F0)
    double = noise.rms_jitter(grid, 2 * ssb, F0)
    print(f"single {single * 1e12:.3f} ps, double {double * 1e12:.3f} ps")
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_jitter_needs_the_whole_band():
    grid, ssb = slope_20db(-92, 100e3)
    with pytest.raises(ValueError):
        noise.rms_jitter(grid, ssb, F0)


@pytest.mark.parametrize("bad", [np.nan, -1e-12])
def test_jitter_rejects_bad_values(bad):
    grid, ssb = slope_20db(-92, 10e3)
    ssb[5] = bad
    with pytest.raises(ValueError):
        noise.rms_jitter(grid, ssb, F0)


# phase shift of one kick

def kicked_edges(step, kick_at=10.25e-9, period=1e-9, count=20):
    base = period * np.arange(count)
    return np.where(base > kick_at, base + step, base)


@pytest.mark.parametrize("step", [3e-12, -3e-12])
def test_kick_shift_sign_and_size(step):
    shift, period, theta = noise.kick_phase_shift(kicked_edges(step), 10.25e-9)
    print(f"step {step * 1e12:+.0f} ps: shift {shift:+.5f} rad, theta {theta:.4f}")
    assert shift == pytest.approx(-2 * math.pi * step / 1e-9, rel=1e-6)
    assert period == pytest.approx(1e-9, rel=1e-9)
    assert theta == pytest.approx(math.pi / 2, rel=1e-6)


def test_kick_needs_edges_on_both_sides():
    with pytest.raises(ValueError):
        noise.kick_phase_shift(kicked_edges(3e-12, count=12), 10.25e-9)
    with pytest.raises(ValueError):
        noise.kick_phase_shift(kicked_edges(3e-12)[::-1], 10.25e-9)


# impulse sensitivity function

def test_isf_scaling_and_order():
    theta, gamma = noise.isf_from_kicks([3.0, 1.0], [0.02, 0.01], 2e-15, 200e-15)
    print(f"theta {theta}, gamma {gamma}")
    assert list(theta) == [1.0, 3.0]
    assert gamma == pytest.approx([1.0, 2.0])
    theta, gamma = noise.isf_from_kicks([1.0, 3.0], [0.01, 0.02], 2e-15, 200e-15)
    assert gamma == pytest.approx([1.0, 2.0])


def test_isf_statistics_of_a_sine():
    theta = np.linspace(0, 2 * math.pi, 48, endpoint=False)
    gamma = 0.5 + np.sin(theta)
    rms, mean = noise.isf_statistics(theta, gamma)
    print(f"Gamma_rms {rms:.4f}, Gamma_dc {mean:.4f}")
    assert rms == pytest.approx(math.sqrt(0.75), rel=0.01)
    assert mean == pytest.approx(0.5, rel=0.01)


def test_isf_needs_samples():
    with pytest.raises(ValueError):
        noise.isf_statistics([0.0, 1.0], [0.1, 0.2])


def test_halving_ratio():
    pairs = [(0.02, 0.0101, 0.0), (-0.01, -0.0049, 3.1), (0.001, 0.003, 1.5)]
    ratio, ratios = noise_runs.halving_ratio(pairs)
    print(f"ratio {ratio:.4f} from {ratios}")
    assert ratio == pytest.approx(0.4975, abs=1e-6)
    assert len(ratios) == 2
    with pytest.raises(ValueError):
        noise_runs.halving_ratio([])


# free-running ring

def test_ring_phase_noise_known_answer():
    white, flicker = noise.ring_phase_noise([1e6], [4e-24], [0.0], 1e-13)
    level = noise.dbc(white[0])
    print(f"L(1 MHz) {level:.2f} dBc/Hz")
    assert level == pytest.approx(-112.95, abs=0.02)
    assert flicker[0] == 0


def test_flicker_corner():
    grid = noise.offset_grid()
    white = np.full_like(grid, 1e-20)
    corner = noise.flicker_corner(grid, white, white * 3e5 / grid)
    print(f"corner {corner / 1e3:.1f} kHz")
    assert corner == pytest.approx(3e5, rel=0.01)
    with pytest.raises(ValueError):
        noise.flicker_corner(grid, white, 0 * white)


# loop transfers

def test_loop_bandwidth_matches_behavioural_model():
    own = noise.closed_loop_bandwidth(TT_LOOP)
    reference = behavioural.linear_model({
        "n": 18, "fref": 50e6, "k": 2, "r": 20e3, "c1": 30e-12, "c2": 0.83e-12,
        "kvco": 494e6, "slope": 10.0e9, "gmscale": 0.88e-6 / (1.6e-6 * 18 / 16)})
    print(f"bandwidth {own / 1e6:.3f} MHz, behavioural model {reference['bandwidth_mhz']:.3f} MHz")
    assert own / 1e6 == pytest.approx(reference["bandwidth_mhz"], rel=0.01)


def test_bandwidth_follows_kvco_in_both_orders():
    low = noise.closed_loop_bandwidth(dict(TT_LOOP, kvco=236e6))
    high = noise.closed_loop_bandwidth(dict(TT_LOOP, kvco=679e6))
    print(f"bandwidth {low / 1e6:.2f} and {high / 1e6:.2f} MHz")
    assert low < noise.closed_loop_bandwidth(TT_LOOP) < high


def test_loop_sources_limits():
    grid = noise.offset_grid()
    ring = 1e-9 * (1e6 / grid) ** 2
    sources = noise.loop_sources(grid, ring, dict(TT_LOOP, **SOURCES))
    reference = noise.dbc(sources["reference"][0])
    print(f"reference in band {reference:.2f} dBc/Hz, ring at 100 MHz "
          f"{noise.dbc(sources['ring'][-1]):.2f} dBc/Hz")
    assert reference == pytest.approx(-150 + 20 * math.log10(18), abs=0.1)
    assert sources["ring"][-1] == pytest.approx(ring[-1], rel=0.05)
    assert sources["ring"][0] < 1e-3 * ring[0]
    assert set(sources) == {"ring", "filter resistor", "detector samplers", "transconductor",
                            "reference"}


def test_budget_shares_in_both_orders():
    grid, ssb = slope_20db(-100, 10e3)
    for order in (("a", "b"), ("b", "a")):
        sources = {order[0]: ssb, order[1]: 3 * ssb}
        jitter, share, total = noise.budget(grid, sources, F0)
        print(f"order {order}: shares {share}")
        assert share[order[1]] == pytest.approx(0.75)
        assert sum(share.values()) == pytest.approx(1.0)
        assert total == pytest.approx(2 * jitter[order[0]])
    with pytest.raises(ValueError):
        noise.budget(grid, {}, F0)


# reading ngspice noise output

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt\tvoltage-density
\t3\tonoise.m.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt.1overf\tvoltage-density
Values:
 0\t1.0e3
\t5.0e-9
\t5.0e-9
\t4.0e-9

 1\t1.0e6
\t3.0e-9
\t3.0e-9
\t1.0e-10
"""


def test_read_raw_and_split_devices(tmp_path):
    path = tmp_path / "frozen.raw"
    path.write_text(RAW)
    vectors = noise_runs.read_ascii_raw(path)
    spectra = noise_runs.device_spectra(vectors)
    white, flicker = spectra["m.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt"]
    print(f"white {white}, flicker {flicker}")
    assert vectors["frequency"] == pytest.approx([1e3, 1e6])
    assert white[0] == pytest.approx(3e-9)
    assert flicker[1] == pytest.approx(1e-10)


@pytest.mark.parametrize("damage", ["\t4.0e-9\n", "No. Points: 2", "\t5.0e-9\n\t5.0e-9"])
def test_read_raw_rejects_garbled(tmp_path, damage):
    replacement = {"\t4.0e-9\n": "\tfour\n", "No. Points: 2": "No. Points: 3",
                   "\t5.0e-9\n\t5.0e-9": "\t5.0e-9"}[damage]
    path = tmp_path / "bad.raw"
    path.write_text(RAW.replace(damage, replacement, 1))
    with pytest.raises(ValueError):
        noise_runs.read_ascii_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(ValueError):
        noise_runs.read_ascii_raw(tmp_path / "none.raw")


def test_nan_device_is_reported(tmp_path):
    path = tmp_path / "nan.raw"
    path.write_text(RAW.replace("\t4.0e-9\n", "\t-nan\n", 1))
    with pytest.raises(ValueError):
        noise_runs.read_ascii_raw(path)
    vectors = noise_runs.read_ascii_raw(path, allow_nan=True)
    with pytest.raises(ValueError):
        noise_runs.device_spectra(vectors)
    unreadable = set()
    assert noise_runs.device_spectra(vectors, unreadable) == {}
    print(f"left out: {unreadable}")
    assert unreadable == {"m.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt"}


def test_device_spectra_need_devices():
    with pytest.raises(ValueError):
        noise_runs.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


@pytest.mark.parametrize("device, group", [
    ("m.xbias.xmn1.msky130_fd_pr__nfet_01v8", "bias block"),
    ("m.xring.xmoff.msky130_fd_pr__nfet_01v8", "ring references"),
    ("m.xring.xin2.msky130_fd_pr__nfet_01v8", "ring stages"),
    ("m.xring.xbp1.msky130_fd_pr__pfet_01v8", "ring buffers and switches"),
    ("m.xtgn.msky130_fd_pr__nfet_01v8", "ring loads"),
])
def test_source_group(device, group):
    assert noise_runs.source_group(device) == group


# charge packets

def test_kick_source_charge():
    text = noise_runs.kick_source([(40e-9, 2e-15), (50e-9, 1e-15)])
    tokens = text.split("pwl(")[1].replace(")", " ").split()
    numbers = [float(token) for token in tokens if token != "+"]
    times, currents = np.array(numbers[0::2]), np.array(numbers[1::2])
    first = times < 45e-9
    charges = [np.trapezoid(currents[first], times[first]), np.trapezoid(currents[~first], times[~first])]
    print(f"packet charges {charges[0] * 1e15:.3f} and {charges[1] * 1e15:.3f} fC")
    assert charges == pytest.approx([2e-15, 1e-15], rel=1e-6)
    assert text.startswith("ikick 0 xring.n1 ")


def test_nudge_runs_take_the_frequency_step():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    setting = {"band": 3, "vctrl": 1.0}
    kicked = noise_runs.transient_deck(env, setting, 50e-9, "kicked.txt", [(40e-9, 2e-15)])
    nudged = noise_runs.transient_deck(env, setting, 24e-9, "nudged.txt", nudge=0.5e-6,
                                       step=noise_runs.NUDGE_STEP)
    tran = [line.split() for line in (kicked + nudged).splitlines() if line.startswith("tran ")]
    print(tran)
    assert [float(tran[0][1]), float(tran[0][4])] == [noise_runs.STEP] * 2
    assert [float(tran[1][1]), float(tran[1][4])] == [noise_runs.NUDGE_STEP] * 2
    # 50 steps a cycle up to 1.25 GHz, 200 for the kicked ring at 1 GHz
    assert noise_runs.NUDGE_STEP <= 1 / (50 * 1.25e9) + 1e-18
    assert noise_runs.STEP <= 1 / (200 * 1.0e9) + 1e-18


# transconductor duty and edge timing terms

def test_transconductor_divides_by_the_duty():
    grid = noise.offset_grid()
    ring = 1e-9 * (1e6 / grid) ** 2
    short = noise.loop_sources(grid, ring, dict(TT_LOOP, **SOURCES))["transconductor"]
    long = noise.loop_sources(grid, ring, dict(TT_LOOP, **SOURCES, k=4))["transconductor"]
    # twice the gate halves the noise referred to the held voltage
    assert long[0] == pytest.approx(short[0] / 2, rel=1e-12)
    low_pass = np.abs(noise.loop_gain(grid[:1], TT_LOOP) / (1 + noise.loop_gain(grid[:1], TT_LOOP))) ** 2
    volts_per_radian = TT_LOOP["held_gain"] / (2 * math.pi * 18 * 50e6)
    expected = SOURCES["gm_noise"] * 18 / 2 / volts_per_radian ** 2 / 2 * low_pass[0]
    assert short[0] == pytest.approx(expected, rel=1e-12)


def test_edge_timing_known_answer():
    # 1 ps rms on every edge of a 0.9 GHz clock: 2 (1 ps)^2 / 0.9 GHz x (2 pi 0.9 GHz)^2 / 2
    grid = noise.offset_grid()
    level = noise.edge_timing_phase_noise(grid, 1e-24, 0.9e9, 0.9e9)
    assert level[0] == pytest.approx(1e-24 / 0.9e9 * (2 * math.pi * 0.9e9) ** 2, rel=1e-12)
    # the same edges sampled at 50 MHz put their variance into a narrower band
    sampled = noise.edge_timing_phase_noise(grid, 1e-24, 0.9e9, 50e6)
    assert sampled[0] == pytest.approx(level[0] * 18, rel=1e-12)
    with pytest.raises(ValueError):
        noise.edge_timing_phase_noise(grid, -1e-24, 0.9e9, 50e6)


def test_edge_terms_take_their_own_transfers():
    grid = noise.offset_grid()
    ring = 1e-9 * (1e6 / grid) ** 2
    parameters = dict(TT_LOOP, **SOURCES, phs_timing=1e-24, output_timing=1e-24)
    sources = noise.loop_sources(grid, ring, parameters)
    flat = noise.edge_timing_phase_noise(grid, 1e-24, 0.9e9, 0.9e9)
    # the output path is outside the loop, the ph_s buffer is low-passed by it
    assert np.allclose(sources["ph_o and output buffer"], flat, rtol=1e-12)
    assert sources["ph_s buffer"][0] == pytest.approx(18 * flat[0], rel=0.02)
    assert sources["ph_s buffer"][-1] < 0.01 * 18 * flat[-1]


# buffer chains

CHAIN_NETLIST = """.subckt ring vdd vss vctrl n1 n2 n3 ph_s ph_o
xsp1 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xsn1 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbp3 b3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xbn3 b3 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xssp ph_s b3 tp vdd sky130_fd_pr__pfet_01v8 w=24
+ l=0.15
xssn ph_s b3 tn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
xsrc tp nbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
cws ph_s vss 5f
.ends ring
"""


def test_buffer_chain_walks_back_to_a_ring_node():
    assert noise_runs.buffer_chain(CHAIN_NETLIST, "ring", ["n1", "n2", "n3"], "ph_s") == ["n3", "b3", "ph_s"]


def test_buffer_chain_without_a_single_driver_fails():
    with pytest.raises(noise_runs.NoiseRunError):
        noise_runs.buffer_chain(CHAIN_NETLIST, "ring", ["n1"], "ph_s")
    with pytest.raises(noise_runs.NoiseRunError):
        noise_runs.buffer_chain(CHAIN_NETLIST, "detector", ["n1"], "ph_s")


def test_stage_timing_known_answer():
    # 1e-22 A^2/Hz over 1.8 V / 10 V/ns, on 20 fF at 10 V/ns
    variance = noise_runs.stage_timing_variance(1e-22, 20e-15, 10e9, 1.8)
    assert variance == pytest.approx(1e-22 * 1.8 / (2 * (20e-15) ** 2 * 1e30), rel=1e-12)
    # twice the slope takes an eighth of the variance
    assert noise_runs.stage_timing_variance(1e-22, 20e-15, 20e9, 1.8) == pytest.approx(variance / 8)
    with pytest.raises(ValueError):
        noise_runs.stage_timing_variance(1e-22, 0.0, 10e9, 1.8)
