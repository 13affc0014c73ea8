# Wiring capacitance by net

import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}
NETS = ["vmain", "vdum", "bottom_main", "bottom_dummy", "input_main", "input_dummy", "vrep", "na", "nd", "pq",
        "steer", "samp_b", "early", "top", "top_b", "late", "bottom_x", "bottom_b", "bottom", "pass", "pass_b",
        "s1", "s2", "vctrl", "dump"]


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)[a-zA-Z]*", text)
    if not match:
        raise SystemExit(f"unreadable capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def main():
    netlist = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/detector.spice")
    totals = defaultdict(float)
    count = 0
    for line in netlist.read_text().splitlines():
        if line[:1] not in "Cc":
            continue
        name, first, second, capacitance = line.split()[:4]
        for net in (first, second):
            totals[net] += value(capacitance)
        count += 1
    if count == 0:
        raise SystemExit(f"{netlist}: no capacitors")

    # report the named nets, then the sum of every capacitor
    print(f"{netlist}: {count} capacitors")
    for net in NETS:
        if net not in totals:
            raise SystemExit(f"{net}: not in {netlist}")
        print(f"{net:14s} {totals[net] * 1e15:8.2f} fF")
    print(f"{'all':14s} {sum(totals.values()) / 2 * 1e15:8.1f} fF")


if __name__ == "__main__":
    main()
