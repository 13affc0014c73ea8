#!/usr/bin/env python3
# Plot the loop bench's step responses
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quietsample import edges  # noqa: E402
from quietsample.transistor_loop import STEPPED_VECTORS  # noqa: E402


def read_csv(path):
    if not path.exists():
        sys.exit(f"missing {path}")
    return np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)


def main():
    parser = argparse.ArgumentParser(description="Step responses of the loop bench at one corner")
    parser.add_argument("folder", help="run folder of the loop bench")
    parser.add_argument("png", help="output image")
    parser.add_argument("--label", required=True, help="run that made the data, for the title")
    args = parser.parse_args()
    folder = Path(args.folder)

    # read both runs and the model
    settling = read_csv(folder / "settling_trajectory.csv")
    transistors = read_csv(folder / "step_transistor.csv")
    model = read_csv(folder / "step_model.csv")
    waveforms = sorted(folder.glob("settling*_stepped.dat"))
    if len(waveforms) != 1:
        sys.exit(f"expected one settling run in {folder}, found {len(waveforms)}")
    time, values = edges.read_waveforms(waveforms[0])
    vctrl = values[:, STEPPED_VECTORS.index("vctrl")]
    print(f"plotting {len(settling)} settling and {len(transistors)} transistor cycles from {folder}")

    # draw the transistor cycles against the model, then the settling run
    figure, (first, second, third) = plt.subplots(3, 1, figsize=(5, 6), dpi=110)
    first.plot(transistors[:, 0] * 1e6, transistors[:, 1], marker="o", markersize=3, linewidth=0.8,
               label="transistors")
    shown = model[:, 0] <= transistors[-1, 0] * 1.5
    first.plot(model[shown, 0] * 1e6, model[shown, 1], marker=".", markersize=3, linewidth=0.8,
               label="model")
    first.set_ylabel("error (ps)")
    first.set_title(args.label, fontsize=9)
    first.legend(fontsize=7)
    first.grid(True, linewidth=0.3)
    second.plot((settling[:, 0] - settling[0, 0]) * 1e6, settling[:, 2], marker=".", markersize=3,
                linewidth=0.8)
    second.axhspan(-2, 2, color="green", alpha=0.15)
    second.set_ylabel("settling error (ps)")
    second.grid(True, linewidth=0.3)
    step = max(1, len(time) // 20000)
    third.plot(time[::step] * 1e6, vctrl[::step] * 1e3, linewidth=0.6)
    third.set_xlabel("time (us)")
    third.set_ylabel("vctrl (mV)")
    third.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
