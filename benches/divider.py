"""Divider count and speed testbench"""

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from quietsample import counting, edges, tuning  # noqa: E402
from quietsample.ring_loads import ring_with_loads  # noqa: E402
from quietsample.transistor_loop import kit_cell_include  # noqa: E402

MODULI = [16, 17, 18, 19, 20]
LOW_GHZ = 0.7
# 1.25 x the ring's highest frequency in the tuning bench at each corner (1.485, 1.204, 1.850 GHz)
TOP_GHZ = {"tt": 1.86, "ss_hot": 1.51, "ff_cold": 2.32}
POWER_GHZ = 1.0
POWER_MODULUS = 18
SKIPPED_CYCLES = 1
# Every divider cycle returns the four 2/3 cells to one state at one input phase, so the
# counted cycles repeat one another. Two of them still show a count that alternates.
COUNTED_CYCLES = 2
# power average over four or more whole divider cycles
POWER_CYCLES = POWER_MODULUS * (SKIPPED_CYCLES + 4 + 1) + 8
STEPS_PER_CYCLE = 50
DECK_GROUPS = [[16, 18, 20], [17, 19]]
TOP_BAND = 7
RING_TOP_VCTRL = 1.4
RING_STEP = 8e-12
RING_SETTLE = 6e-9
RING_SEARCH_STOP = 16e-9
RING_SEARCH_PERIODS = 8
# decks at once, two without JOBS as under signoff run
JOBS = max(1, int(os.environ.get("JOBS", "2")))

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
        ".options klu",
        f".save {saved} {supplies}",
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
    return read_run(name, name + ".dat", code)


def read_run(name, data_name, code):
    """Vectors of one run by name, or exit when ngspice failed."""
    path = os.path.join(RUN_DIR, data_name)
    if code != 0 or not os.path.exists(path):
        log(f"ngspice failed on {name}, see {name}.log")
        sys.exit(1)
    with open(path) as data:
        heads = data.readline().split()
    table = np.loadtxt(path, skiprows=1)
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
    # run the two groups of moduli side by side when JOBS allows, one thread each
    errors = 0
    for first in range(0, len(DECK_GROUPS), JOBS):
        batch = list(enumerate(DECK_GROUPS))[first:first + JOBS]
        jobs = [(group, launch(f"{name}_{k}", f_ghz, group, cycles_needed(group))) for k, group in batch]
        errors += sum(count_errors(finish(job), group) for group, job in jobs)
    log(f"{f_ghz:.3f} GHz: {errors} wrong counts")
    return errors


def power_test():
    run = finish(launch("power", POWER_GHZ, [POWER_MODULUS], POWER_CYCLES))
    time = run["time"]
    # average over whole divider cycles after start-up
    div_edges = rising_edges(time, run[f"v(div{POWER_MODULUS})"])
    start, stop = div_edges[SKIPPED_CYCLES], div_edges[-1]
    window = (time >= start) & (time <= stop)
    current = -run[f"i(vdiv{POWER_MODULUS})"]
    charge = np.trapezoid(current[window], time[window])
    return charge / (stop - start) * VDD * 1e3


RING_DECK = """\
Divider fed by the ring, {name}
.include {header}
.include {netlist}
{kit}

* supplies and the ring's controls, top band
vsup vdd 0 {vdd}
vload vload 0 {vdd}
vctrl vctrl 0 {first_vctrl}
vband band 0 {vdd}
vpreset vhold 0 0

* divider under test on its own supply, every other load idle
vdiv vdd_div 0 {vdd}
vn0 n0 0 {first_bits[0]}
vn1 n1 0 {first_bits[1]}
vn2 n2 0 {first_bits[2]}
{loads}
* Pull one ring node low and the next one high, because with one node alone the
* operating point can leave a ring node below ground and the ring stays still.
.ic v(xring.n1)=0 v(xring.n2)={vdd}
.options klu
.save v(ph_d) v(div)

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def modulus_bits(modulus):
    code = modulus - 16
    return [VDD * ((code >> k) & 1) for k in range(3)]


def ring_session(name, runs):
    """Run the ring-fed divider deck once for each (vctrl, modulus, stop) and read each run."""
    lines = []
    data = []
    for k, (vctrl, modulus, stop) in enumerate(runs):
        path = f"{name}_{k}.dat"
        bits = modulus_bits(modulus)
        lines += [f"alter vctrl dc = {vctrl:.4f}"]
        lines += [f"alter vn{bit} dc = {bits[bit]:g}" for bit in range(3)]
        lines += [f"tran {RING_STEP:.3e} {stop:.4e} 0 {RING_STEP:.3e}",
                  f"wrdata {path} v(ph_d) v(div)", "destroy all"]
        data.append(path)
    first_vctrl, first_modulus, _ = runs[0]
    with open(os.path.join(RUN_DIR, name + ".sp"), "w") as deck:
        deck.write(RING_DECK.format(
            name=name, header=HEADER, netlist=NETLIST, kit=kit_cell_include(), vdd=VDD,
            first_vctrl=f"{first_vctrl:.4f}", first_bits=modulus_bits(first_modulus), runs="\n".join(lines),
            loads=ring_with_loads(("band", "band", "band"), ("n0", "n1", "n2"), "0", divider_supply="vdd_div")))
    for path in data:
        if os.path.exists(os.path.join(RUN_DIR, path)):
            os.remove(os.path.join(RUN_DIR, path))
    with open(os.path.join(RUN_DIR, name + ".log"), "w") as log_file:
        code = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUN_DIR,
                              stdout=log_file, stderr=subprocess.STDOUT).returncode
    return [read_run(name, path, code) for path in data]


def ring_frequency(run, tag):
    try:
        frequency, _ = tuning.frequency_from_edges(
            run["time"], run["v(ph_d)"], VDD / 2, RING_SETTLE, RING_SEARCH_PERIODS)
    except ValueError as error:
        log(f"{tag}: {error}")
        sys.exit(1)
    return frequency


def ring_search():
    """Top frequency of the ring, and the vctrl nearest 1.25 times it in the top band."""
    levels = [RING_TOP_VCTRL + 0.1 * k for k in range(int((VDD - RING_TOP_VCTRL) / 0.1 + 1e-6) + 1)]
    if levels[-1] < VDD - 1e-6:
        levels.append(VDD)
    runs = ring_session("ring_search", [(level, 18, RING_SEARCH_STOP) for level in levels])
    found = [ring_frequency(run, f"band {TOP_BAND} at {level:.2f} V") for level, run in zip(levels, runs)]
    for level, frequency in zip(levels, found):
        log(f"band {TOP_BAND} at vctrl {level:.2f} V: {frequency / 1e9:.4f} GHz")
    top = found[0]
    target = 1.25 * top

    # interpolate on the first rising segment that holds the target, else take the fastest level
    for k in range(len(levels) - 1):
        if found[k] <= target <= found[k + 1]:
            share = (target - found[k]) / (found[k + 1] - found[k])
            return top, target, levels[k] + share * (levels[k + 1] - levels[k]), True, target
    fastest = max(range(len(levels)), key=lambda k: found[k])
    return top, target, levels[fastest], False, found[fastest]


def ring_count(vctrl, f_estimate):
    """Wrong counts of each modulus with the divider clocked by the ring's ph_d.

    f_estimate must not exceed the ring's frequency, so that every run holds its cycles.
    """
    def one(modulus):
        stop = RING_SETTLE + cycles_needed([modulus]) / f_estimate
        return ring_session(f"ring_n{modulus}", [(vctrl, modulus, stop)])[0]

    with ThreadPoolExecutor(JOBS) as pool:
        runs = dict(zip(MODULI, pool.map(one, MODULI)))
    errors = 0
    frequencies = []
    for modulus, run in runs.items():
        time = run["time"]
        clock = rising_edges(time, run["v(ph_d)"])
        divider = rising_edges(time, run["v(div)"])
        divider = divider[divider > RING_SETTLE]
        wrong, counts = counting.divider_count_errors(clock, divider, modulus, COUNTED_CYCLES, SKIPPED_CYCLES)
        frequencies.append(ring_frequency(run, f"N = {modulus}"))
        errors += wrong
        log(f"ring-fed N = {modulus}: counts {counts}, {wrong} wrong")
    return errors, min(frequencies)


def main():
    log(f"ring top band from vctrl {RING_TOP_VCTRL} V to the supply")
    top, target, vctrl, reached, expected = ring_search()
    how = "reaches" if reached else "does not reach"
    log(f"ring top {top / 1e9:.4f} GHz, the top band {how} {target / 1e9:.4f} GHz, counting at vctrl {vctrl:.3f} V")

    # never below the fixed test frequency of the corner
    top_ghz = float(os.environ.get("SIGNOFF_F_TEST_GHZ", max(TOP_GHZ.get(CORNER, 1.45), target / 1e9)))

    log(f"counting N = 16..20 at {LOW_GHZ} GHz and {top_ghz:.4g} GHz")
    errors = count_test("low", LOW_GHZ) + count_test("top", top_ghz)

    log(f"counting N = 16..20 from the ring's ph_d at vctrl {vctrl:.3f} V")
    ring_errors, ring_ghz = ring_count(vctrl, 0.95 * expected)
    ring_ghz /= 1e9

    log(f"power at {POWER_GHZ} GHz, N = {POWER_MODULUS}")
    power_mw = power_test()

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU minutes in ngspice")
    print(f"count_errors = {errors + ring_errors}")
    print(f"f_test_ghz = {top_ghz:.4g}")
    print(f"ring_count_errors = {ring_errors}")
    print(f"ring_top_ghz = {top / 1e9:.4g}")
    print(f"ring_count_ghz = {ring_ghz:.4g}")
    print(f"ring_count_vctrl_v = {vctrl:.3f}")
    print(f"ring_reaches_target = {int(reached)}")
    print(f"div_power_mw = {power_mw:.4g}")


if __name__ == "__main__":
    main()
