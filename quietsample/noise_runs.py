"""Ring noise simulations and jitter budget"""

import math
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from quietsample import edges, noise
from quietsample.transistor_loop import TRANSMITTER_LOAD, kit_cell_include

SETTLE = 24e-9
STEP = 5e-12
# The nudge runs measure frequency alone, so they take the staircases' 50 steps a cycle.
NUDGE_STEP = 16e-12
# The buffer chains need settled edges only, with the period within 0.1 % of its final value.
CHAIN_SETTLE = 16e-9
KICK_CYCLES = 5
FULL_KICKS = 24
HALF_PAIRS = (23, 0, 11, 12)
KICK_CHARGE = 2e-15
KICK_RISE = 2e-12
KICK_FLAT = 6e-12
FROZEN_PHASES = 36
NUDGE = 0.5e-6
NOISE_SWEEP = "dec 5 1k 1g 1"
BAND_LOW = 0.8e9
BAND_HIGH = 1.0e9
CARRIER_OFFSET = 1e6

EDGE_SWEEP = "dec 5 1k 10g 1"
WHITE_BAND = (100e6, 1e9)

# ring instance and the nodes the kicks and the frozen points reach
RING_NODES = ("xring.n1", "xring.n2", "xring.n3")
SHARED_DEVICES = ("xmv", "xrv", "xmoff", "xmpd", "xmpc", "xmnd")
STAGE_DEVICE = re.compile(r"^x(sp|sn|ip|in)[123]$")


class NoiseRunError(RuntimeError):
    pass


def ring_lines(band, vctrl, vdd):
    """Bias, ring and the ring's own loads at a preset band and vctrl."""
    bits = [vdd if (band >> k) & 1 else 0.0 for k in range(3)]
    return f"""* supplies and presets
vdd vdd 0 {vdd:g}
vload vload 0 {vdd:g}
ven en 0 {vdd:g}
vpreset vhold 0 0
vctrl vctrl 0 dc {vctrl:.6g} ac 1
vband0 band0 0 {bits[0]:g}
vband1 band1 0 {bits[1]:g}
vband2 band2 0 {bits[2]:g}

* bias and ring
* Change the bias and ring port lists here only, every deck of the budget takes them from here.
xbias vdd 0 en nbias pbias vmid vcal bias
xring vdd 0 vctrl band0 band1 band2 nbias vhold ph_s ph_d ph_o ring

* sampler copy on ph_s, tracking
xtgn ph_s vload hold 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp ph_s 0 hold vload sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cws ph_s 0 5f

* divider and pulse generator inputs on ph_d, output buffer input on ph_o
xdivin ph_d 0 0 vload vload div_in sky130_fd_sc_hd__inv_1
xpgin ph_d 0 0 vload vload pg_in sky130_fd_sc_hd__inv_1
xoutin ph_o 0 0 vload vload out_in sky130_fd_sc_hd__inv_4
"""


def deck_head(title, env):
    return f"""* {title}
.include {env['header']}
.include {env['netlist']}
{kit_cell_include()}
"""


def kick_source(kicks):
    """PWL current into the first ring node, one trapezoid per (time, charge)."""
    points = ["0 0"]
    for start, charge in kicks:
        height = charge / (KICK_RISE + KICK_FLAT)
        for offset, value in ((0, 0), (KICK_RISE, height), (KICK_RISE + KICK_FLAT, height),
                              (2 * KICK_RISE + KICK_FLAT, 0)):
            points.append(f"{start + offset:.6e} {value:.6e}")
    body = "\n+ ".join(points)
    return f"ikick 0 {RING_NODES[0]} pwl(\n+ {body})\n"


def transient_control(stop, data, vectors, step=STEP):
    """Start of the ring from one low node, the transient and its written vectors."""
    return f""".ic v({RING_NODES[0]})=0
.options method=trap

.control
set num_threads=1
tran {step:g} {stop:.6e} 0 {step:g}
wrdata {data} {vectors}
.endc
.end
"""


def transient_deck(env, setting, stop, data, kicks=(), nudge=0.0, step=STEP):
    nodes = " ".join(f"v({node})" for node in RING_NODES)
    kick = kick_source(kicks) if kicks else ""
    return (deck_head("ring impulse sensitivity", env)
            + ring_lines(setting["band"], setting["vctrl"], env["vdd"])
            + f"""
* steady current into nbias
inudge 0 nbias dc {nudge:.6e}

* charge packets
{kick}
""" + transient_control(stop, data, nodes, step))


def frozen_deck(env, setting, points, weights, folder, rest):
    """Ring nodes held at each phase, noise current into them weighted by the ISF.

    The holding sources' currents pass through CCVS in series, so the output
    is the ISF-weighted sum and a shared source adds coherently over stages.
    The first node's capacitance is read at point rest, where it sits near a rail.
    """
    first = points[rest]
    lines = [deck_head("ring noise at frozen phases", env),
             ring_lines(setting["band"], setting["vctrl"], env["vdd"]),
             "* hold the ring nodes"]
    for k, node in enumerate(RING_NODES):
        ac = " ac 1" if k == 0 else ""
        lines.append(f"vhold{k + 1} {node} 0 dc {first[k]:.6f}{ac}")
    lines.append("\n* weighted sum of the held currents")
    lines.append(f"hweight1 sum1 sum2 vhold1 {weights[0][0]:.6g}")
    lines.append(f"hweight2 sum2 sum3 vhold2 {weights[0][1]:.6g}")
    lines.append(f"hweight3 sum3 0 vhold3 {weights[0][2]:.6g}")
    lines.append("inudge 0 nbias dc 0 ac 0")
    lines.append(".options sparse")
    lines.append("\n.control\nset num_threads=1\nset filetype=ascii")

    # measure the first node's capacitance for q_max
    lines.append("ac lin 1 1g 1g")
    lines.append(f"wrdata {folder / 'node_admittance.txt'} i(vhold1)")
    lines.append("alter vhold1 acmag = 0")

    # run one noise analysis a phase
    for j, (voltages, gains) in enumerate(zip(points, weights)):
        for k in range(3):
            lines.append(f"alter vhold{k + 1} dc = {voltages[k]:.6f}")
            lines.append(f"alter hweight{k + 1} gain = {gains[k]:.6g}")
        lines.append(f"noise v(sum1) vctrl {NOISE_SWEEP}")
        lines.append(f"setplot noise{2 * j + 1}")
        lines.append(f"write {folder / f'frozen_{j:02d}.raw'}")

        # weigh a slow current into nbias the same way
        lines.append("alter vctrl acmag = 0")
        lines.append("alter inudge acmag = 1")
        lines.append("ac lin 1 1k 1k")
        lines.append(f"wrdata {folder / f'nudge_{j:02d}.txt'} v(sum1)")
        lines.append("alter inudge acmag = 0")
        lines.append("alter vctrl acmag = 1")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def run_deck(text, path, log):
    path = Path(path)
    path.write_text(text)
    listing = path.with_suffix(".log")
    started = resource_seconds()
    with listing.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    used = resource_seconds()
    output = listing.read_text()
    if result.returncode != 0:
        raise NoiseRunError(f"ngspice exit {result.returncode} on {path}, see {listing}")
    for pattern in ("Error", "singular", "Timestep too small", "aborted"):
        if pattern in output:
            raise NoiseRunError(f"ngspice reported '{pattern}' on {path}, see {listing}")
    log(f"# {path.name} done, {used - started:.0f} CPU s in ngspice")
    return output


def resource_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_ascii_raw(path, allow_nan=False):
    """Vectors of an ngspice ASCII raw file as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: raw file not found")
    lines = path.read_text().splitlines()
    header = {}
    names = []
    k = 0
    while k < len(lines) and not lines[k].startswith("Values:"):
        line = lines[k]
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for row in lines[k + 1:k + 1 + count]:
                fields = row.split()
                if len(fields) < 3:
                    raise ValueError(f"{path}: garbled variable line {row!r}")
                names.append(fields[1])
            k += count
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        k += 1
    if k >= len(lines) or not names:
        raise ValueError(f"{path}: no variables or values")
    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex data is not read here")
    points = int(header.get("No. Points", "-1"))
    numbers = []
    for line in lines[k + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise ValueError(f"{path}: non-numeric value {line!r}") from None
    if points <= 0 or len(numbers) != points * len(names):
        raise ValueError(f"{path}: {len(numbers)} values for {points} points of {len(names)} vectors")
    table = np.array(numbers).reshape(points, len(names))
    if np.any(np.isinf(table)) or (not allow_nan and np.any(np.isnan(table))):
        raise ValueError(f"{path}: non-finite value")
    return {name: table[:, i] for i, name in enumerate(names)}


def device_spectra(vectors, unreadable=None):
    """{device: (white, flicker)} output noise amplitudes (V/sqrt(Hz)) of one .noise run.

    A device with a non-finite figure raises, or is left out and added to the
    set unreadable when one is given.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    name_set = set(names)
    totals = []
    for name in names:
        if name.endswith("1overf"):
            continue
        if (name + ".1overf") in name_set or (name + "_1overf") in name_set:
            totals.append(name)
    if not totals:
        raise ValueError("no device noise vectors")
    spectra = {}
    for name in totals:
        flicker_name = name + ".1overf" if (name + ".1overf") in name_set else name + "_1overf"
        total = vectors[name]
        flicker = vectors[flicker_name]
        device = re.sub(r"^onoise[._]", "", name)
        if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
            if unreadable is None:
                raise ValueError(f"non-finite noise of {device}")
            unreadable.add(device)
            continue
        white = np.sqrt(np.clip(total ** 2 - flicker ** 2, 0, None))
        spectra[device] = (white, flicker)
    return spectra


def source_group(device):
    """Budget line of a device from its instance path."""
    parts = device.split(".")
    if len(parts) >= 2 and parts[0] in ("m", "r", "c", "d", "x"):
        parts = parts[1:]
    if parts[0] == "xbias":
        return "bias block"
    if parts[0] == "xring" and len(parts) > 1:
        if parts[1] in SHARED_DEVICES:
            return "ring references"
        if STAGE_DEVICE.match(parts[1]):
            return "ring stages"
        return "ring buffers and switches"
    return "ring loads"


def ring_setting(parameters):
    return {"band": int(parameters["band"]), "vctrl": float(parameters["vctrl"])}


def free_run(env, folder, setting, log, name="ring_free", nudge=0.0, step=STEP):
    """Short transient of the free-running ring: time, node voltages, rising edges, period."""
    data = folder / f"{name}.txt"
    run_deck(transient_deck(env, setting, SETTLE, data, nudge=nudge, step=step), folder / f"{name}.sp", log)
    t, values = edges.read_waveforms(data)
    rises = edges.crossings(t, values[:, 0], env["vdd"] / 2, "rise")
    rises = rises[rises > SETTLE / 2]
    if len(rises) < 6:
        raise NoiseRunError(f"ring does not oscillate, {len(rises)} edges in {SETTLE * 1e9:.0f} ns")
    return t, values, rises, float(np.mean(np.diff(rises[-5:])))


def nudge_sensitivity(env, folder, setting, log):
    """Frequency change per ampere of steady current into nbias, from two transients."""
    frequencies = []
    for sign, name in ((1, "ring_nudge_up"), (-1, "ring_nudge_down")):
        period = free_run(env, folder, setting, log, name, sign * NUDGE, NUDGE_STEP)[3]
        frequencies.append(1 / period)
    return (frequencies[0] - frequencies[1]) / (2 * NUDGE)


def measure_isf(env, folder, setting, log):
    """Run the kicked transient; return the ISF table and the waveform facts."""
    vdd = env["vdd"]

    # find the free-running period and the frozen points
    t, values, rises, period = free_run(env, folder, setting, log)
    frequency = 1 / period
    log(f"# free-running ring at band {setting['band']}, vctrl {setting['vctrl']:.4f} V: "
        f"{frequency / 1e9:.4f} GHz")
    if not BAND_LOW <= frequency <= BAND_HIGH:
        raise NoiseRunError(f"ring at {frequency / 1e9:.3f} GHz, outside 0.8 to 1.0 GHz")
    delays = []
    for k in (1, 2):
        node_rises = edges.crossings(t, values[:, k], vdd / 2, "rise")
        node_rises = node_rises[node_rises > rises[-2]]
        if len(node_rises) == 0:
            raise NoiseRunError(f"no rising edge on {RING_NODES[k]}")
        delays.append(float(np.mod(node_rises[0] - rises[-2], period)))
    phases = 2 * math.pi * np.arange(FROZEN_PHASES) / FROZEN_PHASES
    sample_times = rises[-2] + phases / (2 * math.pi) * period
    points = [[float(np.interp(ts, t, values[:, k])) for k in range(3)] for ts in sample_times]

    # place the packets, each half packet right after its full one
    plan = []
    for i in range(FULL_KICKS):
        plan.append((i, KICK_CHARGE))
        if i in HALF_PAIRS:
            plan.append((i, KICK_CHARGE / 2))
    kicks = []
    for m, (i, charge) in enumerate(plan):
        start = rises[-1] + (m + 1) * KICK_CYCLES * period + i / FULL_KICKS * period
        kicks.append((start, charge))
    stop = kicks[-1][0] + (KICK_CYCLES + 1) * period
    log(f"# {len(kicks)} charge packets of {KICK_CHARGE * 1e15:g} and "
        f"{KICK_CHARGE * 5e14:g} fC, {stop * 1e9:.0f} ns transient")

    # measure each lasting shift
    data = folder / "ring_kicked.txt"
    run_deck(transient_deck(env, setting, stop, data, kicks), folder / "ring_kicked.sp", log)
    t, values = edges.read_waveforms(data)
    kicked_rises = edges.crossings(t, values[:, 0], vdd / 2, "rise")
    full_theta, full_shift, pairs = [], [], []
    for (i, charge), (start, _) in zip(plan, kicks):
        centre = start + KICK_RISE + KICK_FLAT / 2
        shift, _, theta = noise.kick_phase_shift(kicked_rises, centre)
        if charge == KICK_CHARGE:
            full_theta.append(theta)
            full_shift.append(shift)
        else:
            pairs.append((full_shift[-1], shift, theta))

    return {"frequency": frequency, "period": period, "delays": delays, "points": points,
            "phases": phases, "theta": np.array(full_theta), "shift": np.array(full_shift),
            "pairs": pairs}


def halving_ratio(pairs):
    """Mean of half-packet over full-packet shift where the full shift is not small."""
    if not pairs:
        raise ValueError("no half packets")
    largest = max(abs(full) for full, _, _ in pairs)
    if largest <= 0:
        raise ValueError("no phase shift from any full packet")
    ratios = [half / full for full, half, _ in pairs if abs(full) >= 0.2 * largest]
    return float(np.mean(ratios)), ratios


def frozen_noise(env, folder, setting, isf, theta_table, gamma_table, log):
    """ISF-weighted white and flicker densities of every source group, by frequency."""
    offsets = [0.0, 2 * math.pi * isf["delays"][0] / isf["period"],
               2 * math.pi * isf["delays"][1] / isf["period"]]
    weights = [[float(noise.isf_at(theta_table, gamma_table, theta - offset)) for offset in offsets]
               for theta in isf["phases"]]
    vdd = env["vdd"]
    rest = int(np.argmax([abs(point[0] - vdd / 2) for point in isf["points"]]))
    run_deck(frozen_deck(env, setting, isf["points"], weights, folder, rest),
             folder / "ring_frozen.sp", log)


    # read the first node's capacitance
    admittance = np.loadtxt(folder / "node_admittance.txt", ndmin=2)
    if admittance.shape[1] < 3:
        raise NoiseRunError("node admittance not written as a complex value")
    capacitance = abs(admittance[0, 2]) / (2 * math.pi * admittance[0, 0])

    # signed cycle mean of the weighted response to a slow nbias current
    responses = []
    for j in range(len(isf["phases"])):
        row = np.loadtxt(folder / f"nudge_{j:02d}.txt", ndmin=2)
        if row.shape[1] < 3 or not np.all(np.isfinite(row)):
            raise NoiseRunError(f"nudge_{j:02d}.txt is not a complex value")
        responses.append(row[0, 1])
    nudge = {"signed": float(np.mean(responses)) / (2 * math.pi),
             "magnitude": float(np.mean(np.abs(responses))) / (2 * math.pi)}

    # Average white noise in power but flicker in amplitude, because a slow source shifts the
    # frequency by its ISF-weighted cycle mean. ngspice gives magnitudes only, so the flicker
    # mean is an upper bound, and the nbias check compares it with a signed mean.
    white, flicker, frequency, unreadable = {}, {}, None, set()
    for j in range(len(isf["phases"])):
        vectors = noise_raw(folder / f"frozen_{j:02d}.raw")
        if frequency is None:
            frequency = vectors["frequency"]
        for device, (w, f) in device_spectra(vectors, unreadable).items():
            group = source_group(device)
            white.setdefault(group, {}).setdefault(device, np.zeros_like(frequency))
            flicker.setdefault(group, {}).setdefault(device, np.zeros_like(frequency))
            white[group][device] += w ** 2 / len(isf["phases"])
            flicker[group][device] += f / len(isf["phases"])

    # The kit's models return nan for the thermal noise of a few fully-on switches. Leave such
    # a device out where its path to the ring nodes is through a buffer, and stop otherwise.
    for device in sorted(unreadable):
        group = source_group(device)
        if group in ("bias block", "ring references", "ring stages"):
            raise NoiseRunError(f"ngspice gives no noise figure for {device} ({group})")
        log(f"# {device} ({group}) left out: ngspice gives nan for its noise at some phases")
        white[group].pop(device, None)
        flicker[group].pop(device, None)
    groups = {}
    for group in white:
        groups[group] = (sum(white[group].values()),
                         sum(amplitude ** 2 for amplitude in flicker[group].values()))
    return frequency, groups, capacitance, nudge


def fet_lines(netlist_text, cell):
    """(drain, gate) of every kit fet of a subcircuit, lower case."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", joined, re.I | re.M | re.S)
    if not match:
        raise NoiseRunError(f"no subcircuit {cell} in the netlist")
    pairs = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xXmM" and any("fet" in field for field in fields[5:6]):
            pairs.append((fields[1].lower(), fields[2].lower()))
    return pairs


def buffer_chain(netlist_text, cell, starts, stop):
    """Nodes from one of starts to stop through the inverters of a cell, walked back from stop."""
    driven_by = {}
    for drain, gate in fet_lines(netlist_text, cell):
        driven_by.setdefault(drain, set()).add(gate)
    chain = [stop]
    while chain[-1] not in starts:
        gates = driven_by.get(chain[-1], set()) - set(chain)
        if len(gates) != 1:
            raise NoiseRunError(f"{cell}: node {chain[-1]} is driven from {len(gates)} gates, expected one")
        chain.append(gates.pop())
    return chain[::-1]


def stage_timing_variance(current_density, capacitance, slope, swing):
    """Timing variance of one switching stage from its white noise current.

    A one-sided density S (A^2/Hz) integrated over the edge's own duration
    swing / slope leaves a charge variance S swing / (2 slope), which moves the
    crossing by that charge over C slope.
    """
    if current_density < 0 or capacitance <= 0 or slope <= 0 or swing <= 0:
        raise ValueError("density must not be negative, capacitance, slope and swing must be positive")
    return current_density * swing / (2 * capacitance ** 2 * slope ** 3)


def chain_transient_deck(env, setting, nodes, data):
    """Free-running ring with the output buffer and its load, writing every chain node."""
    probes = " ".join(f"v({node})" for node in (*RING_NODES, *nodes))
    return (deck_head("buffer chains in the running ring", env)
            + ring_lines(setting["band"], setting["vctrl"], env["vdd"])
            + "* output buffer and the transmitter load on ph_o\nxout vload 0 ph_o clk_out outbuf\n"
            + TRANSMITTER_LOAD
            + transient_control(CHAIN_SETTLE, data, probes))


def chain_noise_deck(env, setting, nodes, stages, folder):
    """Ring and chain nodes held at each stage's crossing, noise current of that stage's output."""
    held = [*RING_NODES, *nodes]
    first = stages[0]["held"]
    lines = [deck_head("buffer stages frozen at their crossings", env),
             ring_lines(setting["band"], setting["vctrl"], env["vdd"]),
             "* output buffer and the transmitter load on ph_o",
             "xout vload 0 ph_o clk_out outbuf",
             TRANSMITTER_LOAD,
             "* hold every ring and chain node, and sense each chain node's current"]
    for k, node in enumerate(held):
        lines.append(f"vchain{k} {node} 0 dc {first[k]:.6f} ac 0")
        if k >= len(RING_NODES):
            lines.append(f"hsense{k} sense{k} 0 vchain{k} 1")
    lines += [".options sparse", "", ".control", "set num_threads=1", "set filetype=ascii"]
    for stage in stages:
        index = held.index(stage["node"])
        for k, voltage in enumerate(stage["held"]):
            lines.append(f"alter vchain{k} dc = {voltage:.6f}")
        lines += [f"alter vchain{index} acmag = 1", "alter vctrl acmag = 0", "ac lin 1 1g 1g",
                  f"wrdata {folder / f'stage_{index}_admittance.txt'} i(vchain{index})",
                  f"alter vchain{index} acmag = 0", "alter vctrl acmag = 1",
                  f"noise v(sense{index}) vctrl {EDGE_SWEEP}", "setplot previous",
                  f"wrdata {folder / f'stage_{index}_noise.txt'} onoise_spectrum"]
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def last_crossing(stamps, waveform, level, before, direction=None):
    """Time and slope of a node's last crossing of level before a time."""
    found = []
    for way in ((direction,) if direction else ("rise", "fall")):
        found += [(moment, way) for moment in edges.crossings(stamps, waveform, level, way) if moment < before]
    if not found:
        raise NoiseRunError(f"no crossing of {level:.3f} V before {before * 1e9:.2f} ns")
    moment, _ = max(found)
    span = 2 * STEP
    slope = (np.interp(moment + span, stamps, waveform) - np.interp(moment - span, stamps, waveform)) / (2 * span)
    return float(moment), float(abs(slope))


def chain_timing(env, folder, setting, sampling_level, log):
    """Timing variance of one ph_s edge at the sampling level and one rising clk_out edge.

    Each inverter of a chain is frozen where its output crosses mid-swing on
    the way to that edge, with its input, the ring and every other chain node
    held. Its output noise current over the edge's duration, over its node
    capacitance and slope, is its timing variance, and the stages add.
    """
    netlist = Path(env["netlist"]).read_text()
    ring_nodes = [node.split(".")[1] for node in RING_NODES]
    to_phs = ["xring." + node for node in buffer_chain(netlist, "ring", ring_nodes, "ph_s")[1:-1]] + ["ph_s"]
    to_pho = ["xring." + node for node in buffer_chain(netlist, "ring", ring_nodes, "ph_o")[1:-1]] + ["ph_o"]
    to_out = ["xout." + node for node in buffer_chain(netlist, "outbuf", ["ph_o"], "clk_out")[1:-1]]
    to_out.append("clk_out")
    nodes = [*to_phs, *to_pho, *to_out]

    # run the ring with both chains
    data = folder / "chains.txt"
    run_deck(chain_transient_deck(env, setting, nodes, data), folder / "chains.sp", log)
    stamps, values = edges.read_waveforms(data)
    waves = dict(zip([*RING_NODES, *nodes], values.T))
    vdd = env["vdd"]

    # walk back from each final edge, stage by stage
    stages = {}
    for name, chain, level, direction in (("phs", to_phs, sampling_level, "fall"),
                                          ("out", [*to_pho, *to_out], vdd / 2, "rise")):
        moment = stamps[-1] - 0.5e-9
        found = []
        for position, node in enumerate(reversed(chain)):
            last = position == 0
            moment, slope = last_crossing(stamps, waves[node], level if last else vdd / 2, moment,
                                          direction if last else None)
            held = [float(np.interp(moment, stamps, waves[other])) for other in [*RING_NODES, *nodes]]
            held[[*RING_NODES, *nodes].index(node)] = level if last else vdd / 2
            found.append({"node": node, "moment": moment, "slope": slope, "held": held})
        stages[name] = found
    every = stages["phs"] + stages["out"]
    run_deck(chain_noise_deck(env, setting, nodes, every, folder), folder / "chains_noise.sp", log)

    # add the stages of each chain
    held_nodes = [*RING_NODES, *nodes]
    variances = {}
    for name, found in stages.items():
        total = 0.0
        for stage in found:
            index = held_nodes.index(stage["node"])
            admittance = np.loadtxt(folder / f"stage_{index}_admittance.txt", ndmin=2)
            spectrum = np.loadtxt(folder / f"stage_{index}_noise.txt", ndmin=2)
            if admittance.shape[1] < 3 or spectrum.shape[1] < 2 or not np.all(np.isfinite(spectrum[:, :2])):
                raise NoiseRunError(f"stage {stage['node']}: no finite admittance or noise")
            capacitance = abs(admittance[0, 2]) / (2 * math.pi * admittance[0, 0])
            white = spectrum[(spectrum[:, 0] >= WHITE_BAND[0]) & (spectrum[:, 0] <= WHITE_BAND[1]), 1]
            if len(white) == 0:
                raise NoiseRunError(f"stage {stage['node']}: no noise points in the white band")
            variance = stage_timing_variance(float(np.mean(white ** 2)), capacitance, stage["slope"], vdd)
            total += variance
            log(f"# {name} chain, {stage['node']}: {capacitance * 1e15:.1f} fF, slope "
                f"{stage['slope'] * 1e-9:.2f} mV/ps, {math.sqrt(variance) * 1e15:.1f} fs rms")
        variances[name] = total
    return variances["phs"], variances["out"]


def noise_raw(path):
    vectors = read_ascii_raw(path, allow_nan=True)
    if "frequency" not in vectors:
        raise ValueError(f"{path}: no frequency vector")
    return vectors


def log_interpolate(x, xp, fp):
    floor = 1e-60
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, floor))))



# The transconductor's input noise is a hand estimate: the thermal noise of its two
# degeneration resistors, doubled for the pair and the mirrors.
DEGENERATION = 150e3
LOOP_COMMON = {"k": 2, "fref": 50e6, "c_hold": 100e-15, "reference_l": 10 ** (-150 / 10)}


def loop_noise_parameters(loop, temperature):
    """Loop figures of a corner with the fixed noise terms added."""
    parameters = dict(LOOP_COMMON, **loop)
    parameters["temperature"] = temperature
    parameters["gm_noise"] = 2 * 4 * noise.BOLTZMANN * temperature * 2 * DEGENERATION
    return parameters

def jitter_budget(env, folder, loop_parameters, log=print):
    """Ring phase noise from its ISF and .noise, and the loop's integrated jitter.

    env holds header, netlist and vdd of the corner. loop_parameters holds the
    lock band and vctrl, the linear loop (held_gain, gm, k, n, r, c1, c2, kvco,
    fref) and the other sources (temperature, c_hold, gm_noise, reference_l).
    Returns the figures and writes phase_noise.csv into folder.
    """
    ring = ring_noise(env, folder, ring_setting(loop_parameters), log)
    return loop_budget(env, folder, ring, loop_parameters, log)


def ring_noise(env, folder, setting, log=print):
    """Free-running ring phase noise at the lock band and vctrl of setting, from its ISF and .noise.

    It needs nothing of the loop, so the model bench runs it beside the detector's runs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]

    # impulse sensitivity function
    isf = measure_isf(env, folder, setting, log)
    ratio, ratios = halving_ratio(isf["pairs"])
    log("# halving the packet: shift ratios " + " ".join(f"{r:.3f}" for r in ratios))
    log(f"# halving the packet scales the shift by {ratio:.3f} (0.5 expected)")
    if not 0.4 <= ratio <= 0.6:
        raise NoiseRunError(f"phase shift not linear in the packet, ratio {ratio:.3f}")

    # sources at the frozen phases
    theta, gamma_per_q = noise.isf_from_kicks(isf["theta"], isf["shift"], KICK_CHARGE, 1.0)
    frequency, groups, capacitance, nudge = frozen_noise(env, folder, setting, isf, theta,
                                                         gamma_per_q, log)
    q_max = capacitance * vdd
    gamma = gamma_per_q * q_max
    gamma_rms, gamma_dc = noise.isf_statistics(theta, gamma)
    log(f"# first ring node {capacitance * 1e15:.1f} fF, q_max {q_max * 1e15:.1f} fC, "
        f"Gamma_rms {gamma_rms:.3f}, Gamma_dc {gamma_dc:+.3f}")

    # check the flicker weighting against a direct frequency shift
    simulated = nudge_sensitivity(env, folder, setting, log)
    log(f"# steady current into nbias: ISF predicts {nudge['signed'] * 1e-12:+.3f} MHz/uA "
        f"({nudge['magnitude'] * 1e-12:.3f} in magnitude), transients give "
        f"{simulated * 1e-12:+.3f} MHz/uA")
    if simulated == 0:
        raise NoiseRunError("no frequency change for a current into nbias")
    dc_check = nudge["signed"] / simulated

    # free-running ring, weights were Gamma/q_max per unit of q_max
    grid = noise.offset_grid()
    ring_parts = {}
    white_total = np.zeros_like(grid)
    flicker_total = np.zeros_like(grid)
    for group, (white, flicker) in sorted(groups.items()):
        w = log_interpolate(grid, frequency, white)
        f = log_interpolate(grid, frequency, flicker)
        white_l, flicker_l = noise.ring_phase_noise(grid, w, f, 1.0)
        ring_parts[group] = white_l + flicker_l
        white_total += white_l
        flicker_total += flicker_l
    ring_l = white_total + flicker_total
    at_offset = float(log_interpolate(np.array([CARRIER_OFFSET]), grid, ring_l)[0])
    corner = noise.flicker_corner(grid, white_total, flicker_total)
    for group, part in ring_parts.items():
        value = float(log_interpolate(np.array([CARRIER_OFFSET]), grid, part)[0])
        log(f"# ring {group}: {noise.dbc(value):.1f} dBc/Hz at 1 MHz")
    log(f"# free-running ring: {noise.dbc(at_offset):.1f} dBc/Hz at 1 MHz, "
        f"1/f^3 corner {corner / 1e3:.0f} kHz")
    return {"setting": setting, "isf": isf, "halving_ratio": ratio, "gamma_rms": gamma_rms,
            "gamma_dc": gamma_dc, "q_max": q_max, "dc_check": dc_check, "grid": grid,
            "ring_parts": ring_parts, "ring_l": ring_l, "at_offset": at_offset, "corner": corner}


def loop_budget(env, folder, ring, loop_parameters, log=print):
    """The loop's integrated jitter by source, from the free-running ring of ring_noise.

    Returns the figures and writes phase_noise.csv into folder.
    """
    folder = Path(folder)
    setting = ring["setting"]
    if setting != ring_setting(loop_parameters):
        raise NoiseRunError(f"ring noise taken at {setting}, loop at {ring_setting(loop_parameters)}")
    grid, ring_parts, ring_l = ring["grid"], ring["ring_parts"], ring["ring_l"]

    # buffer edges at their crossings
    loop_parameters = dict(loop_parameters)
    loop_parameters["phs_timing"], loop_parameters["output_timing"] = chain_timing(
        env, folder, setting, loop_parameters["sampling_level"], log)

    # closed loop, each source on its own transfer
    bandwidth = noise.closed_loop_bandwidth(loop_parameters)
    log(f"# linear loop: closed-loop bandwidth {bandwidth / 1e6:.2f} MHz")
    log(f"# reference assumed at {noise.dbc(loop_parameters['reference_l']):.0f} dBc/Hz "
        f"at {loop_parameters['fref'] / 1e6:.0f} MHz (an assumption, not a simulation)")
    sources = noise.loop_sources(grid, ring_l, loop_parameters)
    loop = sources.pop("ring")
    scale = loop / ring_l
    outputs = {f"ring: {group}": part * scale for group, part in ring_parts.items()}
    outputs.update(sources)
    f0 = loop_parameters["n"] * loop_parameters["fref"]
    jitter, share, total = noise.budget(grid, outputs, f0)
    for name in outputs:
        log(f"# {name:32s} {jitter[name] * 1e12:7.3f} ps rms  {100 * share[name]:5.1f} %")
    log(f"# integrated jitter 10 kHz to 100 MHz (estimate): {total * 1e12:.2f} ps rms")

    # save the spectra for the plot
    names = list(outputs)
    with (folder / "phase_noise.csv").open("w") as handle:
        handle.write("# output phase noise by source, dBc/Hz, estimate from the ring's ISF and "
                     ".noise and the linear loop\n")
        handle.write("offset_hz,free_ring," + ",".join(names) + "\n")
        for i, f in enumerate(grid):
            row = [f"{f:.6e}", f"{noise.dbc(ring_l[i]):.3f}"]
            row += [f"{noise.dbc(max(outputs[name][i], 1e-30)):.3f}" for name in names]
            handle.write(",".join(row) + "\n")

    return {
        "ring_frequency_ghz": ring["isf"]["frequency"] / 1e9,
        "isf_halving_ratio": ring["halving_ratio"],
        "gamma_rms": ring["gamma_rms"],
        "gamma_dc": ring["gamma_dc"],
        "q_max_fc": ring["q_max"] * 1e15,
        "ring_pn_1mhz_dbc": float(noise.dbc(ring["at_offset"])),
        "ring_flicker_corner_khz": ring["corner"] / 1e3,
        "isf_dc_check_ratio": ring["dc_check"],
        "loop_bandwidth_mhz": bandwidth / 1e6,
        "jitter_rms_ps": total * 1e12,
        "phs_edge_fs": math.sqrt(loop_parameters["phs_timing"]) * 1e15,
        "output_edge_fs": math.sqrt(loop_parameters["output_timing"]) * 1e15,
        "shares": {name: (jitter[name] * 1e12, share[name]) for name in names},
    }
