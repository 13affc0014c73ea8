"""Frequency-locked helper blocks at one corner"""

import math
import re
import subprocess

import numpy as np
from scipy.optimize import brentq

from quietsample import edges
from quietsample.blocks import CLOCK_EDGE, REFERENCE_FREQUENCY, BenchError, instance
from quietsample.transistor_loop import kit_cell_include

# slow ramps of the follower and window inputs
PUMP_LEVEL = 0.9
FOLLOWER_RANGE = (0.0, 1.4)
WINDOW_RANGE = (0.2, 1.6)
RAMPS = {"mid": (0.1e-6, 1.1e-6), "cal": (1.2e-6, 2.2e-6)}
RAMP_RETURN = 0.05e-6
RAMP_STEP = 2e-9

# follower fit
FOLLOWER_SMALL = 0.02
LARGE_CURRENT = 1.0
LINEAR_FRACTION = 0.999

# wide-flag schedule, one error a cycle after a warm-up cycle
WIDE_SCHEDULE = (250e-12, 200e-12, 250e-12, 300e-12, -200e-12, -250e-12, -300e-12)
WIDE_WARM_CYCLES = 1
WIDE_PERIOD = 10e-9
WIDE_FIRST = 2e-9
WIDE_READ_AFTER = 7e-9
WIDE_LOAD = 3e-15
RUN_TAIL = 1e-9

# Bench divider for vcal, used only while the bias cell has no vcal tap. It matches the
# divider of the block benches.
VCAL_DIVIDER = [
    "xrc1 vdd vcal 0 sky130_fd_pr__res_high_po_0p35 l=311.1",
    "xrc2 vcal 0 0 sky130_fd_pr__res_high_po_0p35 l=488.9",
]


# reductions

def sweep_arrays(levels, values, least):
    """Both sweep columns as float arrays, checked for length and finite values."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.ndim != 1 or len(levels) < least:
        raise ValueError(f"sweep columns must be equal arrays of {least} or more points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite sweep point")
    return levels, values


def trip_point(levels, flag, vdd, direction):
    """Input level at which a logic flag first crosses vdd/2 ('rise' or 'fall')."""
    levels, flag = sweep_arrays(levels, flag, 2)
    found = edges.crossings(levels, flag, vdd / 2, direction)
    if len(found) != 1:
        raise ValueError(f"flag crosses {len(found)} times in the {direction} direction, expected once")
    return float(found[0])


def follower_fit(levels, current, small=FOLLOWER_SMALL):
    """Target, small-signal conductance and current limit of a follower output.

    current is the current into the node at each forced level, so it falls
    through zero at the follower's target. The limit is the imax of
    i = imax tanh(g (target - v) / imax) through the point at the lowest level.
    """
    levels, current = sweep_arrays(levels, current, 5)
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must increase")

    # find the target where the current falls through zero
    zeros = edges.crossings(levels, current, 0.0, "fall")
    if len(zeros) != 1:
        raise ValueError(f"follower current falls through zero {len(zeros)} times, expected once")
    target = float(zeros[0])
    if target - small < levels[0] or target + small > levels[-1]:
        raise ValueError(f"target {target:.3f} V too near the end of the sweep")

    # take the slope across the target
    conductance = float((np.interp(target - small, levels, current) -
                         np.interp(target + small, levels, current)) / (2 * small))
    if conductance <= 0:
        raise ValueError("follower conductance is not positive")

    # solve for the limit through the lowest point
    far = float(current[0])
    swing = target - levels[0]
    if far <= 0:
        raise ValueError("follower sources no current below its target")
    if far >= LINEAR_FRACTION * conductance * swing:
        limit = LARGE_CURRENT
    else:
        limit = brentq(lambda imax: imax * math.tanh(conductance * swing / imax) - far,
                       far * (1 + 1e-9), far * 1e6)
    return {"target": target, "conductance": conductance, "limit": float(limit)}


def wide_threshold(errors, flags):
    """Phase error between the largest clear and the smallest set lane of one sign.

    errors are magnitudes; flags are 1 where wide was set. The flag must be
    clear below one error and set above it, with both states present.
    """
    errors = np.asarray(errors, dtype=float)
    flags = np.asarray(flags, dtype=int)
    if errors.shape != flags.shape or len(errors) < 2:
        raise ValueError("errors and flags must be equal arrays of two or more lanes")
    order = np.argsort(errors)
    errors, flags = errors[order], flags[order]
    if not set(flags.tolist()) <= {0, 1}:
        raise ValueError("flags must be 0 or 1")
    if flags[0] != 0 or flags[-1] != 1:
        raise ValueError("wide is not clear at the smallest error and set at the largest")
    if np.any(np.diff(flags) < 0):
        raise ValueError("wide clears again at a larger error")
    first = int(np.argmax(flags))
    return float((errors[first - 1] + errors[first]) / 2)


# decks

def _nodes(bench):
    """Bias block lines and the vcal node, from the bias cell or a bench divider."""
    vdd = bench.corner.vdd
    lines = [
        f"vsupply vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        "",
        "* bias block",
        instance(bench.ports, "bias", "bias", {
            "vdd": "vdd", "vss": "0", "en": "en", "ref": "0", "nbias": "nbias",
            "pbias": "pbias", "islew": "islew", "vmid": "vmid", "vcal": "vcal"}),
    ]
    if "vcal" not in bench.ports["bias"]:
        lines += ["* vcal from the block benches' divider, because the bias cell has no vcal tap",
                  *VCAL_DIVIDER]
    return lines


def static_deck(bench, data):
    """Pump current, preset follower and vwin trip points from slow ramps."""
    vdd = bench.corner.vdd
    cp = lambda name, nodes: instance(bench.ports, "cp", name, dict({
        "vdd": "vdd", "vss": "0", "vmid": "vmid", "vcal": "vcal", "nbias": "nbias"}, **nodes))
    (mid_start, mid_stop), (cal_start, cal_stop) = RAMPS["mid"], RAMPS["cal"]
    low, high = FOLLOWER_RANGE
    preset = (f"pwl(0 {low:g} {mid_start:g} {low:g} {mid_stop:g} {high:g} {mid_stop + RAMP_RETURN:g} {low:g} "
              f"{cal_start:g} {low:g} {cal_stop:g} {high:g})")
    calsel = f"pwl(0 0 {mid_stop:g} 0 {mid_stop + RAMP_RETURN:g} {vdd:g})"
    window_low, window_high = WINDOW_RANGE
    window = f"pwl(0 {window_low:g} {mid_start:g} {window_low:g} {mid_stop:g} {window_high:g})"
    lines = [
        "* quietsample-pll model bench, helper blocks on slow ramps",
        f".include {bench.corner.header}",
        f".include {bench.corner.netlist}",
        kit_cell_include(),
        "",
        *_nodes(bench),
        f"von on 0 {vdd:g}",
        "voff off 0 0",
        f"vcalsel calsel 0 {calsel}",
        "",
        "* pumps held on into a fixed vctrl",
        cp("up", {"up": "on", "dn": "off", "en": "on", "vhold": "off", "calsel": "off",
                  "vctrl": "pump_up", "nz": "pump_up"}),
        cp("down", {"up": "off", "dn": "on", "en": "on", "vhold": "off", "calsel": "off",
                    "vctrl": "pump_down", "nz": "pump_down"}),
        f"vpumpup pump_up 0 {PUMP_LEVEL:g}",
        f"vpumpdown pump_down 0 {PUMP_LEVEL:g}",
        "",
        "* preset follower on both outputs, ramped towards vmid and then towards vcal",
        cp("follow", {"up": "off", "dn": "off", "en": "off", "vhold": "on", "calsel": "calsel",
                      "vctrl": "preset", "nz": "preset_nz"}),
        f"vpreset preset 0 {preset}",
        "vpresetnz preset_nz preset 0",
        "",
        "* window comparators loaded by the logic's input flip-flops",
        instance(bench.ports, "vwin", "window", {
            "vdd": "vdd", "vss": "0", "vctrl": "window_in", "nbias": "nbias",
            "vlow": "vlow", "vhigh": "vhigh"}),
        f"vwindow window_in 0 {window}",
        "xflow off vlow 0 0 vdd vdd low_q sky130_fd_sc_hd__dfxtp_1",
        "xfhigh off vhigh 0 0 vdd vdd high_q sky130_fd_sc_hd__dfxtp_1",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 1n {cal_stop:g} 0 {RAMP_STEP:g}",
        "let into_vctrl = i(vpreset) - i(vpresetnz)",
        "let into_nz = i(vpresetnz)",
        "let pump_up_current = i(vpumpup)",
        "let pump_down_current = -i(vpumpdown)",
        f"wrdata {data}_ramps.txt v(preset) into_vctrl into_nz pump_up_current pump_down_current "
        "v(window_in) v(vlow) v(vhigh)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_pwl(vdd, rises, period=1 / REFERENCE_FREQUENCY):
    """PWL of a clock with 100 ps edges rising at the given times."""
    high = period / 2 - CLOCK_EDGE
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (rise + CLOCK_EDGE + high, vdd),
                   (rise + 2 * CLOCK_EDGE + high, 0.0)]
    return "pwl(" + " ".join(f"{t:.9e} {v:g}" for t, v in points) + ")"


def wide_deck(bench, data, errors=None):
    """One PFD whose divider edge leads or lags the reference by a new error each cycle.

    The lane carries the whole schedule, because each PFD lane of kit flip-flops
    costs about 4 CPU seconds a simulated 10 ns. The clocks run at twice the
    reference rate, because the flag depends on the pulse width alone and the
    PFD resets within each cycle.
    """
    vdd = bench.corner.vdd
    period = WIDE_PERIOD
    schedule = list(errors or WIDE_SCHEDULE)
    reference = [WIDE_FIRST + k * period for k in range(len(schedule))]
    divider = [edge + error for edge, error in zip(reference, schedule)]
    reads = [edge + WIDE_READ_AFTER for edge in reference]
    stop = reads[-1] + RUN_TAIL
    lines = [
        "* quietsample-pll model bench, PFD wide flag",
        f".include {bench.corner.header}",
        f".include {bench.corner.netlist}",
        kit_cell_include(),
        "",
        *_nodes(bench),
        "",
        "* reference and divider through kit buffers",
        f"vref ref_src 0 {clock_pwl(vdd, reference, period)}",
        f"vdiv div_src 0 {clock_pwl(vdd, divider, period)}",
        "xrefbuf ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        "xdivbuf div_src 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4",
        "",
        "* PFD loaded by the pump's first gates and a flip-flop input's capacitance",
        instance(bench.ports, "pfd", "pfd", {
            "vdd": "vdd", "vss": "0", "ref": "ref", "div": "div", "up": "up", "dn": "dn",
            "wide": "wide"}),
        "xupload up vdd 0 0 vdd vdd up_on sky130_fd_sc_hd__and2_1",
        "xdnload dn vdd 0 0 vdd vdd dn_on sky130_fd_sc_hd__and2_1",
        f"cwideload wide 0 {WIDE_LOAD:g}",
        "",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:.6e}",
        f"wrdata {data}_wide.txt v(wide)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", schedule, reads


# runs

def _run(bench, tag, text, outputs):
    """Run one deck in the corner folder and return the data files it wrote."""
    name = bench.next_name(tag)
    folder = bench.corner.folder
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    text = text.replace("@DATA@", name)
    deck.write_text(text)
    files = [folder / f"{name}_{output}.txt" for output in outputs]
    for path in files:
        if path.exists():
            path.unlink()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    missing = [path.name for path in files if not path.exists()]
    if result.returncode != 0 or re.search(r"^\s*error", report, re.I | re.M) or missing:
        raise BenchError(f"ngspice failed on {deck} (see {log})")
    return files


def measure_static(bench):
    """Pump current, follower strength and targets, vcal offset and vwin trip points."""
    vdd = bench.corner.vdd
    (path,) = _run(bench, "helpers_ramps", static_deck(bench, "@DATA@"), ["ramps"])
    stamps, values = edges.read_waveforms(path)
    if values.shape[1] != 8:
        raise BenchError(f"{path}: {values.shape[1]} vectors, expected 8")
    preset, into_vctrl, into_nz, pump_up, pump_down, window_in, vlow, vhigh = values.T
    figures = {}

    # pump current while the follower ramps
    figures["pump_up"] = float(np.median(pump_up))
    figures["pump_down"] = float(np.median(pump_down))
    if min(figures["pump_up"], figures["pump_down"]) <= 0:
        raise BenchError("a pump held on delivers no current")
    figures["pump_current"] = (figures["pump_up"] + figures["pump_down"]) / 2

    # follower towards vmid and vcal, each on its own rising ramp
    for name, (start, stop) in RAMPS.items():
        inside = (stamps >= start) & (stamps <= stop)
        try:
            figures[f"follower_{name}_vctrl"] = follower_fit(preset[inside], into_vctrl[inside])
            figures[f"follower_{name}_nz"] = follower_fit(preset[inside], into_nz[inside])
        except ValueError as error:
            raise BenchError(f"preset follower towards v{name}: {error}") from None
    figures["preset_level"] = figures["follower_mid_nz"]["target"]
    figures["vcal_offset"] = figures["follower_cal_nz"]["target"] - figures["preset_level"]

    # window trip points on the first ramp
    start, stop = RAMPS["mid"]
    inside = (stamps >= start) & (stamps <= stop)
    try:
        figures["vlow"] = trip_point(window_in[inside], vlow[inside], vdd, "fall")
        figures["vhigh"] = trip_point(window_in[inside], vhigh[inside], vdd, "rise")
    except ValueError as error:
        raise BenchError(f"vwin: {error}") from None
    return figures


def measure_wide(bench):
    """Wide-flag threshold for the reference leading and for it lagging."""
    text, schedule, reads = wide_deck(bench, "@DATA@")
    (path,) = _run(bench, "helpers_wide", text, ["wide"])
    stamps, values = edges.read_waveforms(path)
    if values.shape[1] != 1:
        raise BenchError(f"{path}: {values.shape[1]} vectors, expected 1")
    flags = (np.interp(reads, stamps, values[:, 0]) > bench.corner.vdd / 2).astype(int)
    signed = np.array(schedule)[WIDE_WARM_CYCLES:]
    flags = flags[WIDE_WARM_CYCLES:]
    figures = {}
    for name, side in (("lead", signed > 0), ("lag", signed < 0)):
        try:
            figures[f"wide_{name}"] = wide_threshold(np.abs(signed[side]), flags[side])
        except ValueError as error:
            raise BenchError(f"wide flag, reference {name}ing: {error}") from None
    figures["wide_threshold"] = (figures["wide_lead"] + figures["wide_lag"]) / 2
    return figures
