"""Loop model from block measurements at one corner"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quietsample import behavioural, blocks, cold_start, cosim, noise_runs  # noqa: E402
from quietsample.fitting import (CENTRE_RATIO, PARALLEL_RUNS, behavioural_step,  # noqa: E402
                                 cpu_minutes, linear_loop, measure, say, write_fitted)


# A cold start costs about 2.5 CPU minutes, and a fault reruns the whole bench at every
# corner, so the bench starts cold at N = 18 alone. The logic bench starts every N from 16
# to 20 on its own loop model.
COLD_START_RATIOS = (CENTRE_RATIO,)


def cold_start_parameters(measured, at_vmid):
    """Cold-start model figures from the corner's measurements."""
    resistance, c1, c2 = measured.filter
    gains = measured.detector[CENTRE_RATIO]

    # Kvco of a band that was not swept scales with its frequency from the nearest swept band
    swept = {band: (float(curve(measured.vmid)), float(curve.kvco(measured.vmid)))
             for band, curve in measured.curves.items()}
    kvco = []
    for band in range(cold_start.BANDS):
        nearest = min(swept, key=lambda swept_band: abs(swept_band - band))
        frequency, gain = swept[nearest]
        kvco.append(at_vmid[band] * gain / frequency)

    helper = measured.helpers
    parameters = dict(cold_start.TT_PARAMETERS)
    parameters.update({
        "ring": {"band_frequency": [at_vmid[band] for band in range(cold_start.BANDS)],
                 "band_kvco": kvco, "vmid": measured.vmid, "slope": gains["held_gain"]},
        "vdd": measured.corner.vdd,
        "held_gain": gains["held_gain"],
        "transconductance": gains["gm"],
        "alpha": gains["alpha"],
        "offset_charge": gains["charge_at_zero"],
        "filter_r": resistance, "filter_c1": c1, "filter_c2": c2,
        "pump_current": helper["pump_current"],
        "follower_vctrl": helper["follower_mid_vctrl"]["conductance"],
        "follower_nz": helper["follower_mid_nz"]["conductance"],
        "follower_limit_vctrl": helper["follower_mid_vctrl"]["limit"],
        "follower_limit_nz": helper["follower_mid_nz"]["limit"],
        "preset_level": helper["preset_level"],
        "vcal_offset": helper["vcal_offset"],
        "vlow": helper["vlow"],
        "vhigh": helper["vhigh"],
        "wide_threshold": helper["wide_threshold"],
    })
    return parameters


# corner figures that the cold start takes, printed as name, key, scale
COLD_START_FIGURES = [
    ("cold_start_pump_ua", "pump_current", 1e6),
    ("cold_start_vlow_v", "vlow", 1),
    ("cold_start_vhigh_v", "vhigh", 1),
    ("cold_start_wide_ps", "wide_threshold", 1e12),
    ("cold_start_follower_vctrl_ms", "follower_vctrl", 1e3),
    ("cold_start_follower_nz_ms", "follower_nz", 1e3),
    ("cold_start_preset_v", "preset_level", 1),
    ("cold_start_vcal_offset_mv", "vcal_offset", 1e3),
    ("cold_start_alpha", "alpha", 1),
    ("cold_start_offset_charge_fc", "offset_charge", 1e15),
]


def lock_time(measured):
    """Cold start of the model with the co-simulated logic at each ratio."""
    at_vmid = measured.at_vmid
    parameters = cold_start_parameters(measured, at_vmid)
    if not measured.detector_has_gain:
        # The present detector has no gain code, so the code the logic picks must not
        # scale the model's transconductance either.
        parameters["gain_step"] = 1.0
        say("# cold start: the gain code has no effect, as in the present detector")
    for name, key, scale in COLD_START_FIGURES:
        say(f"{name} = {parameters[key] * scale:.4f}")
    folder = measured.corner.folder / "cold_start"
    library = cosim.build_library(folder / "cosim", say)
    worst = 0.0
    for ratio in COLD_START_RATIOS:
        say(f"# cold start at N = {ratio} from C1 at 0 V")
        details = cold_start.cold_start(folder / f"n{ratio}", dict(parameters), ratio, log=say,
                                        library=library)
        say(f"# N = {ratio}: lock time {details['lock_time_us']:.3f} us, band {details['band']}, "
            f"gain code {details['gain_code']}, final error {details['final_error_ps']:.2f} ps against "
            f"a predicted lock point of {details['lock_point_ps']:.2f} ps, "
            f"{details['period_error_ppm']:.2f} ppm, {details['cpu_seconds']:.0f} CPU s")
        worst = max(worst, details["lock_time_us"])
    say(f"lock_time_us = {worst:.4f}")


def noise_environment(corner):
    return {"header": corner.header, "netlist": corner.netlist, "vdd": corner.vdd}


def ring_noise(corner):
    """Free-running ring noise at the centre ratio's lock point, a function of the ring's
    measurements that runs beside the detector's."""
    def run(chosen, curves, lock, settings):
        setting = {"band": chosen[CENTRE_RATIO], "vctrl": lock[CENTRE_RATIO]}
        return noise_runs.ring_noise(noise_environment(corner), corner.folder / "noise",
                                     noise_runs.ring_setting(setting), say)
    return run


def jitter(measured):
    """Noise budget at the centre ratio's lock point, on the ring noise measured beside the detector."""
    resistance, c1, c2 = measured.filter
    gains = measured.detector[CENTRE_RATIO]
    curve = measured.curves[measured.chosen[CENTRE_RATIO]]
    vlock = measured.lock[CENTRE_RATIO]
    loop = {"band": measured.chosen[CENTRE_RATIO], "vctrl": vlock, "n": CENTRE_RATIO,
            "held_gain": gains["held_gain"], "gm": gains["gm"], "kvco": float(curve.kvco(vlock)),
            "alpha": gains["alpha"], "sampling_level": gains["sampling_level"],
            "r": resistance, "c1": c1, "c2": c2}
    parameters = noise_runs.loop_noise_parameters(loop, measured.corner.temperature + 273.15)
    figures = noise_runs.loop_budget(noise_environment(measured.corner), measured.corner.folder / "noise",
                                     measured.beside, parameters, say)
    for name in ("ring_frequency_ghz", "isf_halving_ratio", "gamma_rms", "gamma_dc", "q_max_fc",
                 "isf_dc_check_ratio", "ring_pn_1mhz_dbc", "ring_flicker_corner_khz", "phs_edge_fs",
                 "output_edge_fs"):
        say(f"{name} = {figures[name]:.4f}")
    for source, (picoseconds, share) in figures["shares"].items():
        key = re.sub(r"[^a-z0-9]+", "_", source.lower()).strip("_")
        say(f"jitter_share_{key}_pct = {share * 100:.3f}")
    say(f"jitter_rms_ps = {figures['jitter_rms_ps']:.4f}")


# Each step takes the corner's measurements. The noise budget and the cold starts share
# nothing, so they run at once.
MODEL_STEPS = [linear_loop, behavioural_step]
SIDE_BY_SIDE_STEPS = [jitter, lock_time]


def main():
    corner = blocks.Corner.from_environment()
    bench = blocks.Bench(corner, log=say)
    say(f"# model bench at {corner.name}, vdd {corner.vdd} V, every block as transistors")
    if not bench.detector_has_gain:
        say("# the detector has no gain code yet, so every case uses the measured gm")

    measured = measure(bench, beside=ring_noise(corner))
    write_fitted(measured)
    for step in MODEL_STEPS:
        step(measured)
    with ThreadPoolExecutor(min(PARALLEL_RUNS, len(SIDE_BY_SIDE_STEPS))) as pool:
        for running in [pool.submit(step, measured) for step in SIDE_BY_SIDE_STEPS]:
            running.result()

    say(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BenchError, behavioural.SimulationError, cold_start.ColdStartError,
            cosim.BuildError, noise_runs.NoiseRunError, subprocess.TimeoutExpired, ValueError,
            OSError) as error:
        say(f"# model bench failed: {error}")
        sys.exit(1)
