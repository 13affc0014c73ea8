"""Cell netlists and instance lines"""

import os
import re
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Ports that the present cells may lack. Every other port of a cell must be wired.
OPTIONAL_PORTS = {"ref", "islew", "vcal", "nz", "vhold", "gain0", "gain1", "gain2", "gain3"}


class BenchError(RuntimeError):
    pass


def kit_cell_include():
    # The cell netlist carries only the kit cells that the blocks use, not the bench's own
    # clkbuf_4 and clkinv_16, so the whole library follows it. ngspice keeps the first
    # definition of a repeated subcircuit.
    return ".include " + str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS)


def subcircuit_ports(netlist_text):
    """Port names of every subcircuit in a netlist, by lower-case name."""
    ports = {}
    joined = re.sub(r"\n\+", " ", netlist_text)
    for match in re.finditer(r"^\.subckt\s+(\S+)((?:[ \t]+\S+)*)", joined, re.I | re.M):
        ports[match.group(1).lower()] = [port.lower() for port in match.group(2).split()]
    return ports


def detector_has_net(netlist_text, net):
    """Whether the detector subcircuit uses a net of that name."""
    match = re.search(r"^\.subckt\s+detector\b(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    return bool(match) and re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", match.group(1)) is not None


def instance(ports, cell, name, nodes):
    """Instance line of a cell with its ports wired by name."""
    if cell not in ports:
        raise BenchError(f"no subcircuit {cell} in the cell netlist")
    missing = [port for port in ports[cell] if port not in nodes]
    if missing:
        raise BenchError(f"{cell}: no node for port(s) {', '.join(missing)}")
    unused = [port for port in nodes if port not in ports[cell] and port not in OPTIONAL_PORTS]
    if unused:
        raise BenchError(f"{cell}: no port(s) {', '.join(unused)}")
    return f"x{name} " + " ".join(nodes[port] for port in ports[cell]) + f" {cell}"
