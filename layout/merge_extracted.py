# Reduced extracted netlists

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "detector.spice"
EXTRACTED = ROOT / "build" / "extracted" / "detector.spice"
OUTPUT = ROOT / "build" / "lumped" / "detector.spice"
FINGERS_OUTPUT = ROOT / "build" / "lumped" / "detector_fingers.spice"
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PRIMITIVE = "sky130_fd_pr__"
DIFFUSION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element_nets(fields):
    """Nets of a subcircuit call: the fields before the model, parameters excluded."""
    positional = [field for field in fields[1:] if "=" not in field]
    return positional[:-1], positional[-1]


def read_subcircuit(text, name):
    """Ports and element lines of one subcircuit."""
    ports, elements, inside = None, [], False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == name:
            ports, inside = fields[2:], True
        elif keyword == ".ends" and inside:
            return ports, elements
        elif inside:
            if keyword.startswith("."):
                raise ValueError(f"{name}: unexpected {fields[0]} inside the subcircuit")
            elements.append(fields)
    raise ValueError(f"no complete subcircuit {name}")


def expand(devices, library_text):
    """Kit cells flattened into their transistors, inner nets named as Magic names them."""
    flat = []
    for fields in devices:
        if fields[0][0].lower() != "x":
            flat.append(fields)
            continue
        nets, model = element_nets(fields)
        if model.startswith(PRIMITIVE):
            flat.append(fields)
            continue
        ports, inner = read_subcircuit(library_text, model)
        if len(ports) != len(nets):
            raise ValueError(f"{fields[0]}: {len(nets)} nets for the {len(ports)} ports of {model}")
        outer = dict(zip(ports, nets))
        for element in inner:
            element_nets_inner, element_model = element_nets(element)
            if not element_model.startswith(PRIMITIVE):
                raise ValueError(f"{model}: nested cell {element_model}")
            mapped = [outer.get(net, f"{fields[0]}_{net.replace('#', '')}") for net in element_nets_inner]
            parameters = [f"{key}={value(text):.6g}" if text.lower().endswith("u") else f"{key}={text}"
                          for key, text in (field.split("=", 1) for field in element if "=" in field)]
            flat.append([f"{fields[0]}_{element[0]}"] + mapped + [element_model] + parameters)
    return flat


def conduction_edges(elements):
    """Pairs of nets joined through a channel or a resistor body."""
    edges = defaultdict(set)
    for fields in elements:
        if fields[0][0].lower() != "x":
            continue
        nets, model = element_nets(fields)
        if "fet" in model:
            pair = (nets[0], nets[2])
        elif "res" in model:
            pair = (nets[0], nets[1])
        else:
            continue
        edges[pair[0]].add(pair[1])
        edges[pair[1]].add(pair[0])
    return edges


def nearest(net, known, edges):
    """Schematic nets at the fewest devices from a layout-only net, ties kept."""
    seen, frontier = {net}, [net]
    while frontier:
        following = set()
        for node in frontier:
            following.update(edges[node] - seen)
        found = sorted(node for node in following if node in known)
        if found:
            return found
        seen |= following
        frontier = sorted(following)
    return []


def merge(schematic_text, extracted_text, library_text="", name="detector"):
    """Schematic devices plus every extracted capacitor, with layout-only nets lumped."""
    ports, devices = read_subcircuit(schematic_text, name)
    devices = expand(devices, library_text)
    extracted_ports, extracted = read_subcircuit(extracted_text, name)
    if extracted_ports != ports:
        raise ValueError(f"port order differs: {' '.join(extracted_ports)} against {' '.join(ports)}")

    # collect the nets that the schematic names
    known = set(ports)
    for fields in devices:
        if fields[0][0].lower() == "c":
            known.update(fields[1:3])
        else:
            known.update(element_nets(fields)[0])

    # map every capacitor end onto a schematic net
    edges = conduction_edges(extracted)
    targets = {}
    pairs = defaultdict(float)
    totals = {"magic": 0.0, "kept": 0.0, "moved": 0.0, "dropped": 0.0, "capacitors": 0}
    for fields in extracted:
        if fields[0][0].lower() != "c":
            continue
        first, second, capacitance = fields[1], fields[2], value(fields[3])
        totals["magic"] += capacitance
        totals["capacitors"] += 1
        ends = []
        for net in (first, second):
            if net not in known and net not in targets:
                targets[net] = nearest(net, known, edges)
                if not targets[net]:
                    raise ValueError(f"{net}: no schematic net reachable through a device")
            ends.append([net] if net in known else targets[net])
        if first in known and second in known:
            totals["kept"] += capacitance
        share = capacitance / (len(ends[0]) * len(ends[1]))
        for one in ends[0]:
            for other in ends[1]:
                if one == other:
                    totals["dropped"] += share
                    continue
                pairs[tuple(sorted((one, other)))] += share
                if not (first in known and second in known):
                    totals["moved"] += share
    totals["lumped"] = sum(pairs.values())

    # write the schematic's devices, then one capacitor a net pair
    lines = [f"* {name}, schematic devices with the extracted capacitance, written by layout/merge_extracted.py",
             f".subckt {name} {' '.join(ports)}"]
    lines += [" ".join(fields) for fields in devices]
    for index, (pair, capacitance) in enumerate(sorted(pairs.items())):
        lines.append(f"Cx{index} {pair[0]} {pair[1]} {capacitance:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", totals, targets


def merge_fingers(extracted_text, name="detector"):
    """Magic's netlist with identical parallel fingers joined into one device with m."""
    ports, extracted = read_subcircuit(extracted_text, name)
    groups = {}
    others = []
    for fields in extracted:
        if fields[0][0].lower() != "x" or "fet" not in element_nets(fields)[1]:
            others.append(fields)
            continue
        (drain, gate, source, body), model = element_nets(fields)
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        count = int(value(parameters.pop("m", "1")))
        diffusion = {key: value(parameters.pop(key)) for key in DIFFUSION if key in parameters}

        # order drain and source by name, so that flipped fingers join
        if source < drain:
            drain, source = source, drain
            diffusion = {SWAPPED[key]: area for key, area in diffusion.items()}
        key = (model, drain, gate, source, body, tuple(sorted(parameters.items())), tuple(sorted(diffusion)))
        if key not in groups:
            groups[key] = {"name": fields[0], "sizes": [f"{item}={text}" for item, text in parameters.items()],
                           "count": 0, "diffusion": dict.fromkeys(diffusion, 0.0)}
        groups[key]["count"] += count
        for item, area in diffusion.items():
            groups[key]["diffusion"][item] += area * count

    # write one device a group, its diffusion the mean of its fingers
    lines = [f"* {name}, Magic's netlist with parallel fingers joined, written by layout/merge_extracted.py",
             f".subckt {name} {' '.join(ports)}"]
    for (model, drain, gate, source, body, *_), group in groups.items():
        count = group["count"]
        fields = [group["name"], drain, gate, source, body, model] + group["sizes"]
        fields.append(f"m={count}")
        fields += [f"{item}={group['diffusion'][item] / count:.6g}" for item in DIFFUSION if item in group["diffusion"]]
        lines.append(" ".join(fields))
    lines += [" ".join(fields) for fields in others]
    lines.append(f".ends {name}")
    fingers = sum(group["count"] for group in groups.values())
    return "\n".join(lines) + "\n", {"fingers": fingers, "transistors": len(groups),
                                     "others": sum(1 for fields in others if fields[0][0].lower() != "c")}


def shown(path):
    path = path.resolve()
    return path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path


def main():
    parser = argparse.ArgumentParser(description="schematic devices plus Magic's capacitors")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--library", type=Path, default=CELL_LIBRARY)
    parser.add_argument("--output", type=Path)
    parser.add_argument("--fingers", action="store_true", help="join Magic's parallel fingers instead")
    arguments = parser.parse_args()

    # join Magic's parallel fingers
    if arguments.fingers:
        output = arguments.output or FINGERS_OUTPUT
        try:
            text, counts = merge_fingers(arguments.extracted.read_text())
        except (OSError, ValueError) as error:
            sys.exit(f"merge_extracted: {error}")
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
        print(f"merge_extracted: {counts['fingers']} fingers joined into {counts['transistors']} transistors, "
              f"{counts['others']} other devices and every capacitor as extracted, written to {shown(output)}")
        return

    # lump Magic's capacitors onto the schematic's devices
    output = arguments.output or OUTPUT
    try:
        text, totals, targets = merge(arguments.schematic.read_text(), arguments.extracted.read_text(),
                                       arguments.library.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"merge_extracted: {error}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    femto = 1e15
    print(f"merge_extracted: {totals['capacitors']} capacitors, {totals['magic'] * femto:.1f} fF in Magic's netlist, "
          f"{totals['lumped'] * femto:.1f} fF written ({totals['kept'] * femto:.1f} fF kept, "
          f"{totals['moved'] * femto:.1f} fF moved from {len(targets)} layout-only nets, "
          f"{totals['dropped'] * femto:.1f} fF dropped within one net)")
    print(f"merge_extracted: written to {shown(output)}")


if __name__ == "__main__":
    main()
