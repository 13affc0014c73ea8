"""Detector testbench"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from quietsample import edges  # noqa: E402
from quietsample.blocks import instance, subcircuit_ports  # noqa: E402
from quietsample.transistor_loop import kit_cell_include  # noqa: E402

REFERENCE_PERIOD = 20e-9
RATIO = 18
TARGET_FREQUENCY = 0.9e9
RING_CONTROL = 0.9
MAX_STEP = 20e-12
CLOCK_EDGE = 100e-12
GATE_CYCLES = 2

# ring runs
BAND_DWELL = 12e-9
BAND_TAIL = 6e-9
PHASE_EDGE = 52e-9
PHASE_TAIL = 30e-9

# reference cycles
FIRST_EDGE = 20e-9
ZERO_DELAY_RATIO = 0.3
SWEEP_OFFSETS = [0.0, -150e-12, -75e-12, 75e-12, 150e-12, 0.0, 0.0]
SETTLED_SWEEP = 2
PERIOD_CYCLES = 3
LEVEL_CYCLES = 8
LINEAR_HELD = 0.35
LINEAR_FIT = 0.15
KEPT_CYCLES = 5
GAIN_STEP = 0.08
CENTRE_CODE = 8
CODE_CASES = [(0, RATIO), (15, RATIO), (CENTRE_CODE, 16), (CENTRE_CODE, 20)]
WINDOW_TARGETS = [0.35, -0.35, 0.45, -0.45, 0.55, -0.55, 0.65, -0.65]
MEMORY_STEP = 0.05

# cycle timing against the sampling instant
CHARGE_START = -1e-9
INWIN_AFTER = 1e-9
EDGE_SEARCH = 0.6e-9

VECTORS = ["samp", "gate", "ph_s", "xdetector.vmain", "xdetector.vdum", "inwin", "i(vvctrl)",
           "i(vdetector)"]


def log(message):
    print(f"[detector {os.environ.get('SIGNOFF_CORNER', 'unnamed')}] {message}", file=sys.stderr, flush=True)


class BenchError(Exception):
    pass


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(changes, vdd):
    """PWL of a logic level from (time, bit) changes, starting at the first bit."""
    points = [(0.0, vdd * changes[0][1])]
    for (_, before), (start, after) in zip(changes, changes[1:]):
        if after != before:
            points += [(start, vdd * before), (start + CLOCK_EDGE, vdd * after)]
    return pwl(points)


def reference_points(edge_times, vdd):
    points = [(0.0, 0.0)]
    for start in edge_times:
        points += [(start, 0.0), (start + CLOCK_EDGE, vdd),
                   (start + REFERENCE_PERIOD / 2, vdd), (start + REFERENCE_PERIOD / 2 + CLOCK_EDGE, 0.0)]
    return pwl(points)


class Corner:
    def __init__(self):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not set: " + ", ".join(missing))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.ports = subcircuit_ports(Path(self.netlist).read_text(errors="replace"))
        if "gain0" not in self.ports.get("detector", []):
            raise BenchError("the detector has no gain code")

    def deck(self, name, band, body, stop, vectors):
        vdd = self.vdd
        lines = [
            f"* quietsample-pll detector bench, {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            kit_cell_include(),
            "",
            "* supply, ring band and control",
            f"vsupply vdd 0 {vdd:g}",
            f"ven en 0 {vdd:g}",
            f"vring vring 0 {RING_CONTROL:g}",
        ]
        lines += [f"vband{k} band{k} 0 {band[k]}" for k in range(3)]
        lines += [
            "",
            "* bias and ring",
            instance(self.ports, "bias", "bias", {
                "vdd": "vdd", "vss": "0", "en": "en", "ref": "ref_buf", "nbias": "nbias",
                "pbias": "pbias", "islew": "islew", "vmid": "vmid", "vcal": "vcal"}),
            instance(self.ports, "ring", "ring", {
                "vdd": "vdd", "vss": "0", "vctrl": "vring", "band0": "band0", "band1": "band1",
                "band2": "band2", "nbias": "nbias", "islew": "islew", "vhold": "0", "ph_s": "ph_s",
                "ph_d": "ph_d", "ph_o": "ph_o"}),
            "xdivload ph_d 0 0 vdd vdd div_in sky130_fd_sc_hd__inv_1",
            "xoutload ph_o 0 0 vdd vdd out_in sky130_fd_sc_hd__inv_4",
            "",
            *body,
            "",
            f".ic v(xring.n1)=0 v(xring.n2)={vdd:g}",
            ".options method=trap",
            ".control",
            "set num_threads=1",
            f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
            f"wrdata {name}.dat " + " ".join(v if v.startswith("i(") else f"v({v})" for v in vectors),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def simulate(self, name, text, vectors, stop):
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.dat"
        report = self.folder / f"{name}.log"
        deck.write_text(text)
        if data.exists():
            data.unlink()
        with open(report, "w") as out:
            code = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                  stdout=out, stderr=subprocess.STDOUT).returncode
        if code != 0 or not data.exists():
            raise BenchError(f"ngspice failed on {deck} (see {report})")
        time, values = edges.read_waveforms(data)
        if values.shape[1] != len(vectors):
            raise BenchError(f"{data}: {values.shape[1]} vectors, expected {len(vectors)}")
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name} stopped at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
        return time, dict(zip(vectors, values.T))

    # ring alone

    def band_frequencies(self):
        starts = [k * BAND_DWELL for k in range(8)]
        stop = 8 * BAND_DWELL
        band = [steps([(start, bits(code, 3)[k]) for code, start in enumerate(starts)], self.vdd)
                for k in range(3)]
        body = ["* reference held low", "vref ref_src 0 0",
                "xrefbuf ref_src 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4"]
        time, waves = self.simulate("bands", self.deck("bands", band, body, stop, ["ph_s"]), ["ph_s"], stop)
        falls = edges.crossings(time, waves["ph_s"], self.vdd / 2, "fall")
        frequencies = []
        for start in starts:
            window = falls[(falls > start + BAND_DWELL - BAND_TAIL) & (falls <= start + BAND_DWELL)]
            if len(window) < 3:
                raise BenchError(f"{len(window)} ring edges in the band step at {start * 1e9:.0f} ns")
            frequencies.append((len(window) - 1) / (window[-1] - window[0]))
        return np.array(frequencies)

    def static_band(self, band):
        return [f"{self.vdd * bit:g}" for bit in bits(band, 3)]

    # ring with the sampling path

    def sampling_run(self, name, band, plan, stop):
        """Ring, pulse generator and detector over reference edges with their codes.

        plan holds one (edge time, gain code, ratio) per reference cycle. Codes change
        10 ns after the edge before the cycle that uses them, while the gate is off.
        """
        vdd = self.vdd
        changes = [(0.0, plan[0][1], plan[0][2])]
        for (start, code, ratio) in plan[1:]:
            changes.append((start - REFERENCE_PERIOD / 2, code, ratio))
        gain = [steps([(t, bits(code, 4)[k]) for t, code, _ in changes], vdd) for k in range(4)]
        nsel = [steps([(t, bits(ratio - 16, 3)[k]) for t, _, ratio in changes], vdd) for k in range(3)]
        gate_k = bits(GATE_CYCLES - 1, 2)
        body = [
            "* reference through a kit buffer",
            f"vref ref_src 0 {reference_points([start for start, _, _ in plan], vdd)}",
            "xrefbuf ref_src 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4",
            "",
            "* codes of the logic",
            f"vssen ss_en 0 {vdd:g}",
        ]
        body += [f"vgatek{k} gate_k{k} 0 {vdd * gate_k[k]:g}" for k in range(2)]
        body += [f"vnsel{k} nsel{k} 0 {nsel[k]}" for k in range(3)]
        body += [f"vgain{k} gain{k} 0 {gain[k]}" for k in range(4)]
        body += [
            "",
            "* pulse generator and detector, its output held at the ring's control level",
            instance(self.ports, "pulsegen", "pulse", {
                "vdd": "vdd", "vss": "0", "ref": "ref_buf", "ph_d": "ph_d", "gate_k0": "gate_k0",
                "gate_k1": "gate_k1", "ss_en": "ss_en", "samp": "samp", "gate": "gate"}),
            f"vdetector vdd_detector 0 {vdd:g}",
            instance(self.ports, "detector", "detector", {
                "vdd": "vdd_detector", "vss": "0", "ph_s": "ph_s", "samp": "samp", "gate": "gate",
                "nbias": "nbias", "nsel0": "nsel0", "nsel1": "nsel1", "nsel2": "nsel2",
                "gain0": "gain0", "gain1": "gain1", "gain2": "gain2", "gain3": "gain3",
                "vctrl": "vctrl", "inwin": "inwin"}),
            f"vvctrl vctrl 0 {RING_CONTROL:g}",
            "xinwinload inwin 0 0 vdd vdd inwin_b sky130_fd_sc_hd__inv_1",
        ]
        text = self.deck(name, self.static_band(band), body, stop, VECTORS)
        return self.simulate(name, text, VECTORS, stop)


def cycle_figures(time, waves, vdd, count):
    """Offset, held difference, charge, gate time and inwin of each reference cycle.

    A run has one trailing sample after its last cycle, because inwin is registered
    as the next sample starts.
    """
    half = vdd / 2
    samples = edges.crossings(time, waves["samp"], half, "fall")
    if len(samples) != count + 1:
        raise BenchError(f"{len(samples)} sampling instants, expected {count} and a trailing one")
    if time[-1] < samples[-1] + INWIN_AFTER:
        raise BenchError("the run ends before inwin of its last cycle is registered")
    gate_rises = edges.crossings(time, waves["gate"], half, "rise")
    gate_falls = edges.crossings(time, waves["gate"], half, "fall")
    ring_falls = edges.crossings(time, waves["ph_s"], half, "fall")
    held = waves["xdetector.vmain"] - waves["xdetector.vdum"]
    cycles = []
    for k, sample in enumerate(samples[:-1]):
        end = samples[k + 1]
        rise = gate_rises[(gate_rises > sample) & (gate_rises < end)]
        fall = gate_falls[(gate_falls > sample) & (gate_falls < end)]
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            raise BenchError(f"cycle {k}: no single gate pulse after the sample")
        near = ring_falls[np.abs(ring_falls - sample) < EDGE_SEARCH]
        if len(near) == 0:
            raise BenchError(f"cycle {k}: no ring edge within {EDGE_SEARCH * 1e12:.0f} ps of the sample")
        edge = near[np.argmin(np.abs(near - sample))]
        window = (time >= rise[0]) & (time <= fall[0])
        charge_window = (time >= sample + CHARGE_START) & (time <= end + CHARGE_START)
        if np.count_nonzero(window) < 3 or np.count_nonzero(charge_window) < 3:
            raise BenchError(f"cycle {k}: too few points in the gate or the cycle")
        cycles.append({
            "sample": float(sample),
            "offset": float(edge - sample),
            "held": float(np.mean(held[window])),
            "gate_time": float(fall[0] - rise[0]),
            "charge": float(np.trapezoid(waves["i(vvctrl)"][charge_window], time[charge_window])),
            "supply": -float(np.trapezoid(waves["i(vdetector)"][charge_window], time[charge_window])),
            "inwin": float(np.interp(end + INWIN_AFTER, time, waves["inwin"])) / vdd,
        })
    return cycles


def trailing_run(corner, name, band, plan, spacing, pulse_delay):
    """Sampling run with one trailing reference edge, and the figures of its planned cycles."""
    last = plan[-1]
    trailing = (last[0] + spacing, last[1], last[2])
    stop = trailing[0] + pulse_delay + INWIN_AFTER + 0.5e-9
    time, waves = corner.sampling_run(name, band, plan + [trailing], stop)
    return time, waves, cycle_figures(time, waves, corner.vdd, len(plan))


def line(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) <= 0:
        raise BenchError(f"{what}: needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def linear_cycles(cycles, limit=LINEAR_FIT):
    """Cycles whose held difference lies in the pair's linear range."""
    return [c for c in cycles if abs(c["held"]) < limit]


def gains(cycles, what):
    """Charge gain, charge at zero held difference and gm from kept cycles in the linear range."""
    cycles = linear_cycles(cycles)
    held = [c["held"] for c in cycles]
    slope, intercept = line(held, [c["charge"] for c in cycles], what)
    gate_time = float(np.mean([c["gate_time"] for c in cycles]))
    return {"charge_gain": slope, "charge_zero": intercept, "gm": slope / gate_time}


def memory_alpha(levels, least_step=MEMORY_STEP):
    """Fraction of the previous held level that the first sample of a level keeps.

    levels is a list of held-difference lists, one per level in run order, each
    starting with the first cycle at that level. A level's settled value is the
    mean of its last cycles.
    """
    estimates = []
    for before, after in zip(levels, levels[1:]):
        if len(before) < 2 or len(after) < 3:
            continue
        previous = before[-1]
        settled = float(np.mean(after[2:]))
        step = previous - settled
        if abs(step) >= least_step:
            estimates.append((after[0] - settled) / step)
    if not estimates:
        raise BenchError("no level step large enough to read the hold's memory")
    return float(np.mean(estimates))


def window_thresholds(held, inwin):
    """Upper and lower inwin thresholds from single cycles, each the midpoint of its bracket."""
    held = np.asarray(held, dtype=float)
    high = np.asarray(inwin, dtype=float) > 0.5
    thresholds = {}
    for side, sign in (("upper", 1), ("lower", -1)):
        mine = sign * held > 0
        inside = sign * held[mine & high]
        outside = sign * held[mine & ~high]
        if len(inside) == 0 or len(outside) == 0:
            raise BenchError(f"the {side} threshold is not bracketed")
        last_in, first_out = inside.max(), outside.min()
        if first_out <= last_in:
            raise BenchError(f"inwin is not monotonic on the {side} side")
        thresholds[side] = sign * (last_in + first_out) / 2
    return thresholds["upper"], thresholds["lower"]


def flatness(gm_by_ratio):
    """Largest deviation of gm x k/N from its mean over the ratios, in percent."""
    scaled = np.array([gm / ratio for ratio, gm in gm_by_ratio.items()])
    if len(scaled) < 2 or np.any(scaled <= 0):
        raise BenchError("gm flatness needs two positive ratios")
    return float(np.max(np.abs(scaled / scaled.mean() - 1)) * 100)


def interpolate_offset(offsets, held, target, fallback_gain):
    """Offset for a target held difference from a sweep, extended with the centre gain."""
    order = np.argsort(held)
    held = np.asarray(held)[order]
    offsets = np.asarray(offsets)[order]
    if held[0] <= target <= held[-1]:
        return float(np.interp(target, held, offsets))
    end = 0 if target < held[0] else -1
    return float(offsets[end] + (target - held[end]) / fallback_gain)


def choose_band(frequencies):
    band = int(np.argmin(np.abs(frequencies - TARGET_FREQUENCY)))
    if not 0.8e9 <= frequencies[band] <= 1.0e9:
        raise BenchError(f"no band within 0.8 to 1.0 GHz at {RING_CONTROL} V")
    return band


def main():
    corner = Corner()
    vdd = corner.vdd

    # pick the band nearest 0.9 GHz
    log("ring frequency of every band")
    frequencies = corner.band_frequencies()
    band = choose_band(frequencies)
    log(f"  band {band} at {frequencies[band] / 1e9:.4f} GHz")

    # ring edges and pulse delay from one reference edge
    log("ring edges and the pulse delay")
    time, waves = corner.sampling_run("phase", band, [(PHASE_EDGE, CENTRE_CODE, RATIO)], PHASE_EDGE + 3e-9)
    samples = edges.crossings(time, waves["samp"], vdd / 2, "fall")
    if len(samples) != 1:
        raise BenchError(f"{len(samples)} sampling instants in the phase run")
    pulse_delay = float(samples[0] - PHASE_EDGE)
    falls = edges.crossings(time, waves["ph_s"], vdd / 2, "fall")
    falls = falls[(falls > PHASE_EDGE - PHASE_TAIL) & (falls < PHASE_EDGE)]
    if len(falls) < 10:
        raise BenchError(f"{len(falls)} ring edges before the phase run's reference edge")
    period = float(np.mean(np.diff(falls)))
    anchor = float(falls[-1])
    log(f"  ring period {period * 1e12:.2f} ps, pulse delay {pulse_delay * 1e12:.1f} ps")

    def predicted_edge(cycle_time):
        return anchor + np.ceil((cycle_time - anchor) / period) * period

    # The held-difference zero lies a fixed share of the pulse delay after the sampling edge.
    guess = ZERO_DELAY_RATIO * pulse_delay
    sweep = []
    for k, offset in enumerate(SWEEP_OFFSETS):
        sample = predicted_edge(FIRST_EDGE + k * RATIO * period) - guess - offset
        sweep.append((sample - pulse_delay, CENTRE_CODE, RATIO))
    log(f"sweep of {len(sweep)} cycles about the expected zero")
    time, waves, cycles = trailing_run(corner, "sweep", band, sweep, RATIO * period, pulse_delay)
    for c in cycles:
        log(f"  offset {c['offset'] * 1e12:7.1f} ps  held {c['held'] * 1e3:8.1f} mV  charge {c['charge'] * 1e15:7.3f} fC")
    samples = np.array([c["sample"] for c in cycles])
    pulse_delay = float(np.mean(samples - np.array([start for start, _, _ in sweep])))

    # zero and gain from the sweep's linear cycles
    offsets = [c["offset"] for c in cycles]
    held = [c["held"] for c in cycles]
    linear = [k for k, h in enumerate(held) if abs(h) < LINEAR_HELD]
    if len(linear) < 2:
        raise BenchError("fewer than two sweep cycles in the linear range")
    sweep_gain, sweep_zero = line([offsets[k] for k in linear], [held[k] for k in linear], "sweep")
    if sweep_gain <= 0:
        raise BenchError("the held difference falls with the offset")
    zero = -sweep_zero / sweep_gain
    step = GAIN_STEP / sweep_gain
    log(f"  zero near {zero * 1e12:.1f} ps, {sweep_gain * 1e-9:.2f} mV/ps")

    # ring advance over a reference cycle, from the last cycles at one offset
    # The sampler's kick on the ring follows the change of held level from the cycle
    # before, so only cycles that repeat an offset give the advance of a steady level.
    ring_falls = edges.crossings(time, waves["ph_s"], vdd / 2, "fall")
    spans = []
    for c in cycles[-SETTLED_SWEEP:]:
        index = int(np.argmin(np.abs(ring_falls - (c["sample"] + c["offset"]))))
        if index + RATIO >= len(ring_falls):
            raise BenchError("the sweep run ends before its last cycle's ring edges")
        spans.append(ring_falls[index + RATIO] - ring_falls[index])
    advance = float(np.mean(spans))
    log(f"  ring advance {advance * 1e9:.4f} ns a cycle")

    # levels of the main run after the repeated sweep
    plan = list(sweep)
    levels = []
    last = cycles[-1]
    edge = last["sample"] + last["offset"] + advance

    def add(offset, code, ratio, count, role):
        nonlocal edge
        first = len(plan)
        for _ in range(count):
            plan.append((edge - offset - pulse_delay, code, ratio))
            edge += advance
        levels.append((role, list(range(first, len(plan)))))

    for offset, role in ((zero, "centre"), (zero - step, "low"), (zero + step, "high")):
        add(offset, CENTRE_CODE, RATIO, LEVEL_CYCLES, role)

    # The first cycle after a change of code or ratio only settles the units.
    for code, ratio in CODE_CASES:
        add(zero - step, code, ratio, 2, f"code{code}_n{ratio}")
        add(zero + step, code, ratio, 1, f"code{code}_n{ratio}")
    for target in WINDOW_TARGETS:
        add(interpolate_offset(offsets, held, target, sweep_gain), CENTRE_CODE, RATIO, 1, "window")
    period = advance / RATIO
    log(f"main run, {len(plan)} reference cycles")
    time, waves, cycles = trailing_run(corner, "main", band, plan, advance, pulse_delay)
    for k, c in enumerate(cycles):
        log(f"  cycle {k:2d} code {plan[k][1]:2d} N {plan[k][2]}  offset {c['offset'] * 1e12:7.1f} ps  "
            f"held {c['held'] * 1e3:8.1f} mV  charge {c['charge'] * 1e15:7.3f} fC  inwin {c['inwin']:.2f}")

    figures = {"band": band, "ring_frequency_ghz": 1e-9 / period, "pulse_delay_ps": pulse_delay * 1e12}
    missing = []

    def section(name, work):
        # A section that cannot be measured leaves its figures out, so their rows fail.
        try:
            figures.update(work())
        except BenchError as error:
            log(f"  {name} not measured: {error}")
            missing.append(name)

    def centre_figures():
        kept = [cycles[k] for _, members in levels[:3] for k in members[-KEPT_CYCLES:]]
        linear = linear_cycles(kept)
        held_gain, held_zero = line([c["offset"] for c in linear], [c["held"] for c in linear], "held gain")
        result = gains(kept, "centre code")
        return {
            "held_gain_mv_per_ps": held_gain * 1e-9,
            "lock_offset_ps": -held_zero / held_gain * 1e12,
            "charge_gain_fc_per_v": result["charge_gain"] * 1e15,
            "charge_zero_fc": result["charge_zero"] * 1e15,
            "gm_ua_per_v": result["gm"] * 1e6,
            "gate_time_ns": float(np.mean([c["gate_time"] for c in kept])) * 1e9,
            "supply_ua": float(np.mean([c["supply"] for c in kept])) / advance * 1e6,
            "inwin_zero": float(min(cycles[k]["inwin"] for k in levels[0][1][-KEPT_CYCLES:])),
        }

    def memory_figures():
        return {"alpha_hold": memory_alpha([[cycles[k]["held"] for k in members] for _, members in levels[:3]])}

    def case_figures(code, ratio):
        members = [k for role, ks in levels if role == f"code{code}_n{ratio}" for k in ks[-1:]]
        result = gains([cycles[k] for k in members], f"code {code}, N = {ratio}")
        return {f"charge_zero_fc_code{code}_n{ratio}": result["charge_zero"] * 1e15,
                f"gm_ua_per_v_code{code}_n{ratio}": result["gm"] * 1e6}

    def flatness_figures():
        gm_by_ratio = {}
        for ratio, name in ((16, "gm_ua_per_v_code8_n16"), (RATIO, "gm_ua_per_v"), (20, "gm_ua_per_v_code8_n20")):
            if name not in figures:
                raise BenchError(f"no gm at N = {ratio}")
            gm_by_ratio[ratio] = figures[name]
        return {"gm_flatness_pct": flatness(gm_by_ratio)}

    def window_figures():
        window = [cycles[k] for role, ks in levels if role == "window" for k in ks]
        upper, lower = window_thresholds([c["held"] for c in window], [c["inwin"] for c in window])
        return {"window_upper_v": upper, "window_lower_v": lower}

    section("centre code", centre_figures)
    section("hold memory", memory_figures)
    for code, ratio in CODE_CASES:
        section(f"code {code} at N = {ratio}", lambda code=code, ratio=ratio: case_figures(code, ratio))
    section("gm over N", flatness_figures)
    section("window", window_figures)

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
