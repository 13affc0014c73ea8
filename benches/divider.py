"""Divider count and speed testbench"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from quietsample import counting, edges  # noqa: E402
from quietsample.transistor_loop import kit_cell_include  # noqa: E402

MODULI = [16, 17, 18, 19, 20]
LOW_GHZ = 0.7
# 1.25 x the ring's highest frequency in the tuning bench at each corner (1.485, 1.204, 1.850 GHz)
TOP_GHZ = {"tt": 1.86, "ss_hot": 1.51, "ff_cold": 2.32}
POWER_GHZ = 1.0
POWER_MODULUS = 18
SKIPPED_CYCLES = 1
COUNTED_CYCLES = 4
STEPS_PER_CYCLE = 50
DECK_GROUPS = [[16, 18, 20], [17, 19]]

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = os.environ.get("SIGNOFF_DIR", ".")


def log(message):
    print(f"[divider {CORNER}] {message}", file=sys.stderr, flush=True)


def deck_text(name, f_ghz, moduli, cycles):
    period = 1e-9 / f_ghz
    edge = min(100e-12, 0.2 * period)
    high = period / 2 - edge
    stop = cycles * period
    step = period / STEPS_PER_CYCLE
    lines = [
        f"Divider run {name}",
        f".include {HEADER}",
        f".include {NETLIST}",
    ]
    lines.append(kit_cell_include())
    lines += [
        f"vsup vdd 0 {VDD}",
        f"vclk clock 0 pulse(0 {VDD} {period / 4:.6e} {edge:.6e} {edge:.6e} {high:.6e} {period:.6e})",
    ]
    for modulus in moduli:
        code = modulus - 16
        bits = [(code >> k) & 1 for k in range(3)]
        lines += [
            # drive each divider from its own kit buffer and supply
            f"vdiv{modulus} vdd{modulus} 0 {VDD}",
            f"xbuf{modulus} clock 0 0 vdd vdd ph{modulus} sky130_fd_sc_hd__clkbuf_4",
            f"xdut{modulus} vdd{modulus} 0 ph{modulus} "
            + " ".join(f"n{modulus}_{k}" for k in range(3))
            + f" div{modulus} divider",
        ]
        lines += [f"vbit{modulus}_{k} n{modulus}_{k} 0 {VDD * bits[k]}" for k in range(3)]
        # load with the phase detector's flip-flop and its wire
        lines += [
            f"xpfd{modulus} div{modulus} vdd vdd 0 0 vdd vdd q{modulus} sky130_fd_sc_hd__dfrtp_1",
            f"cload{modulus} div{modulus} 0 5f",
        ]
    saved = " ".join(f"v(ph{m}) v(div{m})" for m in moduli)
    supplies = " ".join(f"i(vdiv{m})" for m in moduli)
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"wrdata {name}.dat {saved} {supplies}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def launch(name, f_ghz, moduli, cycles):
    path = os.path.join(RUN_DIR, name + ".sp")
    with open(path, "w") as deck:
        deck.write(deck_text(name, f_ghz, moduli, cycles))
    log_file = open(os.path.join(RUN_DIR, name + ".log"), "w")
    process = subprocess.Popen(
        ["ngspice", "-b", name + ".sp"], cwd=RUN_DIR, stdout=log_file, stderr=subprocess.STDOUT
    )
    return name, process, log_file


def finish(job):
    name, process, log_file = job
    code = process.wait()
    log_file.close()
    data_path = os.path.join(RUN_DIR, name + ".dat")
    if code != 0 or not os.path.exists(data_path):
        log(f"ngspice failed on {name}, see {name}.log")
        sys.exit(1)
    with open(data_path) as data:
        heads = data.readline().split()
    table = np.loadtxt(data_path, skiprows=1)
    return {head: table[:, k] for k, head in enumerate(heads)}


def rising_edges(time, wave):
    return edges.crossings(time, wave, VDD / 2, "rise")


def count_errors(run, moduli):
    """Wrong or missing counts over the counted divider cycles."""
    time = run["time"]
    errors = 0
    for modulus in moduli:
        wrong, counts = counting.divider_count_errors(
            rising_edges(time, run[f"v(ph{modulus})"]),
            rising_edges(time, run[f"v(div{modulus})"]),
            modulus, COUNTED_CYCLES, SKIPPED_CYCLES)
        errors += wrong
        if wrong:
            log(f"N = {modulus}: counts {counts}")
    return errors


def cycles_needed(moduli):
    return max(moduli) * (SKIPPED_CYCLES + COUNTED_CYCLES + 1) + 8


def count_test(name, f_ghz):
    # run the two groups of moduli side by side, one thread each
    jobs = [
        (group, launch(f"{name}_{k}", f_ghz, group, cycles_needed(group)))
        for k, group in enumerate(DECK_GROUPS)
    ]
    errors = sum(count_errors(finish(job), group) for group, job in jobs)
    log(f"{f_ghz:.3f} GHz: {errors} wrong counts")
    return errors


def power_test():
    cycles = cycles_needed([POWER_MODULUS])
    run = finish(launch("power", POWER_GHZ, [POWER_MODULUS], cycles))
    time = run["time"]
    # average over whole divider cycles after start-up
    div_edges = rising_edges(time, run[f"v(div{POWER_MODULUS})"])
    start, stop = div_edges[SKIPPED_CYCLES], div_edges[-1]
    window = (time >= start) & (time <= stop)
    current = -run[f"i(vdiv{POWER_MODULUS})"]
    charge = np.trapezoid(current[window], time[window])
    return charge / (stop - start) * VDD * 1e3


def main():
    top_ghz = float(os.environ.get("SIGNOFF_F_TEST_GHZ", TOP_GHZ.get(CORNER, 1.45)))

    log(f"counting N = 16..20 at {LOW_GHZ} GHz and {top_ghz} GHz")
    errors = count_test("low", LOW_GHZ) + count_test("top", top_ghz)

    log(f"power at {POWER_GHZ} GHz, N = {POWER_MODULUS}")
    power_mw = power_test()

    print(f"count_errors = {errors}")
    print(f"f_test_ghz = {top_ghz:.4g}")
    print(f"div_power_mw = {power_mw:.4g}")


if __name__ == "__main__":
    main()
