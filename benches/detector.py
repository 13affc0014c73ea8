"""Sampling detector testbench"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from quietsample import edges  # noqa: E402

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = os.environ.get("SIGNOFF_DIR", ".")
CELL_LIBRARY = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
)

T_REF = 20e-9
T_RING = 1 / 0.9e9
TRACK = 0.39e-9
GATE_DELAY = 2 * T_RING
GATE_WIDTH = 2 * T_RING
CLOCK_EDGE = 100e-12
SAMP_BUFFERS = 3
FIRST_SAMPLE = 3e-9
PHS_SLOPE = 1e10
PHS_RESISTANCE = 200
VCTRL = 0.9
MAX_STEP = 10e-12

COARSE_OFFSETS = [k * 20e-12 for k in range(2, 14)]
FINE_STEPS = [-8e-12, -4e-12, 0.0, 4e-12, 8e-12]
RC_LEAD = 150e-12
GM_STEP = 0.1
WINDOW_LEVELS = [0.2, 0.3]
LPF_CYCLES = 4
CALIBRATION_LEVELS = [0.42 * VDD - 0.4, 0.42 * VDD, 0.42 * VDD + 0.4]
DWELL = 2

SAVED = ["v(samp)", "v(gate)", "v(ph_s)", "v(xdet.vmain)", "v(xdet.vdum)", "v(inwin)", "i(vvc)", "v(vctrl)", "v(xdet.vrep)", "v(xdet.pq)", "v(xdet.na)"]


def log(message):
    print(f"[detector {CORNER}] {message}", file=sys.stderr, flush=True)


class BenchError(Exception):
    pass


def needs_cell_library():
    with open(NETLIST) as netlist:
        text = netlist.read().lower()
    return ".subckt sky130_fd_sc_hd__clkbuf_4 " not in text


def sample_time(cycle):
    return FIRST_SAMPLE + cycle * T_REF


def phs_points(program):
    """PWL corners of the ring node for a list of (kind, value, n) cycles.

    Each cycle moves to its starting level 10 ns before its sampling
    instant and keeps its final level until 10 ns after it.
    """
    def start_level(kind, value):
        return {"fall": VDD, "rise": 0.0, "flat": value}[kind]

    def end_level(kind, value):
        return {"fall": 0.0, "rise": VDD, "flat": value}[kind]

    half = VDD / 2 / PHS_SLOPE
    points = [(0.0, start_level(*program[0][:2]))]
    for cycle, (kind, value, _) in enumerate(program):
        ts = sample_time(cycle)
        if cycle:
            points.append((ts - 10e-9, end_level(*program[cycle - 1][:2])))
            points.append((ts - 9e-9, start_level(kind, value)))
        if kind in ("fall", "rise"):
            points.append((ts + value - half, start_level(kind, value)))
            points.append((ts + value + half, end_level(kind, value)))
    points.append((sample_time(len(program)) - 10e-9, end_level(*program[-1][:2])))
    return points


def nsel_points(program, bit):
    levels = [VDD * (((n - 16) >> bit) & 1) for _, _, n in program]
    points = [(0.0, levels[0])]
    for cycle in range(1, len(program)):
        if levels[cycle] != levels[cycle - 1]:
            change = sample_time(cycle) - 9.5e-9
            points += [(change, levels[cycle - 1]), (change + CLOCK_EDGE, levels[cycle])]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def deck_text(name, program, load):
    stop = sample_time(len(program)) - 0.5e-9
    samp_start = FIRST_SAMPLE - TRACK - CLOCK_EDGE / 2
    gate_start = FIRST_SAMPLE + GATE_DELAY - CLOCK_EDGE / 2
    lines = [
        f"Detector run {name}",
        f".include {HEADER}",
        f".include {NETLIST}",
    ]
    if needs_cell_library():
        lines.append(f".include {CELL_LIBRARY}")
    lines += [
        ".options method=trap",
        f"vsup vdd 0 {VDD}",
        "",
        "* bias unit",
        "ibias vdd nbias 10u",
        "xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* sampling pulse and gate through kit buffers",
        "* Three clkbuf_4 in parallel drive samp because one cannot swing the sampler's clock input",
        "* within the 0.4 ns track time. Together they match the pulse generator's falling edge.",
        f"vsampsrc sampsrc 0 pulse(0 {VDD} {samp_start:.6e} {CLOCK_EDGE:.6e} {CLOCK_EDGE:.6e} "
        f"{TRACK - CLOCK_EDGE:.6e} {T_REF:.6e})",
    ]
    lines += [f"xsampbuf{k} sampsrc 0 0 vdd vdd samp sky130_fd_sc_hd__clkbuf_4" for k in range(SAMP_BUFFERS)]
    lines += [
        "csamp samp 0 5f",
        f"vgatesrc gatesrc 0 pulse(0 {VDD} {gate_start:.6e} {CLOCK_EDGE:.6e} {CLOCK_EDGE:.6e} "
        f"{GATE_WIDTH - CLOCK_EDGE:.6e} {T_REF:.6e})",
        "xgatebuf gatesrc 0 0 vdd vdd gate sky130_fd_sc_hd__clkbuf_4",
        "cgate gate 0 5f",
        "",
        "* ring node with slew-limited edges",
        f"vphs phsrc 0 {pwl(phs_points(program))}",
        f"rphs phsrc ph_s {PHS_RESISTANCE}",
        "",
        "* ratio select",
    ]
    lines += [f"vnsel{bit} nsel{bit} 0 {pwl(nsel_points(program, bit))}" for bit in range(3)]
    lines += [
        "",
        "* detector with the logic's input on inwin",
        "xdet vdd 0 ph_s samp gate nbias nsel0 nsel1 nsel2 vctrl inwin detector",
        "xwinload inwin 0 0 vdd vdd inwinb sky130_fd_sc_hd__inv_1",
        "cinwin inwin 0 5f",
        "",
    ]
    if load == "source":
        lines += ["* control voltage held by the bench", f"vvc vctrl 0 {VCTRL}"]
    else:
        lines += [
            "* control voltage on the loop filter",
            "vvc vctrl filter 0",
            "xlpf filter filter_zero 0 lpf",
            f".ic v(vctrl)={VCTRL} v(filter)={VCTRL} v(filter_zero)={VCTRL}",
        ]
    saved = " ".join(SAVED)
    lines += [
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.6e}",
        f"wrdata {name}.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def run(name, program, load="source"):
    text, stop = deck_text(name, program, load)
    path = os.path.join(RUN_DIR, name + ".sp")
    with open(path, "w") as deck:
        deck.write(text)
    data_path = os.path.join(RUN_DIR, name + ".dat")
    if os.path.exists(data_path):
        os.remove(data_path)
    with open(os.path.join(RUN_DIR, name + ".log"), "w") as log_file:
        code = subprocess.run(
            ["ngspice", "-b", name + ".sp"], cwd=RUN_DIR, stdout=log_file, stderr=subprocess.STDOUT
        ).returncode
    if code != 0 or not os.path.exists(data_path):
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    time, values = edges.read_waveforms(data_path)
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    return time, {key: values[:, k] for k, key in enumerate(SAVED)}


def one_crossing(time, wave, level, direction, start, stop, what):
    found = edges.crossings(time, wave, level, direction)
    found = found[(found >= start) & (found < stop)]
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} {direction} crossings in {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
    return float(found[0])


def last_crossing(time, wave, level, direction, ts, what):
    # Take the last crossing: the hold capacitor's charge can dip ph_s as the track phase starts.
    found = edges.crossings(time, wave, level, direction)
    found = found[(found >= ts - 1e-9) & (found < ts + 1e-9)]
    if len(found) == 0:
        raise BenchError(f"{what}: no {direction} crossing within 1 ns of the sampling pulse")
    return float(found[-1])


def mean_over(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"too few points in {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def integral(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"too few points in {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
    return float(np.trapezoid(wave[inside], time[inside]))


def cycles(time, waves, program):
    """Timing, held difference and charges of every cycle of a run."""
    half = VDD / 2
    held = waves["v(xdet.vmain)"] - waves["v(xdet.vdum)"]
    current = waves["i(vvc)"]
    results = []
    for cycle, (kind, _, n) in enumerate(program):
        ts = sample_time(cycle)
        what = f"cycle {cycle}"
        result = {"kind": kind, "n": n}

        # time the pulses at the detector's pins
        result["samp_rise"] = one_crossing(time, waves["v(samp)"], half, "rise", ts - 2e-9, ts, what + " samp")
        result["samp_fall"] = one_crossing(time, waves["v(samp)"], half, "fall", ts - 0.5e-9, ts + 1e-9, what + " samp")
        result["gate_rise"] = one_crossing(time, waves["v(gate)"], half, "rise", ts, ts + 5e-9, what + " gate")
        result["gate_fall"] = one_crossing(time, waves["v(gate)"], half, "fall", ts, ts + 8e-9, what + " gate")
        gate_time = result["gate_fall"] - result["gate_rise"]
        result["gate_time"] = gate_time

        # place the ring edge against the sampling instant
        if kind in ("fall", "rise"):
            crossing = last_crossing(time, waves["v(ph_s)"], half, kind, ts, what + " ph_s")
            result["offset"] = crossing - result["samp_fall"]
            low = last_crossing(time, waves["v(ph_s)"], 0.4 * VDD, kind, ts, what + " ph_s")
            high = last_crossing(time, waves["v(ph_s)"], 0.6 * VDD, kind, ts, what + " ph_s")
            result["phs_slope"] = 0.2 * VDD / abs(high - low)

        # hold, charges and leakage
        result["held"] = mean_over(time, held, result["gate_rise"], result["gate_fall"])
        result["vrep"] = mean_over(time, waves["v(xdet.vrep)"], result["gate_rise"], result["gate_fall"])
        result["charge_gate"] = integral(time, current, result["gate_rise"] - 0.3e-9, result["gate_fall"] + 1e-9)
        result["charge_cycle"] = integral(time, current, ts - 9e-9, ts + 11e-9)
        result["leak"] = mean_over(time, current, ts + 12e-9, ts + 19e-9)
        result["inwin"] = float(np.interp(ts + T_REF - 0.6e-9, time, waves["v(inwin)"])) / VDD
        results.append(result)
    return results


def check(name, value, low, high):
    if not np.isfinite(value) or not low <= value <= high:
        raise BenchError(f"{name} = {value:.4g} outside the plausible range {low:.4g}..{high:.4g}")
    return value


def zero_of(offsets, held):
    """Offset where the held difference first rises through zero."""
    for k in range(len(held) - 1):
        if held[k] <= 0 < held[k + 1]:
            return offsets[k] - held[k] * (offsets[k + 1] - offsets[k]) / (held[k + 1] - held[k])
    raise BenchError("the sweep does not bracket the zero of the held difference")


def coarse_pass():
    program = [("fall", COARSE_OFFSETS[0], 18)] + [("fall", offset, 18) for offset in COARSE_OFFSETS]
    program += [("flat", level, 18) for level in CALIBRATION_LEVELS]
    log(f"coarse offset sweep and flat levels, {len(program)} reference cycles")
    time, waves = run("coarse", program)
    results = cycles(time, waves, program)
    flats = results[-len(CALIBRATION_LEVELS):]
    results = results[1:-len(CALIBRATION_LEVELS)]
    programmed = np.array(COARSE_OFFSETS)
    measured = np.array([r["offset"] for r in results])
    held = np.array([r["held"] for r in results])
    for offset, value in zip(measured, held):
        log(f"  offset {offset * 1e12:7.1f} ps  held {value * 1e3:8.1f} mV")
    if not measured[0] < 0 < measured[-1]:
        raise BenchError("the coarse sweep does not span the zero offset")

    # locate the zero roughly, and the held difference at zero offset
    zero = zero_of(programmed, held)
    pedestal = float(np.interp(0.0, measured, held))
    vrep = float(np.mean([r["vrep"] for r in results]))
    log(f"  zero near {zero * 1e12:.1f} ps programmed, replica at {vrep:.3f} V")

    # map a flat ring node level to its held difference, injection included
    held_of_level = np.polyfit(CALIBRATION_LEVELS, [r["held"] for r in flats], 2)
    grid = np.linspace(CALIBRATION_LEVELS[0], CALIBRATION_LEVELS[-1], 2001)
    held_grid = np.polyval(held_of_level, grid)
    if np.any(np.diff(held_grid) <= 0):
        raise BenchError("the held difference does not rise with the flat level")
    for level, result in zip(CALIBRATION_LEVELS, flats):
        log(f"  flat level {level:.3f} V  held {result['held'] * 1e3:8.1f} mV")

    def level_for(held):
        return float(np.interp(held, held_grid, grid))

    shift = float(np.mean(measured - programmed))
    return zero, shift, pedestal, level_for


def fine_program(zero):
    return [("fall", zero, 18)] + [("fall", zero + step, 18) for step in FINE_STEPS]


def main_program(zero, rc_offset, level_for):
    """Fine sweep, ramp and flat cycles of the main run, with their roles.

    Every flat level is held for two cycles and measured in the second,
    as in lock, where the held difference changes little from cycle to cycle.
    """
    program = fine_program(zero)
    roles = {"sweep": list(range(1, len(program))), "gm": {}, "sat": {}, "window": {}}
    roles["rc"] = len(program)
    program.append(("rise", rc_offset, 18))

    def hold(level, n):
        program.extend([("flat", level, n)] * DWELL)
        return len(program) - 1

    for n in (16, 18, 20):
        roles["gm"][n] = (hold(level_for(GM_STEP), n), hold(level_for(-GM_STEP), n))

    # alternate in and out of the window to time the flag
    roles["sat"][16] = [hold(VDD, 16)]
    for level in WINDOW_LEVELS:
        for sign in (1, -1):
            roles["window"][sign * level] = hold(level_for(sign * level), 16)
    roles["sat"][16].append(hold(0.0, 16))
    roles["sat"][20] = [hold(VDD, 20), hold(0.0, 20)]
    return program, roles


def main_pass(zero, shift, level_for):
    # place the ramp of the sampler lag 150 ps before the effective sampling instant
    rc_offset = zero - RC_LEAD
    program, roles = main_program(zero, rc_offset, level_for)
    log(f"main run, {len(program)} reference cycles")
    time, waves = run("main", program)
    results = cycles(time, waves, program)
    figures = {}

    # timing of the bench pulses
    timing = results[roles["sweep"][len(FINE_STEPS) // 2]]
    figures["samp_width_ns"] = check("samp width", (timing["samp_fall"] - timing["samp_rise"]) * 1e9, 0.3, 0.5)
    figures["samp_fall_ps"] = check("samp fall time", fall_time(time, waves["v(samp)"], timing["samp_fall"]) * 1e12, 20, 200)
    figures["gate_delay_ns"] = (timing["gate_rise"] - timing["samp_fall"]) * 1e9
    figures["gate_width_ns"] = check("gate width", timing["gate_time"] * 1e9, 2.0, 2.4)
    figures["phs_slope_mv_per_ps"] = check("ph_s slope", timing["phs_slope"] * 1e-9, 5, 20)

    # held difference against the ring edge offset
    programmed = np.array([program[k][1] for k in roles["sweep"]])
    offsets = np.array([results[k]["offset"] for k in roles["sweep"]])
    held = np.array([results[k]["held"] for k in roles["sweep"]])
    for offset, value in zip(offsets, held):
        log(f"  offset {offset * 1e12:7.1f} ps  held {value * 1e3:8.1f} mV")
    slope, intercept = np.polyfit(offsets, held, 1)
    residual = np.max(np.abs(held - (slope * offsets + intercept)))
    figures["gain_mv_per_ps"] = check("gain", slope * 1e-9, 2, 60)
    figures["aperture_ps"] = check("aperture", -intercept / slope * 1e12, -200, 300)
    figures["gain_fit_error_mv"] = residual * 1e3
    figures["held_span_mv"] = (held.max() - held.min()) * 1e3
    slope, intercept = np.polyfit(programmed, held, 1)
    zero = -intercept / slope

    # transconductance from two held differences at each ratio
    switching = {}
    for n, (plus, minus) in roles["gm"].items():
        up, down = results[plus], results[minus]
        gate_time = 0.5 * (up["gate_time"] + down["gate_time"])
        gm = (up["charge_gate"] - down["charge_gate"]) / (up["held"] - down["held"]) / gate_time
        switching[n] = (up["charge_gate"] - gm * gate_time * up["held"], gm, gate_time)
        log(f"  N = {n}: held {up['held'] * 1e3:.1f} and {down['held'] * 1e3:.1f} mV, "
            f"charges {up['charge_gate'] * 1e15:.3f} and {down['charge_gate'] * 1e15:.3f} fC, "
            f"first cycle {results[plus - 1]['charge_gate'] * 1e15:.3f} and "
            f"{results[minus - 1]['charge_gate'] * 1e15:.3f} fC")
        figures[f"gm_ua_per_v_n{n}"] = check(f"gm at N = {n}", gm * 1e6, 0.1, 10)

    # saturated current near the rails, less the switching charge
    for n, (plus, minus) in roles["sat"].items():
        charge, _, gate_time = switching[n]
        check(f"held near the top rail at N = {n}", results[plus]["held"], 0.5, VDD)
        check(f"held near the bottom rail at N = {n}", results[minus]["held"], -VDD, -0.5)
        figures[f"i_sat_ua_n{n}"] = (results[plus]["charge_gate"] - charge) / gate_time * 1e6
        figures[f"i_sat_neg_ua_n{n}"] = (results[minus]["charge_gate"] - charge) / gate_time * 1e6
        figures[f"held_sat_v_n{n}"] = results[plus]["held"]
        figures[f"held_sat_neg_v_n{n}"] = results[minus]["held"]

    # leakage with the gate low, worst of the held states
    leaks = [results[k]["leak"] for k in range(len(program)) if program[k][0] == "flat"]
    figures["leak_na"] = max(leaks, key=abs) * 1e9

    # window flag just before the next sampling pulse
    for level, k in roles["window"].items():
        name = ("p" if level > 0 else "m") + f"{abs(level):.1f}".replace(".", "p")
        for cycle, suffix in ((k - DWELL + 1, ""), (k, f"_cycle{DWELL}")):
            # report the flag as a fraction of vdd, so a flag still moving shows as such
            flag = check("inwin", results[cycle]["inwin"], -0.1, 1.1)
            figures[f"inwin_{name}{suffix}"] = round(flag, 2) + 0.0
        figures[f"held_{name}_v"] = results[k]["held"]

    # sampler time constant from the lag behind a ramp while tracking
    aperture = figures["aperture_ps"] * 1e-12
    figures.update(sampler_lag(time, waves, results[roles["rc"]], level_for(0.0), aperture))
    gm = {n: value[1] for n, value in switching.items()}
    return figures, zero, gm


def fall_time(time, wave, crossing):
    high = last_crossing(time, wave, 0.9 * VDD, "fall", crossing, "samp 90%")
    low = one_crossing(time, wave, 0.1 * VDD, "fall", crossing, crossing + 1e-9, "samp 10%")
    return low - high


def sampler_lag(time, waves, result, level, aperture):
    ts = result["samp_fall"]
    try:
        crossing = last_crossing(time, waves["v(ph_s)"], level, "rise", ts, "ramp ph_s")
        follow = last_crossing(time, waves["v(xdet.vmain)"], level, "rise", ts, "ramp hold")
    except BenchError as error:
        log(f"  sampler R*C not measurable: {error}")
        return {}
    if follow > ts + aperture - 30e-12 or crossing < result["samp_rise"]:
        log("  sampler R*C not measurable: the ramp does not cross inside the track phase")
        return {}
    log(f"  ramp crosses {level:.3f} V {(ts - crossing) * 1e12:.0f} ps before samp falls")
    return {"sampler_rc_ps": check("sampler lag", (follow - crossing) * 1e12, 0, 100)}


def kick_pass(zero, gm):
    program = [("fall", zero, n) for n in (18, 18, 16, 16, 20, 20)]
    log(f"charge at the aperture, {len(program)} reference cycles")
    time, waves = run("kick", program)
    results = cycles(time, waves, program)
    figures = {}
    for result in results[1::DWELL]:
        n = result["n"]
        suffix = "" if n == 18 else f"_n{n}"
        held = check("held at the aperture", result["held"] * 1e3, -50, 50)
        figures[f"kick_fc{suffix}"] = (result["charge_cycle"] - gm[n] * result["gate_time"] * result["held"]) * 1e15
        figures[f"held_at_aperture_mv{suffix}"] = held
    return figures


def filter_pass(zero):
    program = [("fall", zero, 18)] * LPF_CYCLES
    log(f"loop filter at the aperture, {len(program)} reference cycles")
    time, waves = run("filter", program, load="filter")
    results = cycles(time, waves, program)
    ts = sample_time(len(program) - 1)
    inside = (time >= ts - 9e-9) & (time <= ts + 11e-9)
    vctrl = waves["v(vctrl)"][inside]
    return {
        "ripple_uv": (np.max(vctrl) - np.min(vctrl)) * 1e6,
        "held_filter_mv": check("held in the filter run", results[-1]["held"] * 1e3, -50, 50),
    }


def main():
    try:
        zero, shift, pedestal, level_for = coarse_pass()
        figures, zero, gm = main_pass(zero, shift, level_for)
        figures["pedestal_mv"] = pedestal * 1e3
        figures.update(kick_pass(zero, gm))
        figures.update(filter_pass(zero))
    except (BenchError, ValueError) as error:
        log(f"failed: {error}")
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
