"""Whole transistor loop at one corner"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quietsample import agreement, behavioural, blocks, edges, fitting  # noqa: E402
from quietsample import transistor_loop as tl  # noqa: E402

START_ERROR = 30e-12
LONGEST_RUN = 2.4e-6
SETTLING_MARGIN = 0.4e-6
INWIN_READ_AFTER = 10e-9
OFFSET_CHARGE = 0.05e-15


def say(text):
    print(text, flush=True)


def model_run(folder, measured, ratio, vctrl, held_gain, lead, stop):
    """Behavioural loop with this corner's fitted blocks, started at lead."""
    resistance, c1, c2 = measured.filter
    gains = measured.detector[ratio]
    curve = measured.curves[measured.chosen[ratio]]
    gm = gains["charge_gain"] * ratio * blocks.REFERENCE_FREQUENCY / blocks.GATE_CYCLES
    overrides = dict(zip(fitting.RING_PARAMETERS, map(float, curve.about(vctrl))))
    overrides.update({
        "n": ratio, "v0": vctrl, "slope": held_gain, "gmscale": gm / (1.6e-6 * ratio / 16),
        "k": blocks.GATE_CYCLES, "r": resistance, "c1": c1, "c2": c2, "lead": lead,
        "tstop": stop,
    })
    figures = behavioural.run(folder, overrides, log=say)
    trajectory = np.loadtxt(Path(folder) / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    return figures, trajectory


def inwin_high(time, waves, vdd, cycles):
    """Reference cycles of the last ones in which inwin read high after the hold settled."""
    sampling = edges.crossings(time, waves["samp"], vdd / 2, "fall")
    reads = sampling[-cycles - 1:-1] + INWIN_READ_AFTER
    return int(np.sum(np.interp(reads, time, waves["inwin"]) > vdd / 2))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=18)
    arguments = parser.parse_args()
    ratio = arguments.ratio

    # block measurements and fits of the model at this corner, at this ratio and the centre
    corner = blocks.Corner.from_environment()
    ratios = tuple(sorted({ratio, fitting.CENTRE_RATIO}))
    measured = fitting.measure(blocks.Bench(corner, log=say), ratios=ratios)
    fitting.write_fitted(measured)
    gains = measured.detector[ratio]
    setting = measured.settings[ratio]
    code = setting.code if (setting and measured.detector_has_gain) else tl.LoopSetting.gain_code
    say(f"# gain code {code}" + ("" if measured.detector_has_gain else
                                 " (the detector has no gain code, so it has no effect)"))

    # The detector's own charge moves the lock point from the held-difference zero. A linear
    # fit of that charge overshot the first cut's measured shift by about 1.7 times, so the
    # preset still aims at the held-difference zero, and the predicted shift is only printed.
    shift = -gains["charge_at_zero"] / gains["charge_gain"] / gains["held_gain"]
    say(f"# detector: {gains['charge_at_zero'] * 1e15:.3f} fC at zero held difference, a predicted "
        f"shift of the lock point of {shift * 1e12:.0f} ps by a linear fit")

    # band from the fitted model, vctrl from open-loop runs of this deck
    loop = tl.Loop(ratio=ratio, log=say, gain_code=code)
    band = measured.chosen[ratio]
    at_vmid = loop.open_loop(band, tl.VMID)[0]
    say(f"# band {band} from the model's search, {at_vmid / 1e9:.4f} GHz at vmid in this deck")
    (vctrl, frequency, time, waves), kvco = loop.equilibrium(band, at_vmid)
    say(f"# equilibrium vctrl {vctrl:.4f} V at {frequency / 1e9:.6f} GHz, Kvco {kvco / 1e6:.0f} MHz/V")

    # phase preset 30 ps late of the held-difference zero
    delay, pulse_delay, lock_point, held_gain = loop.phase_preset(
        band, vctrl, time, waves, START_ERROR)
    say(f"# held-difference zero {lock_point * 1e12:.1f} ps after the sampling instant, held gain "
        f"{held_gain * 1e-9:.2f} mV/ps, reference delay {delay * 1e9:.4f} ns")

    # run length from the fitted model's settling
    model_figures, _ = model_run(loop.env["folder"] / "model", measured, ratio, vctrl, held_gain,
                                 START_ERROR, LONGEST_RUN)
    settling = model_figures["settle_2ps_us"] * 1e-6
    if abs(gains["charge_at_zero"]) > OFFSET_CHARGE:
        # The model leaves out the detector's own charge, which made the transistor loop
        # settle far slower than the model in the first cut, so such a detector gets the
        # longest run.
        stop = LONGEST_RUN
        say(f"# the detector's charge at zero held difference is over {OFFSET_CHARGE * 1e15:.2f} fC, "
            "so the run takes the longest length")
    else:
        stop = min(LONGEST_RUN, settling + SETTLING_MARGIN)
    say(f"# fitted model settles in {settling * 1e6:.3f} us, closed run {stop * 1e6:.2f} us")

    # closed run
    before = tl.child_cpu_minutes()
    time, waves = loop.closed(band, vctrl, delay, stop)
    closed_minutes = tl.child_cpu_minutes() - before
    figures = tl.lock_figures(time, waves, loop.ratio, loop.vdd)
    trajectory = figures.pop("trajectory")
    np.savetxt(loop.env["folder"] / "trajectory.csv", trajectory, delimiter=",", comments="",
               header="sampling_instant_s,phase_error_ps,from_lock_point_ps")

    # model from the state at the transistors' first sample
    start = trajectory[0, 2] * 1e-12
    model_figures, model_trajectory = model_run(
        loop.env["folder"] / "agreement", measured, ratio, vctrl, held_gain, start,
        stop + SETTLING_MARGIN)
    step_error = agreement.step_error_pct(trajectory[:, 0], trajectory[:, 2],
                                          model_trajectory[:, 0], model_trajectory[:, 2])
    say(f"# model from the same start: settles to 2 ps in {model_figures['settle_2ps_us']:.3f} us")

    # figures
    figures["step_error_pct"] = step_error
    figures["start_ps"] = trajectory[0, 2]
    figures["closed_cpu_minutes"] = closed_minutes
    figures["cpu_minutes"] = tl.child_cpu_minutes()
    figures["inwin_high_last20"] = inwin_high(time, waves, loop.vdd, 20)
    figures["output_frequency_ghz"] = loop.target / (1 + figures["period_error_ppm"] * 1e-6) / 1e9
    figures["band"] = band
    figures["gain_code"] = code
    figures["vctrl_preset_v"] = vctrl
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["held_gain_mv_per_ps"] = held_gain * 1e-9
    figures["held_gain_against_loop_pct"] = (gains["held_gain"] / held_gain - 1) * 100
    figures["run_us"] = stop * 1e6
    figures["model_settle_us"] = settling * 1e6
    for name, value in figures.items():
        say(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (tl.SimulationError, blocks.BenchError, behavioural.SimulationError, ValueError) as error:
        say(f"# loop bench failed: {error}")
        sys.exit(1)
