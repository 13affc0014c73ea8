#!/usr/bin/env python3
# Plot a lock transient
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quietsample import edges  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Phase error and vctrl of a closed loop run")
    parser.add_argument("folder", help="run folder of the loop bench")
    parser.add_argument("png", help="output image")
    parser.add_argument("--label", required=True, help="run that made the data, for the title")
    args = parser.parse_args()
    folder = Path(args.folder)

    # read the settling run's phase error at each sampling instant and its vctrl waveform
    trajectory = np.loadtxt(folder / "settling_trajectory.csv", delimiter=",", skiprows=1)
    waveforms = sorted(folder.glob("settling*_closed.dat"))
    if len(waveforms) != 1:
        sys.exit(f"expected one settling run in {folder}, found {len(waveforms)}")
    time, values = edges.read_waveforms(waveforms[0])
    vctrl = values[:, 3]
    print(f"plotting {len(trajectory)} sampling instants from {folder}")

    # draw both against time
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=110)
    upper.plot(trajectory[:, 0] * 1e6, trajectory[:, 2], marker=".", markersize=3, linewidth=0.8)
    upper.axhspan(-2, 2, color="green", alpha=0.15)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(args.label, fontsize=9)
    upper.grid(True, linewidth=0.3)
    step = max(1, len(time) // 20000)
    lower.plot(time[::step] * 1e6, vctrl[::step] * 1e3, linewidth=0.6)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("vctrl (mV)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
