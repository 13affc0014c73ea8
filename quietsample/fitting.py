"""Block measurements and fits of the loop model at one corner"""

import json
import os
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from quietsample import agreement, behavioural, blocks, calibration, helpers
from quietsample import loop_model as lm

RATIOS = (16, 18, 20)
CENTRE_RATIO = 18
STEP_LEAD = 30e-12
# The behavioural ring's unwrapped phase loses the solver's time step after about 3000 cycles,
# so the step run stays at the deck's own 2.5 us.
STEP_RUN = 2.5e-6
OFFSET_CHARGE = 0.05e-15
# runs at once, one ngspice thread each (JOBS in the environment)
PARALLEL_RUNS = max(1, int(os.environ.get("JOBS", "2")))
RING_PARAMETERS = ("f0", "kvco", "kvco2", "kvco3", "kvco4")


def say(text):
    print(text, flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def choose_bands(bench, ratios=RATIOS):
    """Ring frequency of every band at vmid, and the band that the logic's search picks for
    each ratio."""
    at_vmid, vmid = bench.bands_at_vmid()
    say(f"# vmid {vmid:.4f} V, band frequencies at vmid (GHz): " +
        ", ".join(f"{b}: {f / 1e9:.4f}" for b, f in sorted(at_vmid.items())))
    chosen = {}
    for ratio in ratios:
        band, counts = lm.search_band(lambda b: at_vmid[b], ratio)
        chosen[ratio] = band
        say(f"# N = {ratio}: band {band}, search counts " +
            ", ".join(f"{b}: {c}" for b, c in sorted(counts.items())))
    return vmid, chosen, at_vmid


def fit_sweep(band, sweep):
    """Tuning curve of a band from its vctrl sweep."""
    levels, frequencies = sweep
    curve = lm.TuningCurve.fit(band, levels, frequencies)
    say(f"# band {band}: " + ", ".join(f"{v:.3f} V {f / 1e9:.4f}" for v, f in zip(levels, frequencies)) +
        f" GHz, fit within {curve.worst_residual * 100:.3f} %")
    return curve


def lock_point(curve, ratio):
    """vctrl at which a band's curve runs at N x 50 MHz."""
    vctrl = curve.vctrl_for(ratio * blocks.REFERENCE_FREQUENCY)
    say(f"# N = {ratio}: lock at vctrl {vctrl:.4f} V, Kvco {curve.kvco(vctrl) / 1e6:.1f} MHz/V")
    return vctrl


def calibrate(curve, vmid):
    """Gain code that the logic would set from the counted Kvco."""
    counts = [calibration.window_count(float(curve(v))) for v in (vmid, vmid + calibration.CALIBRATION_STEP)]
    try:
        setting = calibration.gain_code(*counts)
    except calibration.CalibrationError as error:
        say(f"# gain calibration in band {curve.band} rejected: {error}")
        return None
    say(f"# band {curve.band}: counts {counts[0]} and {counts[1]}, counted Kvco "
        f"{setting.kvco / 1e6:.0f} MHz/V, gain code {setting.code}"
        + (" (clamped)" if setting.clamped else ""))
    return setting


def measure_filter(bench):
    frequencies, impedance = bench.filter_impedance()
    resistance, c1, c2, worst = lm.fit_filter(frequencies, impedance)
    say(f"# filter: R {resistance / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, "
        f"fit within {worst * 100:.2f} %")
    return resistance, c1, c2


def measure_detector(bench, ratio, band, vctrl, setting):
    """Detector gains, memory and offset charge in steady state at one ratio."""
    code = setting.code if (setting and bench.detector_has_gain) else None
    gains = bench.detector_gains(band, ratio, vctrl, code)
    gains["gm"] = gains["charge_gain"] * ratio * blocks.REFERENCE_FREQUENCY / blocks.GATE_CYCLES
    gains["source"] = "steady"
    say(f"# N = {ratio}: held gain {gains['held_gain'] * 1e-9:.2f} mV/ps, charge "
        f"{gains['charge_gain'] * 1e15:.3f} fC/V, gm {gains['gm'] * 1e6:.3f} uA/V, memory alpha "
        f"{gains['alpha']:.3f}, charge at zero held {gains['charge_at_zero'] * 1e15:.3f} fC, held zero "
        f"{gains['lock_offset'] * 1e12:.1f} ps and charge zero {gains['charge_zero_offset'] * 1e12:.1f} ps "
        f"before the ph_d rise, {gains['samples']} kept cycles, fit within "
        f"{gains['fit_residual'] * 1e3:.1f} mV rms")
    if abs(gains["charge_at_zero"]) > OFFSET_CHARGE:
        shift = gains["charge_zero_offset"] - gains["lock_offset"]
        say(f"# N = {ratio}: the charge at zero held difference is over {OFFSET_CHARGE * 1e15:.2f} fC, so "
            f"the loop locks {shift * 1e12:.1f} ps from the held zero")
    return gains


def probe_detector(bench, ratio, band, vctrl, setting):
    """ph_s slope at the predicted zero of another ratio, from its two-sample probe."""
    code = setting.code if (setting and bench.detector_has_gain) else None
    return bench.detector_probe(band, ratio, vctrl, code)


def scaled_gains(steady, probe, ratio):
    """Gains of a probed ratio from the steady ratio's, scaled by the ph_s slope.

    The steady held gain follows the ph_s slope at the crossing, because the hold
    samples at its bottom plate. The charge gain is kept, because the
    transconductor's current follows N/16 while its gate lasts k ring periods.
    """
    if steady["ph_s_slope"] <= 0 or probe["slope"] <= 0:
        raise ValueError("ph_s slope must be positive")
    gains = dict(steady)
    gains["held_gain"] = steady["held_gain"] * probe["slope"] / steady["ph_s_slope"]
    gains["ph_s_slope"] = probe["slope"]
    gains["pulse_delay"] = probe["pulse_delay"]
    gains["gm"] = steady["charge_gain"] * ratio * blocks.REFERENCE_FREQUENCY / blocks.GATE_CYCLES
    gains["source"] = f"scaled from N = {CENTRE_RATIO}"
    return gains


def measure_helpers(bench):
    """Pump, preset follower, window and wide-flag figures that the cold start takes."""
    figures = helpers.measure_static(bench)
    figures.update(helpers.measure_wide(bench))
    say(f"# pump {figures['pump_up'] * 1e6:.2f} uA up, {figures['pump_down'] * 1e6:.2f} uA down; "
        f"vwin trips {figures['vlow']:.4f} and {figures['vhigh']:.4f} V; wide threshold "
        f"{figures['wide_lead'] * 1e12:.0f} ps leading, {figures['wide_lag'] * 1e12:.0f} ps lagging")
    for target in ("mid", "cal"):
        for node in ("vctrl", "nz"):
            follower = figures[f"follower_{target}_{node}"]
            limit = (f"limit {follower['limit'] * 1e6:.1f} uA" if follower["limit"] < helpers.LARGE_CURRENT
                     else "no limit seen from 0 V")
            say(f"# preset follower towards v{target} on {node}: target {follower['target']:.4f} V, "
                f"{follower['conductance'] * 1e3:.3f} mS, {limit}")
    say(f"# vcal offset {figures['vcal_offset'] * 1e3:.1f} mV above the preset level "
        f"{figures['preset_level']:.4f} V")
    return figures


def overshoot_pct(errors):
    errors = np.asarray(errors)
    return float(max(0.0, -np.min(errors * np.sign(errors[0]))) / abs(errors[0]) * 100)


@dataclass
class Measured:
    """Block figures of one corner, shared by every model step."""

    corner: blocks.Corner
    vmid: float
    chosen: dict
    curves: dict
    lock: dict
    ends: list
    settings: dict
    filter: tuple
    detector: dict
    at_vmid: dict
    detector_has_gain: bool
    helpers: dict = field(default_factory=dict)
    cases: list = field(default_factory=list)
    beside: object = None


def measure(bench, ratios=RATIOS, helper_blocks=True, beside=None):
    """Ring, filter and detector at the corner, for ratios that hold the centre ratio.

    beside, a function of the chosen bands, their tuning curves, the lock points and the
    gain settings, runs in the pool of the detector, filter and helper runs once the ring
    is measured, so that a bench's own runs that need only the ring go on while the
    detector's steady runs follow each other. Its result is the Measured's beside.
    """
    if CENTRE_RATIO not in ratios:
        raise ValueError(f"the measured ratios {ratios} leave out N = {CENTRE_RATIO}")
    corner = bench.corner

    # The centre ratio's band is swept first, and the detector's steady runs, the longest
    # chain of runs, start as soon as its lock point is known; the other bands are swept
    # beside them. A steady run costs about two CPU minutes, so the other ratios scale the
    # centre ratio's gains by their own ph_s slope.
    vmid, chosen, at_vmid = choose_bands(bench, ratios)
    centre_band = chosen[CENTRE_RATIO]
    others = sorted(set(chosen.values()) - {centre_band})
    curves, lock, settings = {}, {}, {}
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        sweeps = {band: pool.submit(bench.vctrl_sweep, band)
                  for band in [centre_band] + others[:PARALLEL_RUNS - 1]}
        curves[centre_band] = fit_sweep(centre_band, sweeps[centre_band].result())
        lock[CENTRE_RATIO] = lock_point(curves[centre_band], CENTRE_RATIO)
        settings[CENTRE_RATIO] = calibrate(curves[centre_band], vmid)
        steady_run = pool.submit(measure_detector, bench, CENTRE_RATIO, centre_band,
                                 lock[CENTRE_RATIO], settings[CENTRE_RATIO])
        sweeps.update({band: pool.submit(bench.vctrl_sweep, band) for band in others[PARALLEL_RUNS - 1:]})
        for band in others:
            curves[band] = fit_sweep(band, sweeps[band].result())
        for ratio in ratios:
            if ratio != CENTRE_RATIO:
                lock[ratio] = lock_point(curves[chosen[ratio]], ratio)
                settings[ratio] = calibrate(curves[chosen[ratio]], vmid)
        centre = curves[centre_band]
        ends = centre.middle_third()
        say(f"# band {centre.band} middle third: " + ", ".join(
            f"{v:.4f} V Kvco {centre.kvco(v) / 1e6:.1f} MHz/V" for v in ends))

        # filter and detector, steady at the centre ratio and probed at the others
        probe_runs = {ratio: pool.submit(probe_detector, bench, ratio, chosen[ratio], lock[ratio],
                                         settings[ratio]) for ratio in ratios if ratio != CENTRE_RATIO}
        filter_run = pool.submit(measure_filter, bench)
        helper_run = pool.submit(measure_helpers, bench) if helper_blocks else None
        beside_run = pool.submit(beside, chosen, curves, lock, settings) if beside else None
        detector = {CENTRE_RATIO: steady_run.result()}
        for ratio, run in probe_runs.items():
            detector[ratio] = scaled_gains(detector[CENTRE_RATIO], run.result(), ratio)
            say(f"# N = {ratio}: held gain {detector[ratio]['held_gain'] * 1e-9:.2f} mV/ps from the ph_s "
                f"slope, gm {detector[ratio]['gm'] * 1e6:.3f} uA/V, {detector[ratio]['source']}")
        filter_values = filter_run.result()
        helper_values = helper_run.result() if helper_blocks else {}
        beside_value = beside_run.result() if beside else None
    say(f"# block measurements: {bench.runs} ngspice runs, {cpu_minutes():.2f} CPU minutes so far")
    return Measured(corner, vmid, chosen, curves, lock, ends, settings, filter_values, detector,
                    at_vmid, bench.detector_has_gain, helper_values, beside=beside_value)


def write_fitted(measured):
    """Fitted ring, filter and detector parameters into the run folder."""
    resistance, c1, c2 = measured.filter
    fitted = {
        "corner": measured.corner.name,
        "source": "model bench, schematic blocks",
        "vmid": measured.vmid,
        "filter": {"r": resistance, "c1": c1, "c2": c2},
        "ring": {},
        "detector": {str(ratio): values for ratio, values in measured.detector.items()},
        "gain_code": {str(ratio): (setting.code if setting else None)
                      for ratio, setting in measured.settings.items()},
    }
    for ratio in measured.chosen:
        curve = measured.curves[measured.chosen[ratio]]
        coefficients = map(float, curve.about(measured.lock[ratio]))
        fitted["ring"][str(ratio)] = dict(zip(RING_PARAMETERS, coefficients),
                                          band=measured.chosen[ratio], v0=measured.lock[ratio])
    path = measured.corner.folder / "fitted.json"
    path.write_text(json.dumps(fitted, indent=2) + "\n")
    say(f"# fitted parameters in {path}")


def linear_loop(measured):
    """Bandwidth and margin of every case, one row line per case."""
    resistance, c1, c2 = measured.filter
    centre = measured.curves[measured.chosen[CENTRE_RATIO]]
    for ratio in RATIOS:
        curve = measured.curves[measured.chosen[ratio]]
        gains = measured.detector[ratio]
        measured.cases.append(lm.LoopCase(f"N = {ratio}", ratio, float(curve.kvco(measured.lock[ratio])),
                                          gains["held_gain"], gains["charge_gain"], resistance, c1, c2,
                                          gains["alpha"]))
    gains = measured.detector[CENTRE_RATIO]
    for label, vctrl in zip(("low", "high"), measured.ends):
        measured.cases.append(lm.LoopCase(f"N = {CENTRE_RATIO}, {label} end of the middle third",
                                          CENTRE_RATIO, float(centre.kvco(vctrl)), gains["held_gain"],
                                          gains["charge_gain"], resistance, c1, c2, gains["alpha"]))

    # print each case
    for case in measured.cases:
        figures = lm.loop_figures(case)
        say(f"# {case.name}: Kvco {case.kvco / 1e6:.1f} MHz/V, Kd {case.detector_gain * 1e6:.4f} uA/rad, "
            f"crossover {figures['crossover_mhz']:.3f} MHz, peaking {figures['peaking_db']:.2f} dB, "
            f"zero {figures['zero_mhz']:.3f} MHz, pole {figures['pole_mhz']:.2f} MHz")
        say(f"bandwidth_mhz = {figures['bandwidth_mhz']:.4f}")
        say(f"phase_margin_deg = {figures['phase_margin_deg']:.2f}")
    say("# loop gain over the cases: " + ", ".join(f"{case.loop_gain:.4g}" for case in measured.cases)
        + " rad/s2")
    say(f"loop_gain_spread = {lm.gain_spread(measured.cases):.3f}")


def behavioural_step(measured):
    """Step response of the fitted behavioural loop against the linear loop."""
    index = RATIOS.index(CENTRE_RATIO)
    case = measured.cases[index]
    vlock = measured.lock[CENTRE_RATIO]
    gains = measured.detector[CENTRE_RATIO]
    coefficients = measured.curves[measured.chosen[CENTRE_RATIO]].about(vlock)
    gm = gains["charge_gain"] * case.output_frequency / blocks.GATE_CYCLES
    overrides = dict(zip(RING_PARAMETERS, map(float, coefficients)))
    overrides.update({
        "n": case.ratio, "v0": vlock, "slope": gains["held_gain"],
        "gmscale": gm / (1.6e-6 * case.ratio / 16), "k": blocks.GATE_CYCLES,
        "r": case.resistance, "c1": case.c1, "c2": case.c2, "lead": STEP_LEAD, "tstop": STEP_RUN,
        "alpha": gains["alpha"], "qoffset": gains["charge_at_zero"],
    })

    # run the behavioural loop, then the linear loop from its first sample
    folder = measured.corner.folder / "behavioural"
    figures = behavioural.run(folder, overrides, log=say)
    trajectory = np.loadtxt(folder / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    times, errors = trajectory[:, 0], trajectory[:, 2]
    linear_times, linear_errors = lm.step_trajectory(case, errors[0] * 1e-12, times[-1] - times[0])
    linear_errors = linear_errors * 1e12
    difference = agreement.step_error_pct(linear_times, linear_errors, times, errors)

    say(f"# behavioural step at N = {CENTRE_RATIO}: start {errors[0]:.1f} ps, overshoot "
        f"{overshoot_pct(errors):.1f} %, settled to 10 ps in {figures['settle_10ps_us']:.3f} us and to "
        f"2 ps in {figures['settle_2ps_us']:.3f} us, locked {figures['locked']:.0f}")
    say(f"# linear step at N = {CENTRE_RATIO}: overshoot {overshoot_pct(linear_errors):.1f} %")
    say(f"linear_step_difference_pct = {difference:.2f}")
    say(f"behavioural_locked = {figures['locked']:.0f}")
