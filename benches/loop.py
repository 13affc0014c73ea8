"""Whole loop at one corner, in the two-run form"""

import argparse
import os
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quietsample import agreement, behavioural, blocks, edges, fitting, lock  # noqa: E402
from quietsample import transistor_loop as tl  # noqa: E402

# The settling run's final lock point lies up to 10 ps before its charge zero (ss_hot), so the
# run starts 27 ps late of the charge zero to keep its start within 20 to 40 ps of lock.
START_ERROR = 27e-12
IN_LOCK_ERROR = 10e-12
TRANSISTOR_CYCLES = 10
# The ten cycles end a quarter of a reference period after their last sample, which leaves
# the clk_out edges around it.
TRANSISTOR_TAIL = 0.25
# The settling run took up to 1.8 CPU seconds per simulated nanosecond on a loaded CI machine,
# so it is capped at 0.9 us to stay within the 30-minute rule. Runs that lock stop at 0.6 us.
LONGEST_RUN = 0.9e-6
FIRST_CHECK = 0.5e-6
CHECK_STEP = 0.05e-6
SETTLING_MARGIN = 0.4e-6
MODEL_RUN = 1.0e-6
HELD_GAIN_MATCH = 0.10
SLOPE_FITS = 2
INWIN_READ_AFTER = 10e-9
SLOPE_SPAN = 20e-12
JOBS = max(1, int(os.environ.get("JOBS", "1")))


def say(text):
    print(text, flush=True)


def model_run(folder, measured, ratio, vctrl, held_gain, charge_gain, start, stop):
    """Behavioural loop with this corner's fitted blocks, started start late of its lock point.

    The detector's gains are those at the loop's own charge zero (charge_gain in C/s of
    offset), where the held difference sits far from zero and the transconductor's gain
    differs from the detector measurement's.

    The deck's preset counts the ring as leading and includes the sampler's lag, so the
    first run's start is read back and the run is repeated once with the lead corrected.
    """
    resistance, c1, c2 = measured.filter
    curve = measured.curves[measured.chosen[ratio]]
    gm = charge_gain / held_gain * ratio * blocks.REFERENCE_FREQUENCY / blocks.GATE_CYCLES
    overrides = dict(zip(fitting.RING_PARAMETERS, map(float, curve.about(vctrl))))
    overrides.update({
        "n": ratio, "v0": vctrl, "slope": held_gain, "gmscale": gm / (1.6e-6 * ratio / 16),
        "k": blocks.GATE_CYCLES, "r": resistance, "c1": c1, "c2": c2, "tstop": stop,
    })
    parameters = behavioural.deck_parameters(behavioural.DECK.read_text())
    lead = -start - parameters["ron"] * parameters["chold"]
    for _ in range(2):
        overrides["lead"] = lead
        figures = behavioural.run(folder, overrides, log=say)
        trajectory = np.loadtxt(Path(folder) / "phase_error.csv", delimiter=",", skiprows=1,
                                ndmin=2)
        lead += trajectory[0, 2] * 1e-12 - start
    return figures, trajectory


def inwin_high(time, waves, vdd, cycles):
    """Reference cycles of the last ones in which inwin read high after the hold settled."""
    sampling = edges.crossings(time, waves["samp"], vdd / 2, "fall")
    reads = sampling[-cycles - 1:-1] + INWIN_READ_AFTER
    return int(np.sum(np.interp(reads, time, waves["inwin"]) > vdd / 2))


def transistor_presets(measured, ratio, code, capacitors):
    """Band, vctrl and phase of the transistor loop at its own charge zero."""
    loop = tl.Loop(ratio=ratio, log=say, gain_code=code, name="transistor")
    band = measured.chosen[ratio]
    at_vmid = loop.open_loop(band, tl.VMID)[0]
    say(f"# band {band} from the model's search, {at_vmid / 1e9:.4f} GHz at vmid in this deck")
    (vctrl, frequency, time, waves), kvco = loop.equilibrium(band, at_vmid)
    say(f"# equilibrium vctrl {vctrl:.4f} V at {frequency / 1e9:.6f} GHz, Kvco {kvco / 1e6:.0f} MHz/V")
    slope = edges.crossing_slope(time, waves["ph_s"], loop.vdd / 2, "fall", SLOPE_SPAN)
    say(f"# ph_s falls at {slope * 1e-9:.2f} mV/ps with the sampler open")
    delay, lock_point, held_gain, charge_gain = loop.charge_preset(
        band, vctrl, time, waves, IN_LOCK_ERROR, capacitors)
    say(f"# transistor charge zero {lock_point * 1e12:.1f} ps, held gain {held_gain * 1e-9:.2f} mV/ps, "
        f"charge gain {charge_gain * 1e3:.3f} fC/ps")
    return loop, band, vctrl, kvco, slope, delay, lock_point, held_gain, charge_gain


def settling_presets(measured, ratio, code, capacitors, band, slope, held_gain, guess):
    """Behavioural oscillator fitted at this corner, its slope fitted to the held gain.

    The charge zero search starts from guess, the transistor deck's own charge zero.
    """
    curve = measured.curves[band]
    vctrl = float(curve.vctrl_for(ratio * blocks.REFERENCE_FREQUENCY))
    model = tl.RingModel(dict(zip(fitting.RING_PARAMETERS, map(float, curve.about(vctrl)))),
                         vctrl, slope)
    for fit in range(SLOPE_FITS):
        loop = tl.Loop(ratio=ratio, log=say, gain_code=code, ring_model=model, name=f"settling{fit}")
        if fit == 0:
            # the edges of one open-loop run serve every slope, which moves no edge time
            _, time, waves = loop.open_loop(band, vctrl)
        delay, lock_point, model_held_gain, charge_gain = loop.charge_preset(
            band, vctrl, time, waves, START_ERROR, capacitors, guess=guess)
        mismatch = model_held_gain / held_gain - 1
        say(f"# settling deck, ph_s slope {model.slope * 1e-9:.2f} mV/ps: charge zero "
            f"{lock_point * 1e12:.1f} ps, held gain {model_held_gain * 1e-9:.2f} mV/ps, "
            f"{mismatch * 100:+.1f} % against the transistors'")
        if abs(mismatch) <= HELD_GAIN_MATCH or fit == SLOPE_FITS - 1:
            return loop, vctrl, delay, lock_point, model_held_gain, charge_gain, mismatch
        model = model.scaled(held_gain / model_held_gain)
        guess = lock_point


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=18)
    arguments = parser.parse_args()
    ratio = arguments.ratio

    # block measurements and fits of the model at this corner, at this ratio and the centre
    # The block measurements start as many ngspice runs at once as the bench's job count.
    fitting.PARALLEL_RUNS = JOBS
    corner = blocks.Corner.from_environment()
    ratios = tuple(sorted({ratio, fitting.CENTRE_RATIO}))
    measured = fitting.measure(blocks.Bench(corner, log=say), ratios=ratios, helper_blocks=False)
    fitting.write_fitted(measured)
    gains = measured.detector[ratio]
    setting = measured.settings[ratio]
    code = setting.code if (setting and measured.detector_has_gain) else tl.LoopSetting.gain_code
    say(f"# gain code {code}" + ("" if measured.detector_has_gain else
                                 " (the detector has no gain code, so it has no effect)"))
    _, c1, c2 = measured.filter
    capacitors = (c1, c2)

    # presets of the transistor loop
    transistors, band, vctrl, kvco, slope, delay, lock_point, held_gain, charge_gain = transistor_presets(
        measured, ratio, code, capacitors)

    # ten reference cycles on transistors, started in lock, beside the settling run where
    # the job count allows
    period = 1 / blocks.REFERENCE_FREQUENCY
    cycles = {}

    def transistor_cycles():
        try:
            cycles["run"] = transistors.closed(band, vctrl, delay,
                                               delay + (TRANSISTOR_CYCLES + TRANSISTOR_TAIL) * period)
        except Exception as error:  # reported after the join
            cycles["error"] = error

    beside = threading.Thread(target=transistor_cycles)
    if JOBS > 1:
        beside.start()
    else:
        transistor_cycles()

    # settling run, behavioural oscillator and divider, detector and filter on transistors
    (settling, settling_vctrl, settling_delay, settling_lock, settling_held, settling_charge_gain,
     mismatch) = settling_presets(
        measured, ratio, code, capacitors, band, slope, held_gain, lock_point)
    model_figures, _ = model_run(settling.env["folder"] / "model", measured, ratio, settling_vctrl,
                                 settling_held, settling_charge_gain, START_ERROR, LONGEST_RUN)
    settle = model_figures["settle_2ps_us"] * 1e-6
    say(f"# fitted model settles in {settle * 1e6:.3f} us")

    def settled(time, waves):
        try:
            figures = tl.lock_figures(time, waves, ratio, settling.vdd)
        except ValueError:
            return False
        say(f"# settling run at {time[-1] * 1e6:.2f} us: {figures['phase_variation_ps']:.2f} ps and "
            f"{figures['period_error_ppm']:.1f} ppm over the last {lock.LOCK_CYCLES} cycles")
        return bool(figures["locked"])

    # The settling run stops at the first check at which it is locked, because the fitted
    # model settles up to twice as slowly as this deck.
    time, waves = settling.closed(band, settling_vctrl, settling_delay, LONGEST_RUN, settled=settled,
                                  first_check=FIRST_CHECK, check_step=CHECK_STEP)
    stop = float(time[-1])
    settling_minutes = tl.CPU_SECONDS[f"{settling.name}_closed"] / 60
    figures = tl.lock_figures(time, waves, ratio, settling.vdd)
    trajectory = figures.pop("trajectory")
    np.savetxt(settling.env["folder"] / "settling_trajectory.csv", trajectory, delimiter=",",
               comments="", header="sampling_instant_s,phase_error_ps,from_lock_point_ps")
    settled = figures["locked"]
    say(f"# settling run: locked {settled}, start {trajectory[0, 2]:.1f} ps from its lock point, "
        f"{settling_minutes:.1f} CPU minutes")
    _, model_trajectory = model_run(
        settling.env["folder"] / "settling_agreement", measured, ratio, settling_vctrl,
        settling_held, settling_charge_gain, trajectory[0, 2] * 1e-12, stop + SETTLING_MARGIN)
    settling_agreement = agreement.step_error_pct(trajectory[:, 0], trajectory[:, 2],
                                                  model_trajectory[:, 0], model_trajectory[:, 2])

    # ten transistor cycles
    if beside.is_alive():
        beside.join()
    if "error" in cycles:
        raise cycles["error"]
    short_time, short_waves = cycles["run"]
    transistor_minutes = tl.CPU_SECONDS[f"{transistors.name}_closed"] / 60
    half = transistors.vdd / 2
    sampling = edges.crossings(short_time, short_waves["samp"], half, "fall")[:TRANSISTOR_CYCLES + 1]
    output = edges.crossings(short_time, short_waves["clk_out"], half, "rise")
    if len(sampling) < TRANSISTOR_CYCLES + 1:
        raise tl.SimulationError(f"transistor run gave {len(sampling)} sampling instants")
    windows = sampling + lock_point + 0.5 / transistors.target
    count_errors, counts = lock.cycle_count_errors(windows, output, ratio)
    errors = (edges.phase_error_at(sampling, output, 1 / transistors.target) - lock_point) * 1e12
    corrected = lock.correction_right(errors)
    say(f"# transistor run: counts {counts}, errors from the charge zero " +
        ", ".join(f"{error:.2f}" for error in errors) + " ps")

    # model from the state at the transistors' first sample
    _, model_trajectory = model_run(transistors.env["folder"] / "agreement", measured, ratio, vctrl,
                                    held_gain, charge_gain, errors[0] * 1e-12, MODEL_RUN)
    step_error = agreement.step_error_pct(sampling, errors, model_trajectory[:, 0],
                                          model_trajectory[:, 2])

    # figures
    figures["locked"] = int(settled and count_errors == 0 and corrected)
    figures["settling_locked"] = settled
    figures["transistor_count_errors"] = count_errors
    figures["transistor_correction_right"] = corrected
    figures["step_error_pct"] = step_error
    figures["settling_step_error_pct"] = settling_agreement
    figures["start_ps"] = trajectory[0, 2]
    figures["transistor_start_ps"] = errors[0]
    figures["transistor_excursion_ps"] = lock.excursion(errors)
    figures["settling_cpu_minutes"] = settling_minutes
    figures["transistor_cpu_minutes"] = transistor_minutes
    figures["closed_cpu_minutes"] = max(settling_minutes, transistor_minutes)
    figures["cpu_minutes"] = tl.child_cpu_minutes()
    figures["inwin_high_last20"] = inwin_high(time, waves, settling.vdd, 20)
    figures["output_frequency_ghz"] = settling.target / (1 + figures["period_error_ppm"] * 1e-6) / 1e9
    figures["band"] = band
    figures["gain_code"] = code
    figures["vctrl_preset_v"] = vctrl
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["held_gain_mv_per_ps"] = held_gain * 1e-9
    figures["held_gain_against_loop_pct"] = (gains["held_gain"] / held_gain - 1) * 100
    figures["charge_zero_ps"] = lock_point * 1e12
    figures["charge_gain_fc_per_ps"] = charge_gain * 1e3
    figures["settling_charge_zero_ps"] = settling_lock * 1e12
    figures["settling_held_gain_against_transistors_pct"] = mismatch * 100
    figures["run_us"] = stop * 1e6
    figures["model_settle_us"] = settle * 1e6
    for name, value in figures.items():
        say(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (tl.SimulationError, blocks.BenchError, behavioural.SimulationError, ValueError) as error:
        say(f"# loop bench failed: {error}")
        sys.exit(1)
