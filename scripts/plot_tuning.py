#!/usr/bin/env python3
# Plot ring tuning curves
import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Frequency against vctrl for every band of a tuning.csv")
    parser.add_argument("table", help="tuning.csv written by benches/tuning.py")
    parser.add_argument("png", help="output image")
    args = parser.parse_args()

    # read the run label and the table
    with open(args.table) as handle:
        label = handle.readline().lstrip("#").strip()
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"no rows in {args.table}")
    curves = {}
    for row in rows:
        curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["freq_ghz"])))
    print(f"plotting {len(curves)} bands from {args.table} ({label})")

    # draw one curve per band and the target range
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=f"band {band}")
    for level in (0.8, 1.0):
        axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(label, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.png, metadata={"Comment": f"tuning curves of {label}"})
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
