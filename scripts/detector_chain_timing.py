"""Detector switch timing probe"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches.detector import RATIO, RING_CONTROL, CENTRE_CODE, band_frequencies, choose_band  # noqa: E402
from quietsample import blocks, edges  # noqa: E402
from quietsample.blocks import BenchError  # noqa: E402

OTHER_CELLS = ["bias", "ring", "pulsegen", "divider", "mon_count_sel"]
CHAIN = ["samp_b", "early", "delay3", "delay4", "delay5", "top", "top_b", "late"]
SAMPLES = 2


def header_supply(header):
    """Supply and temperature that a corner header sets."""
    text = Path(header).read_text()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M)
    temperature = re.search(r"^\.temp\s+([0-9.eE+-]+)", text, re.M)
    if not vdd or not temperature:
        raise BenchError(f"{header}: no .param vdd or .temp line")
    return float(vdd.group(1)), float(temperature.group(1))


def cell_netlist(detector, folder):
    """The detector under test with the schematics of its drivers."""
    parts = [Path(detector).read_text()]
    parts += [Path(f"cells/{cell}.spice").read_text() for cell in OTHER_CELLS]
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def first_after(times, start, count=1):
    later = times[times > start]
    if len(later) < count:
        raise BenchError("an edge is missing after a samp edge")
    return float(later[count - 1])


def edge_table(stamps, waves, half, sampling):
    """Edge times of the chain about each sampling pulse, against its samp fall."""
    samp_rises = edges.crossings(stamps, waves["samp"], half, "rise")
    rows = []
    for fall in sampling:
        rise = float(samp_rises[samp_rises < fall][-1])
        row = {"pulse": fall - rise}

        # late and the bottom plates follow the samp rise
        late = waves["xdetector.late"]
        row["late_rise"] = first_after(edges.crossings(stamps, late, half, "rise"), rise) - fall
        row["late_fall"] = first_after(edges.crossings(stamps, late, half, "fall"), fall) - fall

        # switches open after the samp fall
        row["bottom_open"] = first_after(edges.crossings(stamps, waves["xdetector.bottom"], half, "fall"),
                                         fall) - fall
        row["bottom_close"] = first_after(edges.crossings(stamps, waves["xdetector.bottom"], half, "rise"),
                                          fall) - fall
        row["top_open"] = first_after(edges.crossings(stamps, waves["xdetector.top"], half, "fall"), fall) - fall
        row["top_b_open"] = first_after(edges.crossings(stamps, waves["xdetector.top_b"], half, "rise"),
                                        fall) - fall
        for net in CHAIN:
            wave = waves[f"xdetector.{net}"]
            both = np.sort(np.concatenate([edges.crossings(stamps, wave, half, "rise"),
                                           edges.crossings(stamps, wave, half, "fall")]))
            row[f"{net}@rise"] = first_after(both, rise) - rise
            # Take the second edge after the rise, because on a slow chain the first can land after samp falls.
            row[f"{net}@fall"] = first_after(both, rise, 2) - fall
        row["bottom_low"] = float(np.min(waves["xdetector.bottom"][(stamps > fall) & (stamps < fall + 3e-9)]))
        rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True, help="corner header written by signoff")
    parser.add_argument("--detector", default="build/extracted/detector.spice")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--name", default="probe")
    parser.add_argument("--band", type=int, help="ring band; found from a band run when left out")
    options = parser.parse_args()

    # one run folder for the decks
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temperature = header_supply(options.header)
    netlist = cell_netlist(options.detector, folder)
    corner = blocks.Corner(str(Path(options.header).resolve()), str(netlist), folder, vdd, options.name,
                           temperature)
    bench = blocks.Bench(corner, log=print)
    if not bench.aperture_node:
        raise BenchError("the detector has no bottom net")

    # pick the band as the detector bench does
    band = options.band
    if band is None:
        band = choose_band(band_frequencies(bench))
    print(f"{options.name}: {options.detector}, band {band}, vdd {vdd:g} V, {temperature:g} C")

    # two samples, as in the bench's own probe deck
    first_rise = blocks.SAMPLE_AFTER - blocks.PULSE_DELAY_GUESS
    rises = [first_rise + k / blocks.REFERENCE_FREQUENCY for k in range(SAMPLES)]
    vectors = ["samp"] + [f"xdetector.{net}" for net in CHAIN + ["bottom"]]
    run = bench.detector_run(band, RATIO, RING_CONTROL, CENTRE_CODE, rises, blocks.HOLD_READ, extra=vectors)
    waves = dict(run["extra"])
    rows = edge_table(run["stamps"], waves, vdd / 2, run["sampling"])

    # report in ps against each samp fall
    names = ["pulse", "late_rise", "bottom_open", "top_open", "top_b_open", "late_fall", "bottom_close"]
    print("sample " + " ".join(f"{name:>12s}" for name in names) + "   bottom low")
    for k, row in enumerate(rows):
        print(f"{k:6d} " + " ".join(f"{row[name] * 1e12:12.1f}" for name in names)
              + f"   {row['bottom_low']:.3f} V")
    mean = {name: float(np.mean([row[name] for row in rows])) for name in rows[0]}

    # first edge of each chain node after the samp rise and after the samp fall
    print("node       after samp rise   after samp fall")
    for net in CHAIN:
        print(f"{net:10s} {mean[net + '@rise'] * 1e12:15.1f} {mean[net + '@fall'] * 1e12:17.1f}")
    print(f"{options.name}: late rises {mean['late_rise'] * 1e12:+.1f} ps from samp's fall, bottom plates open "
          f"{mean['bottom_open'] * 1e12:.1f} ps and top switches {mean['top_open'] * 1e12:.1f} ps after it, "
          f"order margin {(mean['top_open'] - mean['bottom_open']) * 1e12:+.1f} ps")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)
