#!/usr/bin/env python3
# Ring tuning bench
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from quietsample import edges as edge_times  # noqa: E402
from quietsample import tuning  # noqa: E402
from quietsample.ring_loads import ring_with_loads  # noqa: E402
from quietsample.transistor_loop import kit_cell_include  # noqa: E402

BANDS = range(8)
VCTRL = [0.4, 0.65, 0.9, 1.15, 1.4]
T_STOP = 19e-9
T_SETTLE = 6e-9
MAX_STEP = 8e-12
SLOPE_STEP = 1e-12
FINE_STOP = 16e-9
PERIODS = 4
LOCK_FREQUENCY = 0.9e9
VMID = 0.9
# Run JOBS decks at once, one ngspice thread each. Without JOBS, as under signoff run,
# three at once keep the bench within its 20 minutes.
PARALLEL_RUNS = max(1, int(os.environ.get("JOBS", "3")))

DECK = """\
* ring tuning, band {band}
.include {header}
.include {netlist}
{kit}

* supplies and stimulus
vdd vdd 0 {{vdd}}
vload vload 0 {{vdd}}
vctrl vctrl 0 {first}
vb0 band0 0 {b0}
vb1 band1 0 {b1}
vb2 band2 0 {b2}
vpreset vhold 0 0

* sut selected on the monitor counter input, as in the gain calibration
vcsel0 csel0 0 {{vdd}}
vnsel1 nsel1 0 {{vdd}}
{loads}
* kick two ring nodes at start
* Set the second node too, because with n1 alone the operating point can settle with a
* ring node below ground, and the ring then stays still.
.ic v(xring.n1)=0 v(xring.n2)={{vdd}}
* KLU and a save list of the written vectors alone leave every time point and value as
* with the default solver and full storage, at about two thirds of the CPU time.
.options method=trap klu
.save v(ph_o) v(ph_s) i(vdd)

.control
set num_threads=1
{runs}
.endc
.end
"""


def fail(message):
    print(f"# error: {message}", flush=True)
    sys.exit(1)


def simulate(band, levels, env, step, tstop=T_STOP):
    """Run one band at each control level in one ngspice session, each from its own operating point."""
    # the fine-step run of a point runs beside its sweep run, so it keeps its own files
    tag = f"b{band}" + ("" if step == MAX_STEP else "_fine")
    deck = os.path.join(env["dir"], f"tuning_{tag}.sp")
    log = os.path.join(env["dir"], f"tuning_{tag}.log")
    data = [os.path.join(env["dir"], f"tuning_{tag}_v{vctrl:.2f}.txt") for vctrl in levels]
    runs = []
    for vctrl, name in zip(levels, data):
        runs += [f"alter vctrl dc = {vctrl}", f"tran {step:g} {tstop:g} 0 {step:g}",
                 f"wrdata {name} v(ph_o) v(ph_s) i(vdd)", "destroy all"]
    bits = [env["vdd"] if (band >> k) & 1 else 0.0 for k in range(3)]
    with open(deck, "w") as handle:
        handle.write(DECK.format(band=band, first=levels[0], header=env["header"],
                                 netlist=env["netlist"], kit=kit_cell_include(),
                                 b0=bits[0], b1=bits[1], b2=bits[2], runs="\n".join(runs),
                                 loads=ring_with_loads(("band0", "band1", "band2"), ("0", "nsel1", "0"), "csel0")))
    for name in data:
        if os.path.exists(name):
            os.remove(name)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT)
    missing = [name for name in data if not os.path.exists(name)]
    if result.returncode != 0 or missing:
        fail(f"ngspice failed on {deck}, see {log}")
    with open(log) as handle:
        text = handle.read()
    if "Error" in text or "singular" in text.lower():
        fail(f"ngspice reported an error on {deck}, see {log}")
    waves = {}
    for vctrl, name in zip(levels, data):
        t, values = edge_times.read_waveforms(name)
        waves[vctrl] = (t, values[:, 0], values[:, 1], values[:, 2])
    return waves


def measure(t, ph_o, ph_s, i_vdd, vdd, tag):
    try:
        frequency, last = tuning.frequency_from_edges(t, ph_o, vdd / 2, T_SETTLE, PERIODS)
    except ValueError as error:
        fail(f"{tag}: {error}")
    window = (t >= last[0]) & (t <= last[-1])
    power = -np.trapezoid(i_vdd[window], t[window]) / (last[-1] - last[0]) * vdd
    return frequency, power, last


def falling_slope(t, ph_s, vdd, start):
    slopes = []
    for tc in edge_times.crossings(t, ph_s, vdd / 2, "fall"):
        if tc < start:
            continue
        near = (np.abs(t - tc) < 6e-12) & (np.abs(ph_s - vdd / 2) < 0.06)
        if near.sum() < 4:
            continue
        slopes.append(-np.polyfit(t[near], ph_s[near], 1)[0])
    if len(slopes) < 3:
        fail("ph_s falling edges not resolved")
    return float(np.mean(slopes[-4:])) * 1e-9


def main():
    env = {"dir": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
           "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"])}
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = env["vdd"]
    started = time.time()
    print(f"# tuning sweep at {corner}, vdd {vdd} V", flush=True)

    # rerun band 4 at mid control with a fine step for slope and power, beside the sweep
    pool = ThreadPoolExecutor(PARALLEL_RUNS)
    fine = pool.submit(simulate, 4, [0.9], env, SLOPE_STEP, FINE_STOP)

    # sweep bands and control voltage
    freq = {}
    runs = {band: pool.submit(simulate, band, VCTRL, env, MAX_STEP) for band in BANDS}
    for band in BANDS:
        waves = runs[band].result()
        for vctrl in VCTRL:
            t, ph_o, ph_s, i_vdd = waves[vctrl]
            freq[band, vctrl] = measure(t, ph_o, ph_s, i_vdd, vdd, f"band {band} {vctrl} V")[0]
        cells = "  ".join(f"{v:.2f}V {freq[band, v] / 1e9:.4f}" for v in VCTRL)
        print(f"# band {band}  GHz at  {cells}", flush=True)
    t, ph_o, ph_s, i_vdd = fine.result()[0.9]
    pool.shutdown()
    f_mid, power, edges = measure(t, ph_o, ph_s, i_vdd, vdd, "band 4 0.9 V fine")
    slope = falling_slope(t, ph_s, vdd, edges[0])

    # write the table
    with open(os.path.join(env["dir"], "tuning.csv"), "w") as handle:
        handle.write(f"# ring tuning, corner {corner}, vdd {vdd}, schematic, nbias from the bias block\n")
        handle.write("band,vctrl_v,freq_ghz\n")
        for band in BANDS:
            for vctrl in VCTRL:
                handle.write(f"{band},{vctrl:.2f},{freq[band, vctrl] / 1e9:.5f}\n")

    # reduce to figures
    curves = {band: [freq[band, vctrl] for vctrl in VCTRL] for band in BANDS}
    low, high = VCTRL[0], VCTRL[-1]
    try:
        f_min = min(curve[0] for curve in curves.values())
        f_max = max(curve[-1] for curve in curves.values())
        overlap_pair, overlap = tuning.worst(tuning.band_overlaps(curves, VCTRL, low, high), min)
        ratio_band, ratio = tuning.worst(tuning.band_ratios(curves, VCTRL, low, high), min)
        positions = tuning.vmid_positions(curves, VCTRL, low, VMID, high)
        kvco = tuning.secant_gains(curves, VCTRL, 0.65, 1.15)
        lock_band, lock_vctrl, gain = tuning.lock_point(curves, VCTRL, LOCK_FREQUENCY, VMID)
    except ValueError as error:
        fail(f"tuning table: {error}")
    print(f"# band ratio lowest {ratio:.3f} in band {ratio_band}, overlap lowest between bands "
          f"{overlap_pair[0]} and {overlap_pair[1]}, fine-step check of band 4 at 0.9 V {f_mid / 1e9:.4f} GHz")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# elapsed {time.time() - started:.0f} s, {cpu.ru_utime + cpu.ru_stime:.0f} CPU s in ngspice")
    print(f"f_min_ghz = {f_min / 1e9:.4f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"ratio_min = {ratio:.4f}")
    print(f"kvco_min_mhz_per_v = {min(kvco.values()) / 1e6:.1f}")
    print(f"kvco_max_mhz_per_v = {max(kvco.values()) / 1e6:.1f}")
    print(f"vmid_position_min_pct = {min(positions.values()):.1f}")
    print(f"vmid_position_max_pct = {max(positions.values()):.1f}")
    print(f"lock_band = {lock_band}")
    print(f"lock_vctrl_v = {lock_vctrl:.4f}")
    print(f"kvco_lock_mhz_per_v = {gain / 1e6:.1f}")
    print(f"slope_mv_per_ps = {slope:.3f}")
    print(f"ring_power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
