"""Detector testbench"""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from quietsample import blocks, edges  # noqa: E402
from quietsample.blocks import BenchError  # noqa: E402

RATIO = 18
TARGET_FREQUENCY = 0.9e9
RING_CONTROL = 0.9
CENTRE_CODE = 8

# ring band staircase
BAND_FIRST = 18e-9
BAND_DWELL = 7e-9
BAND_TAIL = 5e-9

# probe and aim deck about its predicted zero
AIM_SPAN = 25e-12
AIM_SCHEDULE = [0, 1, 0, 1, 0, 1]

# centre, case and window decks
LEVEL_SPAN = blocks.LEVEL_SPAN
LOW, HIGH = 0, 1
CENTRE_SCHEDULE = [LOW] * 4 + [HIGH] * 4 + [LOW] * 4 + [HIGH] * 4
WARM_UP = 2
CASE_WARM_UP = 4
CASES = [(0, RATIO), (15, RATIO), (CENTRE_CODE, 16), (CENTRE_CODE, RATIO), (CENTRE_CODE, 20)]
CASE_HELD = 0.05
CASE_STEPS = [(-CASE_HELD, "settle"), (-CASE_HELD, "case"), (CASE_HELD, "case"), (0.0, "carry")]
WINDOW_STEPS = [-100e-12, -150e-12, -200e-12, -250e-12, 100e-12, 150e-12, 200e-12, 250e-12]
WINDOW_REACH = max(abs(step) for step in WINDOW_STEPS)

# reductions
LINEAR_FIT = 0.15
INWIN_AFTER = 1e-9


def log(message):
    print(f"[detector {os.environ.get('SIGNOFF_CORNER', 'unnamed')}] {message}", file=sys.stderr, flush=True)


def cycle_reads(stamps, sampling, gate, inwin, vdd, count):
    """Gate time and registered inwin of each of count cycles.

    inwin of a cycle is registered as the next sample starts, so a run needs one
    trailing sample after its last cycle.
    """
    half = vdd / 2
    if len(sampling) < count + 1:
        raise BenchError(f"{len(sampling)} sampling instants, expected {count} and a trailing one")
    if stamps[-1] < sampling[count] + INWIN_AFTER:
        raise BenchError("the run ends before inwin of its last cycle is registered")
    rises = edges.crossings(stamps, gate, half, "rise")
    falls = edges.crossings(stamps, gate, half, "fall")
    gate_times = []
    for k in range(count):
        start, end = sampling[k], sampling[k + 1]
        rise = rises[(rises > start) & (rises < end)]
        fall = falls[(falls > start) & (falls < end)]
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            raise BenchError(f"cycle {k}: no single gate pulse after the sample")
        gate_times.append(fall[0] - rise[0])
    registered = np.interp(np.asarray(sampling[1:count + 1]) + INWIN_AFTER, stamps, inwin) / vdd
    return np.array(gate_times), registered


def line(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) <= 0:
        raise BenchError(f"{what}: needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def gains(cycles, what, limit=LINEAR_FIT):
    """Charge gain, charge at zero held difference and gm from cycles in the linear range."""
    cycles = [c for c in cycles if abs(c["held"]) < limit]
    slope, intercept = line([c["held"] for c in cycles], [c["charge"] for c in cycles], what)
    gate_time = float(np.mean([c["gate_time"] for c in cycles]))
    return {"charge_gain": slope, "charge_zero": intercept, "gm": slope / gate_time}


def window_threshold(held, inwin, sign):
    """inwin threshold on one side (sign +1 upper, -1 lower), the midpoint of its bracket."""
    side = "upper" if sign > 0 else "lower"
    held = np.asarray(held, dtype=float)
    high = np.asarray(inwin, dtype=float) > 0.5
    mine = sign * held > 0
    inside = sign * held[mine & high]
    outside = sign * held[mine & ~high]
    if len(inside) == 0 or len(outside) == 0:
        raise BenchError(f"the {side} threshold is not bracketed")
    last_in, first_out = inside.max(), outside.min()
    if first_out <= last_in:
        raise BenchError(f"inwin is not monotonic on the {side} side")
    return float(sign * (last_in + first_out) / 2)


def flatness(gm_by_ratio):
    """Largest deviation of gm x k/N from its mean over the ratios, in percent."""
    scaled = np.array([gm / ratio for ratio, gm in gm_by_ratio.items()])
    if len(scaled) < 2 or np.any(scaled <= 0):
        raise BenchError("gm flatness needs two positive ratios")
    return float(np.max(np.abs(scaled / scaled.mean() - 1)) * 100)


def choose_band(frequencies):
    band = int(np.argmin(np.abs(frequencies - TARGET_FREQUENCY)))
    if not 0.8e9 <= frequencies[band] <= 1.0e9:
        raise BenchError(f"no band within 0.8 to 1.0 GHz at {RING_CONTROL} V")
    return band


def band_frequencies(bench):
    """Ring frequency of every band with vctrl at the ring's control level."""
    starts = [0.0] + [BAND_FIRST + k * BAND_DWELL for k in range(7)]
    ends = starts[1:] + [starts[-1] + BAND_DWELL]
    body = bench.blocks(list(zip(starts, range(8))), RATIO, None, False)
    body += ["", *bench.reference_off(), f"vvctrl vctrl 0 {RING_CONTROL:g}"]
    stamps, waves = bench.run("bands", body, ends[-1], ["ph_d"], blocks.DETECTOR_STEP)
    rises = edges.crossings(stamps, waves["ph_d"], bench.corner.vdd / 2, "rise")
    frequencies = []
    for end in ends:
        window = rises[(rises > end - BAND_TAIL) & (rises <= end)]
        if len(window) < 3:
            raise BenchError(f"{len(window)} ring edges in the band step ending at {end * 1e9:.0f} ns")
        frequencies.append((len(window) - 1) / (window[-1] - window[0]))
    return np.array(frequencies)


def drift(planned, measured):
    """Mean change a cycle of the measured offset against the planned one."""
    difference = np.asarray(measured, dtype=float) - np.asarray(planned, dtype=float)
    if len(difference) < 3 or not np.all(np.isfinite(difference)):
        raise BenchError("the drift needs three finite offsets")
    return float(np.polyfit(np.arange(len(difference)), difference, 1)[0])


def aimed_offsets(targets, zero, gain, alpha, start=0.0, reach=WINDOW_REACH):
    """Offset of each cycle that brings the hold to its target held difference.

    The hold keeps alpha of the previous level, v[n] = alpha v[n-1] + (1 - alpha) g (x[n] - x0),
    so each offset is aimed from the previous target, starting from start. No offset
    lies more than reach from the zero.
    """
    if gain <= 0 or not 0 <= alpha < 1:
        raise BenchError(f"cannot aim with a held gain of {gain * 1e-9:.2f} mV/ps and memory {alpha:.2f}")
    previous = np.concatenate([[start], np.asarray(targets[:-1], dtype=float)])
    offsets = (np.asarray(targets, dtype=float) - alpha * previous) / ((1 - alpha) * gain)
    return list(zero + np.clip(offsets, -reach, reach))


def centre_plan(centre):
    """The centre code at two offsets about the centre, in blocks of four after a short warm-up."""
    plan = [(centre, CENTRE_CODE, RATIO, "settle")] * WARM_UP
    plan += [(centre + (LEVEL_SPAN if level == HIGH else -LEVEL_SPAN), CENTRE_CODE, RATIO, "centre")
             for level in CENTRE_SCHEDULE]
    return plan


def case_plan(centre, gain, alpha):
    """Code cases about the centre, each aimed through the hold's memory.

    The charge of a cycle follows the held difference and the code of the cycles
    before, and a change of code adds its own charge to the cycle in which it
    lands. Each code case therefore settles for a cycle after its change, takes its
    two measured cycles near zero held difference, and closes with a cycle that
    carries the next change.
    """
    targets, roles, codes = [], [], []
    for code, ratio in CASES:
        targets += [target for target, _ in CASE_STEPS]
        roles += [role if role != "case" else f"code{code}_n{ratio}" for _, role in CASE_STEPS]
        codes += [(code, ratio)] * len(CASE_STEPS)
    offsets = aimed_offsets(targets, centre, gain, alpha)
    plan = [(centre, *codes[0], "settle")] * CASE_WARM_UP
    return plan + [(offset, code, ratio, role) for offset, (code, ratio), role in zip(offsets, codes, roles)]


def window_plan(centre):
    # Place the window cycles at fixed steps, because the held difference saturates there.
    plan = [(centre, CENTRE_CODE, RATIO, "settle")] * WARM_UP
    return plan + [(centre + step, CENTRE_CODE, RATIO, "window") for step in WINDOW_STEPS]


def run_deck(bench, band, probe, name, plan):
    """One steady deck, returning one record a cycle."""
    started = time.monotonic()
    data, _ = bench.detector_levels(band, RATIO, RING_CONTROL, CENTRE_CODE, probe,
                                    [offset for offset, *_ in plan], schedule=list(range(len(plan))),
                                    codes=[(code, ratio) for _, code, ratio, _ in plan],
                                    extra=("gate", "inwin"))
    run = data["run"]
    gate_times, inwin = cycle_reads(run["stamps"], run["sampling"], run["extra"]["gate"],
                                    run["extra"]["inwin"], bench.corner.vdd, len(plan))
    cycles = []
    for k, (offset, code, ratio, role) in enumerate(plan):
        cycles.append({"role": role, "code": code, "ratio": ratio, "planned": offset,
                       "offset": float(data["offset"][k]), "held": float(data["held"][k]),
                       "charge": float(data["charge"][k]), "gate_time": float(gate_times[k]),
                       "inwin": float(inwin[k])})
        log(f"  {name} {k:2d} {role:11s} code {code:2d} N {ratio}  offset {offset * 1e12:6.1f} ps planned, "
            f"{data['offset'][k] * 1e12:6.1f} ps  held {data['held'][k] * 1e3:7.1f} mV  charge "
            f"{data['charge'][k] * 1e15:7.3f} fC  inwin {inwin[k]:.2f}")
    log(f"  {name} deck took {time.monotonic() - started:.0f} s")
    return cycles


def main():
    corner = blocks.Corner.from_environment()
    bench = blocks.Bench(corner, log=log)
    if not bench.detector_has_gain:
        raise BenchError("the detector has no gain code")

    # pick the band nearest 0.9 GHz
    log("ring frequency of every band")
    frequencies = band_frequencies(bench)
    band = choose_band(frequencies)
    log(f"  band {band} at {frequencies[band] / 1e9:.4f} GHz")

    # ring period, pulse delay and the predicted zero
    log("two-sample probe of the centre code")
    probe = bench.detector_probe(band, RATIO, RING_CONTROL, CENTRE_CODE)

    # aim deck: held gain, memory, zero and the ring's drift against the probe's period
    log("aim deck about the predicted zero")
    aim_offsets = [probe["zero"] - AIM_SPAN, probe["zero"] + AIM_SPAN]
    plan = [(aim_offsets[level], CENTRE_CODE, RATIO, "aim") for level in AIM_SCHEDULE]
    aim_cycles = run_deck(bench, band, probe, "aim", plan)
    # The first aim cycle starts from the hold's DC state, so it serves only as the second's predecessor.
    aim = blocks.steady_gains(AIM_SCHEDULE[1:], *[[c[key] for c in aim_cycles[1:]]
                                                  for key in ("offset", "held", "charge")], settling=0)
    rate = drift([c["planned"] for c in aim_cycles], [c["offset"] for c in aim_cycles])
    # The aim deck's charge zero comes from levels outside the pair's linear range, so the
    # main deck is centred on its held zero and its levels bracket the charge zero.
    centre = aim["held_zero_offset"]
    log(f"  held gain {aim['held_gain'] * 1e-9:.2f} mV/ps, memory {aim['alpha']:.3f}, held zero "
        f"{aim['held_zero_offset'] * 1e12:.1f} ps, charge zero {aim['charge_zero_offset'] * 1e12:.1f} ps, "
        f"drift {rate * 1e12:+.2f} ps a cycle; main deck about {centre * 1e12:.1f} ps")

    # centre deck, its reference period corrected by the drift
    steady = dict(probe, ring_period=probe["ring_period"] + rate / RATIO)
    log(f"centre deck of {len(centre_plan(centre))} cycles")
    centre_cycles = [c for c in run_deck(bench, band, steady, "centre", centre_plan(centre)) if c["role"] == "centre"]
    try:
        centre_fit = blocks.steady_gains(CENTRE_SCHEDULE, *[[c[key] for c in centre_cycles]
                                                            for key in ("offset", "held", "charge")])
    except ValueError as error:
        raise BenchError(f"centre deck: {error}") from error
    zero = centre_fit["held_zero_offset"]
    log(f"  held gain {centre_fit['held_gain'] * 1e-9:.2f} mV/ps, memory {centre_fit['alpha']:.3f}, "
        f"held zero {zero * 1e12:.1f} ps")

    # code cases and window about the centre deck's zero, two decks at once where the cores allow
    plans = [("cases", case_plan(zero, centre_fit["held_gain"], centre_fit["alpha"])), ("window", window_plan(zero))]
    jobs = max(1, min(2, int(os.environ.get("JOBS", "1"))))
    log(f"case and window decks of {' and '.join(str(len(plan)) for _, plan in plans)} cycles on {jobs} core(s)")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_deck, bench, band, steady, name, plan) for name, plan in plans]
        cycles = [cycle for future in futures for cycle in future.result()]

    figures = {"band": band, "ring_frequency_ghz": 1e-9 / probe["ring_period"],
               "pulse_delay_ps": probe["pulse_delay"] * 1e12, "ph_s_slope_mv_per_ps": probe["slope"] * 1e-9,
               "aim_error_ps": (probe["zero"] - aim["held_zero_offset"]) * 1e12}
    missing = []

    def section(name, work):
        # A section that cannot be measured leaves its figures out, so their rows fail.
        try:
            figures.update(work())
        except (BenchError, ValueError) as error:
            log(f"  {name} not measured: {error}")
            missing.append(name)

    def centre_figures():
        result = centre_fit
        for offset, held, charge, spread in result["means"]:
            log(f"  level at {offset * 1e12:7.1f} ps: held {held * 1e3:7.1f} mV (spread {spread * 1e3:.2f} mV), "
                f"charge {charge * 1e15:7.3f} fC")
        kept = [c for k, c in enumerate(centre_cycles)
                if k % 4 >= blocks.SETTLING_CYCLES]
        gate_time = float(np.mean([c["gate_time"] for c in kept]))
        return {
            "held_gain_mv_per_ps": result["held_gain"] * 1e-9,
            "alpha_hold": result["alpha"],
            "lock_offset_ps": result["held_zero_offset"] * 1e12,
            "charge_gain_fc_per_v": result["charge_gain"] * 1e15,
            "charge_zero_fc": result["charge_at_zero"] * 1e15,
            # The drawn block's own row reads the same case: code 8, N = 18, vctrl held at 0.9 V.
            "offset_charge_fc": result["charge_at_zero"] * 1e15,
            "charge_zero_offset_ps": result["charge_zero_offset"] * 1e12,
            "gm_ua_per_v": result["charge_gain"] / gate_time * 1e6,
            "gate_time_ns": gate_time * 1e9,
            "held_fit_residual_mv": result["residual"] * 1e3,
            "kept_cycles": result["kept"],
            "inwin_zero": float(min(c["inwin"] for c in kept)),
            "inwin_zero_held_mv": float(max(abs(c["held"]) for c in kept)) * 1e3,
        }

    def case_figures(code, ratio):
        result = gains([c for c in cycles if c["role"] == f"code{code}_n{ratio}"], f"code {code}, N = {ratio}")
        return {f"charge_zero_fc_code{code}_n{ratio}": result["charge_zero"] * 1e15,
                f"charge_gain_fc_per_v_code{code}_n{ratio}": result["charge_gain"] * 1e15,
                f"gm_ua_per_v_code{code}_n{ratio}": result["gm"] * 1e6}

    def flatness_figures():
        # Take every ratio from the case deck, so that each gm comes from the same two held levels.
        gm_by_ratio = {}
        for ratio in (16, RATIO, 20):
            name = f"gm_ua_per_v_code{CENTRE_CODE}_n{ratio}"
            if name not in figures:
                raise BenchError(f"no gm at N = {ratio}")
            gm_by_ratio[ratio] = figures[name]
        return {"gm_flatness_pct": flatness(gm_by_ratio)}

    window = [c for c in cycles if c["role"] == "window"]
    inside = [c["held"] for c in window if c["inwin"] > 0.5]
    if inside:
        figures.update({"window_inside_max_v": max(inside), "window_inside_min_v": min(inside)})

    def window_figure(name, sign):
        return {name: window_threshold([c["held"] for c in window], [c["inwin"] for c in window], sign)}

    section("centre code", centre_figures)
    for code, ratio in CASES:
        section(f"code {code} at N = {ratio}", lambda code=code, ratio=ratio: case_figures(code, ratio))
    section("gm over N", flatness_figures)
    section("upper window", lambda: window_figure("window_upper_v", 1))
    section("lower window", lambda: window_figure("window_lower_v", -1))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if missing:
        log("not measured: " + ", ".join(missing))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        log(f"failed: {error}")
        sys.exit(1)
