#!/usr/bin/env python3
# Ring noise and jitter budget bench
import math
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quietsample import noise, noise_runs  # noqa: E402
from quietsample.transistor_loop import SimulationError, environment  # noqa: E402

# Lock band, vctrl preset, held gain and Kvco come from the first transistor loop's loop bench
# (project README, further figures), gm at N = 18 from the detector bench (datasheet). They stand
# in until the model bench hands over its own fitted figures.
FIRST_CUT = {
    "tt": {"band": 4, "vctrl": 0.8714, "held_gain": 10.0e9, "kvco": 494e6, "gm": 0.88e-6},
    "ss_hot": {"band": 5, "vctrl": 0.9554, "held_gain": 6.8e9, "kvco": 236e6, "gm": 0.78e-6},
    "ff_cold": {"band": 2, "vctrl": 0.9119, "held_gain": 10.7e9, "kvco": 679e6, "gm": 1.07e-6},
}
COMMON = {"n": 18, "k": 2, "fref": 50e6, "r": 20e3, "c1": 30e-12, "c2": 0.83e-12,
          "c_hold": 100e-15, "reference_l": 10 ** (-150 / 10)}
DEGENERATION = 150e3


def loop_parameters(corner, temperature):
    if corner not in FIRST_CUT:
        raise SimulationError(f"no first-cut loop figures for corner {corner!r}")
    parameters = dict(COMMON, **FIRST_CUT[corner])
    parameters["temperature"] = temperature

    # The transconductor's input noise is a hand estimate, the thermal noise of its two
    # degeneration resistors doubled for the pair and the mirrors.
    parameters["gm_noise"] = 2 * 4 * noise.BOLTZMANN * temperature * 2 * DEGENERATION
    return parameters


def main():
    started = time.time()
    try:
        env = environment()
    except SimulationError as error:
        print(f"# error: {error}", flush=True)
        sys.exit(1)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    log = lambda text: print(text, flush=True)

    # set up the loop figures
    try:
        parameters = loop_parameters(corner, temperature)
    except SimulationError as error:
        log(f"# error: {error}")
        sys.exit(1)
    log(f"# noise budget at {corner}, vdd {env['vdd']} V, {temperature - 273.15:.0f} C")
    log(f"# loop figures of the first transistor loop at {corner}: band {parameters['band']}, "
        f"vctrl {parameters['vctrl']} V, held gain {parameters['held_gain'] / 1e9:.1f} mV/ps, "
        f"Kvco {parameters['kvco'] / 1e6:.0f} MHz/V, gm {parameters['gm'] * 1e6:.2f} uA/V")

    # run the budget
    try:
        figures = noise_runs.jitter_budget(env, env["folder"], parameters, log)
    except (noise_runs.NoiseRunError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        log(f"# error: {error}")
        sys.exit(1)

    # print the figures
    log(f"# elapsed {time.time() - started:.0f} s")
    for name in ("ring_frequency_ghz", "isf_halving_ratio", "gamma_rms", "gamma_dc", "q_max_fc",
                 "isf_dc_check_ratio", "ring_pn_1mhz_dbc", "ring_flicker_corner_khz",
                 "loop_bandwidth_mhz", "jitter_rms_ps"):
        value = figures[name]
        if not math.isfinite(value):
            log(f"# error: {name} is not finite")
            sys.exit(1)
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
