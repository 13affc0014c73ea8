"""Whole loop at one corner, held at equilibrium and stepped"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quietsample import agreement, behavioural, blocks, edges, fitting, lock  # noqa: E402
from quietsample import transistor_loop as tl  # noqa: E402

# The reference steps early by STEP on the cycle that closes the loop, so the ring lags its
# new sampling instants by STEP plus the placement's own error, within the 20 to 40 ps of the
# loop_start row.
STEP = 32e-12
HELD_CYCLES = 4
# The fitted oscillator's frequency does not follow the time step, so the settling deck takes
# twice the transistor deck's step (55 steps a ring cycle, 28 % less CPU time at tt).
SETTLING_STEP = 20e-12
TRANSISTOR_CYCLES = 10
# The logic declares lock on 60 highs of inwin in 64 cycles, and the lock figures take the
# last 20 cycles, so the settling run closes for 66.
SETTLING_CYCLES = 66
INWIN_CYCLES = 64
INWIN_LEAST = 60
EQUILIBRIUM_CYCLES = 2
MODEL_RUN = 1.5e-6
SLOPE_SPAN = 20e-12
SLOPE_FITS = 3
SLOPE_MATCH = 0.05
# The detector's steady runs and the transistor deck's search, and then the two closed runs,
# go side by side unless JOBS is 1, because the loop bench is the longest. LOOP_JOBS, where
# set, stands for JOBS here, so that CI can give this bench two runs at once and every other
# bench one.
JOBS = max(1, int(os.environ.get("LOOP_JOBS", os.environ.get("JOBS", "2"))))
# preset error on vctrl of both closed runs, for the preset-offset target
PRESET_OFFSET = float(os.environ.get("LOOP_PRESET_OFFSET_MV", "0")) * 1e-3


def say(text):
    print(text, flush=True)


def model_run(folder, measured, ratio, gains, start):
    """Behavioural loop with this corner's fitted blocks, started start late of its equilibrium.

    The detector carries the memory and the offset charge measured at the corner, and the
    ring's law is taken about the model's own lock point, where the deck's linear preset of
    vctrl is exact, and vctrl and C1 start as far off it as the transistors' preset is. The
    deck's preset counts the ring as leading and includes the sampler's lag, so the first
    run's start is read back and the run is repeated once with the lead corrected.
    """
    resistance, c1, c2 = measured.filter
    curve = measured.curves[measured.chosen[ratio]]
    vctrl = float(curve.vctrl_for(ratio * blocks.REFERENCE_FREQUENCY))
    gm = gains["charge_gain"] * ratio * blocks.REFERENCE_FREQUENCY / blocks.GATE_CYCLES
    overrides = dict(zip(fitting.RING_PARAMETERS, map(float, curve.about(vctrl))))
    overrides.update({
        "n": ratio, "v0": vctrl, "slope": gains["held_gain"], "gmscale": gm / (1.6e-6 * ratio / 16),
        "k": blocks.GATE_CYCLES, "r": resistance, "c1": c1, "c2": c2, "tstop": MODEL_RUN,
        "alpha": gains["alpha"], "qoffset": gains["charge_at_zero"], "voffset": PRESET_OFFSET,
    })
    parameters = behavioural.deck_parameters(behavioural.DECK.read_text())
    lead = -start - parameters["ron"] * parameters["chold"]
    for _ in range(2):
        overrides["lead"] = lead
        behavioural.run(folder, overrides, log=say)
        trajectory = np.loadtxt(Path(folder) / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
        lead += trajectory[0, 2] * 1e-12 - start
    return trajectory


def equilibrium(loop, band, curve):
    """Equilibrium vctrl of a deck and its open-loop run there, searched from the tuning curve
    of the block measurement."""
    vctrl = float(curve.vctrl_for(loop.target))
    frequency, kvco = float(curve(vctrl)), float(curve.kvco(vctrl))
    (vctrl, frequency, time, waves), kvco = loop.equilibrium(band, frequency, vctrl, kvco=kvco)
    say(f"# {loop.name} deck: equilibrium vctrl {vctrl:.4f} V at {frequency / 1e9:.6f} GHz, "
        f"Kvco {kvco / 1e6:.0f} MHz/V")
    return vctrl, kvco, time, waves


def timing_of(loop, time, waves, sampling_level, shift):
    """ph_s slope at the sampling level and the open-loop timing of a deck."""
    slope = edges.crossing_slope(time, waves["ph_s"], sampling_level, "fall", SLOPE_SPAN)
    timing = loop.placement(time, waves, sampling_level, shift)
    say(f"# {loop.name} deck: ph_s falls through {sampling_level:.3f} V at {slope * 1e-9:.2f} mV/ps, "
        f"{timing['spacing'] * 1e12:.1f} ps before the clk_out rise; bottom plates open "
        f"{timing['aperture'] * 1e12:.1f} ps after samp falls; aim {timing['offset'] * 1e12:.1f} ps")
    return slope, timing


def analyse(time, waves, loop, closed, charge_zero_held):
    """Equilibrium, errors from it and the loop's own held gain of a held and stepped run.

    The hold's memory is fitted over every cycle of the run, held and closed, and the
    equilibrium is the offset at which that fit reads the held difference of zero net charge.
    """
    output_period = 1 / loop.target
    sampling, offsets, held = tl.cycles_of(time, waves, loop.vdd, output_period, HELD_CYCLES + closed)
    sampling, offsets, held = (values[:HELD_CYCLES + closed] for values in (sampling, offsets, held))
    own_gain, own_alpha, zero = lock.memory_fit(offsets, held)
    equilibrium = zero + charge_zero_held / own_gain
    say(f"# {loop.name} run: held cycles at " + ", ".join(f"{x * 1e12:.1f}" for x in offsets[:HELD_CYCLES])
        + " ps with " + ", ".join(f"{h * 1e3:.1f}" for h in held[:HELD_CYCLES]) + " mV held; equilibrium "
        f"{equilibrium * 1e12:.1f} ps; own held gain {own_gain * 1e-9:.2f} mV/ps, memory {own_alpha:.3f}")
    return {"sampling": sampling[HELD_CYCLES:], "errors": offsets[HELD_CYCLES:] - equilibrium,
            "step_sampling": sampling[HELD_CYCLES - 1:],
            "equilibrium": equilibrium, "held_gain": own_gain, "alpha": own_alpha}


def gain_code_of(setting, detector_has_gain):
    """Gain code of the decks: the calibration's, or the decks' default without a code."""
    return setting.code if (setting and detector_has_gain) else tl.LoopSetting.gain_code


def settling_chain(ratio, band, code, curve, slope, level, shift, held_gain, charge_zero_held):
    """Settling deck fitted to the transistor ring's ph_s slope, its equilibrium, and its
    held and stepped run.

    The taps and the sampler's load flatten the fitted oscillator's ph_s, so its slope is
    scaled to the transistor ring's at the sampling level. The slope moves no edge.
    """
    settling_vctrl = float(curve.vctrl_for(ratio * blocks.REFERENCE_FREQUENCY))
    ring_model = tl.RingModel(dict(zip(fitting.RING_PARAMETERS, map(float, curve.about(settling_vctrl)))),
                              settling_vctrl, slope)
    for fit in range(SLOPE_FITS):
        settling = tl.Loop(ratio=ratio, log=say, gain_code=code, ring_model=ring_model, name=f"settling{fit}",
                           max_step=SETTLING_STEP)
        if fit == 0:
            settling_vctrl, _, time, waves = equilibrium(settling, band, curve)
        else:
            _, time, waves = settling.open_loop(band, settling_vctrl)
        settling_slope, settling_timing = timing_of(settling, time, waves, level, shift)
        mismatch = settling_slope / slope - 1
        if abs(mismatch) <= SLOPE_MATCH:
            break
        ring_model = ring_model.scaled(slope / settling_slope)
    say(f"# settling deck's ph_s slope {mismatch * 100:+.1f} % against the transistor ring's")

    # The settling run's start is a row of its own, so a short held run of the settling deck
    # finds its equilibrium first.
    time, waves, _ = settling.stepped(band, settling_vctrl, settling_timing, settling_timing["offset"],
                                      HELD_CYCLES + 1, 0.0, 0)
    output_period = 1 / settling.target
    _, offsets, held = tl.cycles_of(time, waves, settling.vdd, output_period, HELD_CYCLES + 1)
    offsets, held = offsets[:HELD_CYCLES + 1], held[:HELD_CYCLES + 1]
    settled = slice(HELD_CYCLES + 1 - EQUILIBRIUM_CYCLES, HELD_CYCLES + 1)
    settling_timing["offset"] = lock.equilibrium(offsets[settled], held[settled], held_gain, charge_zero_held)
    say(f"# settling deck held at " + ", ".join(f"{x * 1e12:.1f}" for x in offsets) + " ps with " +
        ", ".join(f"{h * 1e3:.1f}" for h in held) + f" mV held, so its equilibrium lies at "
        f"{settling_timing['offset'] * 1e12:.1f} ps")

    # held and stepped run
    stepped = settling.stepped(band, settling_vctrl + PRESET_OFFSET, settling_timing, settling_timing["offset"],
                               HELD_CYCLES, -STEP, SETTLING_CYCLES)
    return settling, settling_timing, mismatch, stepped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=18)
    arguments = parser.parse_args()
    ratio = arguments.ratio

    # Block measurements and fits of the model at this corner. The transistor deck's search
    # for its equilibrium needs only the ring's tuning curve, so it runs beside the
    # detector's steady runs.
    fitting.PARALLEL_RUNS = JOBS
    corner = blocks.Corner.from_environment()
    ratios = tuple(sorted({ratio, fitting.CENTRE_RATIO}))
    bench = blocks.Bench(corner, log=say)

    def transistor_preset(chosen, curves, lock_points, settings):
        band = chosen[ratio]
        transistors = tl.Loop(ratio=ratio, log=say, gain_code=gain_code_of(settings[ratio], bench.detector_has_gain),
                              name="transistor")
        return transistors, equilibrium(transistors, band, curves[band])

    measured = fitting.measure(bench, ratios=ratios, helper_blocks=False, beside=transistor_preset)
    fitting.write_fitted(measured)
    gains = measured.detector[ratio]
    code = gain_code_of(measured.settings[ratio], measured.detector_has_gain)
    band = measured.chosen[ratio]
    held_gain = gains["held_gain"]
    charge_zero_held = -gains["charge_at_zero"] / gains["charge_gain"]
    # The steady runs place the charge zero off the probe's ph_s crossing, because each sample
    # kicks ph_s, and the aim keeps that shift.
    shift = gains["charge_zero_offset"] - gains["probe_zero"]
    say(f"# band {band}, gain code {code}; the detector gives no charge at {charge_zero_held * 1e3:.1f} mV "
        f"of held difference, {shift * 1e12:.1f} ps from the ph_s crossing's prediction")

    # preset of the transistor deck
    level = gains["sampling_level"]
    curve = measured.curves[band]
    transistors, (vctrl, kvco, time, waves) = measured.beside
    slope, timing = timing_of(transistors, time, waves, level, shift)

    # The transistor run goes as soon as its preset is known, beside the settling deck's
    # fit, held run and stepped run, where the job count allows.
    if PRESET_OFFSET:
        say(f"# vctrl of both closed runs preset {PRESET_OFFSET * 1e3:+.1f} mV off the equilibrium")
    with ThreadPoolExecutor(min(JOBS, 2)) as pool:
        transistor_run = pool.submit(transistors.stepped, band, vctrl + PRESET_OFFSET, timing, timing["offset"],
                                     HELD_CYCLES, -STEP, TRANSISTOR_CYCLES)
        settling_run = pool.submit(settling_chain, ratio, band, code, curve, slope, level, shift, held_gain,
                                   charge_zero_held)
        settling, settling_timing, mismatch, settling_stepped = settling_run.result()
        transistor_stepped = transistor_run.result()
    runs = {"transistor": transistor_stepped, "settling": settling_stepped}

    # transistor run
    time, waves, _ = runs["transistor"]
    short = analyse(time, waves, transistors, TRANSISTOR_CYCLES, charge_zero_held)
    output = edges.crossings(time, waves["clk_out"], transistors.vdd / 2, "rise")
    # count from the last held sample on, so that the step's own cycle is counted too
    windows = short["step_sampling"] + short["equilibrium"] + 0.5 / transistors.target
    count_errors, counts = lock.cycle_count_errors(windows, output, ratio)
    errors = short["errors"] * 1e12
    corrected = lock.correction_right(errors)
    say(f"# transistor run: counts {counts}, errors from the equilibrium " +
        ", ".join(f"{error:.2f}" for error in errors) + " ps")
    transistor_minutes = tl.CPU_SECONDS["transistor_stepped"] / 60

    # model from the transistors' first closed sample
    model = model_run(transistors.env["folder"] / "agreement", measured, ratio, gains, errors[0] * 1e-12)
    step_error = agreement.step_error_pct(short["sampling"], errors, model[:, 0], model[:, 2],
                                          scale=STEP * 1e12)
    np.savetxt(transistors.env["folder"] / "step_transistor.csv",
               np.column_stack([short["sampling"] - short["sampling"][0], errors]), delimiter=",",
               comments="", header="time_s,error_from_equilibrium_ps")
    np.savetxt(transistors.env["folder"] / "step_model.csv",
               np.column_stack([model[:, 0] - model[0, 0], model[:, 2]]), delimiter=",", comments="",
               header="time_s,error_from_equilibrium_ps")

    # settling run
    time, waves, enable = runs["settling"]
    long = analyse(time, waves, settling, SETTLING_CYCLES, charge_zero_held)
    half = settling.vdd / 2
    closed = edges.crossings(time, waves["samp"], half, "fall")
    closed = closed[closed > enable]
    figures = lock.loop_figures(time, waves["vctrl"], closed, edges.crossings(time, waves["clk_out"], half, "rise"),
                                ratio, sampled=edges.crossings(time, waves["ph_s"], half, "fall"),
                                aperture=settling_timing["aperture"])
    trajectory = figures.pop("trajectory")
    np.savetxt(settling.env["folder"] / "settling_trajectory.csv", trajectory, delimiter=",",
               comments="", header="sampling_instant_s,phase_error_ps,from_lock_point_ps")
    reads = edges.crossings(time, waves["ref_buf"], half, "rise")
    inwin = lock.inwin_highs(reads[reads > closed[0]], time, waves["inwin"], settling.vdd, INWIN_CYCLES)
    settling_minutes = tl.CPU_SECONDS[f"{settling.name}_stepped"] / 60
    say(f"# settling run: locked {figures['locked']}, first closed sample {trajectory[0, 2]:.1f} ps from its "
        f"lock point, inwin high in {inwin} of the last {INWIN_CYCLES} cycles, {settling_minutes:.1f} CPU minutes")
    settling_gains = dict(gains, held_gain=long["held_gain"])
    settling_model = model_run(settling.env["folder"] / "settling_agreement", measured, ratio, settling_gains,
                               trajectory[0, 2] * 1e-12)
    settling_agreement = agreement.step_error_pct(trajectory[:, 0], trajectory[:, 2], settling_model[:, 0],
                                                  settling_model[:, 2], scale=STEP * 1e12)

    # figures
    settled = figures["locked"]
    figures["locked"] = int(settled and count_errors == 0 and corrected and inwin >= INWIN_LEAST)
    figures["settling_locked"] = settled
    figures["transistor_count_errors"] = count_errors
    figures["transistor_correction_right"] = corrected
    figures["inwin_high_last64"] = inwin
    figures["step_ps"] = STEP * 1e12
    figures["step_error_pct"] = step_error
    figures["settling_step_error_pct"] = settling_agreement
    figures["start_ps"] = trajectory[0, 2]
    figures["transistor_start_ps"] = errors[0]
    figures["transistor_end_ps"] = errors[-1]
    figures["transistor_excursion_ps"] = lock.excursion(errors)
    figures["settling_cpu_minutes"] = settling_minutes
    figures["transistor_cpu_minutes"] = transistor_minutes
    figures["closed_cpu_minutes"] = max(settling_minutes, transistor_minutes)
    figures["cpu_minutes"] = tl.child_cpu_minutes()
    figures["output_frequency_ghz"] = settling.target / (1 + figures["period_error_ppm"] * 1e-6) / 1e9
    figures["band"] = band
    figures["gain_code"] = code
    figures["vctrl_preset_v"] = vctrl + PRESET_OFFSET
    figures["preset_offset_mv"] = PRESET_OFFSET * 1e3
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["held_gain_mv_per_ps"] = held_gain * 1e-9
    figures["loop_held_gain_mv_per_ps"] = short["held_gain"] * 1e-9
    figures["loop_alpha"] = short["alpha"]
    figures["held_gain_against_loop_pct"] = (held_gain / short["held_gain"] - 1) * 100
    figures["settling_slope_against_transistors_pct"] = mismatch * 100
    figures["settling_held_gain_against_transistors_pct"] = (long["held_gain"] / short["held_gain"] - 1) * 100
    figures["equilibrium_ps"] = short["equilibrium"] * 1e12
    figures["aim_ps"] = timing["offset"] * 1e12
    figures["run_us"] = float(time[-1]) * 1e6
    for name, value in figures.items():
        say(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (tl.SimulationError, blocks.BenchError, behavioural.SimulationError, ValueError) as error:
        say(f"# loop bench failed: {error}")
        sys.exit(1)
