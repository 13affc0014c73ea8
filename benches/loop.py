"""Whole transistor loop at one corner"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quietsample import behavioural  # noqa: E402
from quietsample import transistor_loop as tl  # noqa: E402

START_ERROR = 30e-12
LONGEST_RUN = 2.4e-6

# transconductance at N = 18 in the detector testbench at tt, until the model bench fits it
GM_DESIGN = 0.88e-6


def model_settling(folder, ratio, frequency, vctrl, kvco, held_gain):
    """Settling into 2 ps of the behavioural loop with this corner's ring and detector gain."""
    gmscale = GM_DESIGN / (1.6e-6 * ratio / 16)
    overrides = {"n": ratio, "f0": frequency, "v0": vctrl, "kvco": kvco,
                 "slope": held_gain, "gmscale": gmscale, "lead": START_ERROR}
    figures = behavioural.run(folder, overrides, log=print)
    if not figures["locked"]:
        raise tl.SimulationError("the behavioural loop does not lock with this corner's gains")
    return figures["settle_2ps_us"] * 1e-6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=18)
    arguments = parser.parse_args()
    loop = tl.Loop(ratio=arguments.ratio)
    folder = loop.env["folder"]

    # band and vctrl presets from open-loop runs of this deck
    band, at_vmid = loop.choose_band()
    print(f"# band {band} chosen, f(vmid) by band: " +
          ", ".join(f"{b}: {f / 1e9:.4f}" for b, f in sorted(at_vmid.items())))
    (vctrl, frequency, time, waves), kvco = loop.equilibrium(band, at_vmid[band])
    print(f"# equilibrium vctrl {vctrl:.4f} V at {frequency / 1e9:.6f} GHz, "
          f"Kvco {kvco / 1e6:.0f} MHz/V")

    # phase preset against the loop's own lock point
    delay, pulse_delay, lock_point, held_gain = loop.phase_preset(
        band, vctrl, time, waves, START_ERROR)
    print(f"# lock point {lock_point * 1e12:.1f} ps after the sampling instant, held gain "
          f"{held_gain * 1e-9:.1f} mV/ps, reference delay {delay * 1e9:.4f} ns")

    # The behavioural loop leaves out the transconductor's recovery and static offset, and
    # its settling time plus 0.4 us proved too short to show lock at tt and ff_cold, so the
    # run takes the longest length allowed until the model bench fits those terms.
    settling = model_settling(folder / "model", loop.ratio, frequency, vctrl, kvco, held_gain)
    stop = LONGEST_RUN
    print(f"# behavioural loop settles in {settling * 1e6:.2f} us, run {stop * 1e6:.2f} us")

    # closed run
    time, waves = loop.closed(band, vctrl, delay, stop)
    figures = tl.lock_figures(time, waves, loop.ratio, loop.vdd)
    np.savetxt(folder / "trajectory.csv", figures.pop("trajectory"),
               delimiter=",", comments="",
               header="sampling_instant_s,phase_error_ps,from_lock_point_ps")

    # figures
    figures["cpu_minutes"] = tl.child_cpu_minutes()
    figures["band"] = band
    figures["vctrl_preset_v"] = vctrl
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["held_gain_mv_per_ps"] = held_gain * 1e-9
    figures["run_us"] = stop * 1e6
    figures["model_settle_us"] = settling * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (tl.SimulationError, behavioural.SimulationError, ValueError) as error:
        print(f"# loop bench failed: {error}")
        sys.exit(1)
