#!/usr/bin/env python3
# Plot phase noise by source
import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FLOOR_DBC = -200


def main():
    parser = argparse.ArgumentParser(description="Output phase noise by source from a phase_noise.csv")
    parser.add_argument("table", help="phase_noise.csv written by the noise budget")
    parser.add_argument("png", help="output image, e.g. doc/plots/phase_noise_tt.png")
    parser.add_argument("--run", required=True, help="run that made the table, for the title")
    args = parser.parse_args()

    # read the table
    with open(args.table) as handle:
        handle.readline()
        rows = list(csv.DictReader(handle))
    if not rows or "offset_hz" not in rows[0]:
        sys.exit(f"no phase noise rows in {args.table}")
    try:
        offset = [float(row["offset_hz"]) for row in rows]
        columns = {name: [float(row[name]) for row in rows] for name in rows[0] if name != "offset_hz"}
    except (TypeError, ValueError) as error:
        sys.exit(f"garbled row in {args.table}: {error}")
    print(f"plotting {len(columns)} curves over {len(offset)} offsets from {args.table}")

    # sum the closed-loop sources
    sources = {name: values for name, values in columns.items()
               if name != "free_ring" and max(values) > FLOOR_DBC}
    total = [10 * math.log10(sum(10 ** (values[i] / 10) for values in sources.values()))
             for i in range(len(offset))]

    # draw each source, the free-running ring and the total
    figure, axes = plt.subplots(figsize=(7.2, 3.8), dpi=100)
    axes.semilogx(offset, columns["free_ring"], color="grey", linestyle=":", label="free-running ring")
    for name, values in sources.items():
        axes.semilogx(offset, values, linewidth=1, label=name)
    axes.semilogx(offset, total, color="black", linewidth=1.6, label="closed loop, total")
    axes.set_ylim(-170, -50)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source (estimate), {args.run}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    figure.savefig(args.png, metadata={"Comment": f"phase noise by source, {args.run}"})
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
