"""Whole-loop decks, transistor and settling"""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from quietsample import edges, lock
from quietsample.netlist import detector_has_net, instance, kit_cell_include, subcircuit_ports  # noqa: F401
from quietsample.behavioural import OSDI, compile_models

REFERENCE_FREQUENCY = 50e6
# The ring's period settles with a time constant of about 5 ns from the operating point, so
# open-loop runs read their period and timing from 25 ns on.
STARTUP = 25e-9
EQUILIBRIUM_CLOSE = 50e-6
TAP_RESISTANCE = 1e3
TAP_LOAD = 5e-15
CLOCK_EDGE = 100e-12
HOLD_READ = 3e-9
HELD_NODES = ("xdetector.vmain", "xdetector.vdum")
APERTURE_NODE = "xdetector.bottom"
STEPPED_VECTORS = ("ref_buf", "samp", "ph_s", "clk_out", "vctrl", "inwin", *HELD_NODES)
MODELLED_BLOCKS = ("ring", "divider", "outbuf")


@dataclass
class RingModel:
    """Behavioural oscillator of the settling run, fitted at this corner."""

    coefficients: dict
    v0: float
    slope: float

    def scaled(self, factor):
        return RingModel(dict(self.coefficients), self.v0, self.slope * factor)


@dataclass
class LoopSetting:
    """Preset codes and voltages of one run of the whole transistor loop."""

    band: int = 4
    ratio: int = 18
    gate_cycles: int = 2
    gain_code: int = 8
    vctrl: float = 0.9
    reference_delay: float = 5e-9
    sampling_enabled: bool = False
    stop: float = 50e-9
    max_step: float = 10e-12
    ring_model: RingModel = None
    reference_edges: tuple = ()
    enable_at: float = None
    vectors: list = field(default_factory=lambda: [
        "ref_buf", "samp", "ph_s", "clk_out", "vctrl"])


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner files and folders that signoff hands to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


# Each block's ports are wired by name, so that a block that gains a port needs no change
# here. Ports that a block does not have yet are left out.
LOOP_BLOCKS = [
    ("bias", "bias", {"ref": "ref_buf"}),
    ("ring", "ring", {}),
    ("pulsegen", "pulse", {"ref": "ref_buf"}),
    ("detector", "detector", {}),
    ("lpf", "filter", {}),
    ("divider", "divider", {"ndiv0": "nsel0", "ndiv1": "nsel1", "ndiv2": "nsel2"}),
    ("pfd", "pfd", {"ref": "ref_buf"}),
    ("cp", "pump", {"en": "cp_en"}),
    ("vwin", "vwin", {}),
    ("outbuf", "out", {}),
]


def loop_instances(netlist, leave_out=()):
    """Instance lines of every loop block that the cell netlist holds."""
    ports = subcircuit_ports(Path(netlist).read_text(errors="replace"))
    lines = []
    for cell, name, renamed in LOOP_BLOCKS:
        if cell in leave_out:
            continue
        if cell not in ports:
            if cell == "vwin":
                continue
            raise SimulationError(f"no subcircuit {cell} in the cell netlist")
        nodes = {port: renamed.get(port, "0" if port == "vss" else port) for port in ports[cell]}
        lines.append(instance(ports, cell, name, nodes))
    return lines


def filter_node(netlist):
    """The C1 node: a port of lpf where it has one, else its inner node."""
    ports = subcircuit_ports(Path(netlist).read_text(errors="replace"))
    return "nz" if "nz" in ports.get("lpf", []) else "xfilter.nz"


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def deck_text(setting, env, name):
    vdd = env["vdd"]
    high = lambda bit: f"{vdd * bit:g}"
    band = bits(setting.band, 3)
    nsel = bits(setting.ratio - 16, 3)
    gate_k = bits(setting.gate_cycles - 1, 2)
    gain = bits(setting.gain_code, 4)
    period = 1 / REFERENCE_FREQUENCY
    vectors = " ".join(f"v({vector})" for vector in setting.vectors)
    if setting.enable_at is None:
        ss_en = high(1 if setting.sampling_enabled else 0)
    else:
        # held loop: the samplers track, the transconductor stays off until enable_at
        ss_en = f"pwl(0 0 {setting.enable_at:.6e} 0 {setting.enable_at + CLOCK_EDGE:.6e} {vdd:g})"
    if setting.reference_edges:
        reference = reference_pwl(setting.reference_edges, vdd)
    else:
        reference = (f"pulse(0 {vdd:g} {setting.reference_delay:.6e} 100p 100p "
                     f"{period / 2 - 100e-12:.6e} {period:.6e})")

    codes = "\n".join(
        [f"vband{k} band{k} 0 {high(band[k])}" for k in range(3)]
        + [f"vnsel{k} nsel{k} 0 {high(nsel[k])}" for k in range(3)]
        + [f"vgatek{k} gate_k{k} 0 {high(gate_k[k])}" for k in range(2)]
        + [f"vgain{k} gain{k} 0 {high(gain[k])}" for k in range(4)]
        + [f"vssen ss_en 0 {ss_en}", "vcpen cp_en 0 0", "vvhold vhold 0 0", "vcalsel calsel 0 0",
           f"ven en 0 {vdd:g}"])
    model = setting.ring_model
    instances = "\n".join(loop_instances(env["netlist"], MODELLED_BLOCKS if model else ()))
    if model:
        instances += "\n\n" + behavioural_lines(model, setting.ratio, vdd)
        load = ""
        ring_start = ".ic v(ring_phase)=0"
        osdi = f"pre_osdi {OSDI / 'ring.osdi'}\n"
    else:
        load = TRANSMITTER_LOAD
        # two nodes, because n1 alone let one corner's operating point rest below ground
        ring_start = f".ic v(xring.n1)=0 v(xring.n2)={vdd:g}"
        osdi = ""

    return f"""* quietsample-pll whole loop, {name}
.include {env['header']}
.include {env['netlist']}
{kit_cell_include()}

* supply and reference
vsupply vdd 0 {vdd:g}
vref ref_src 0 {reference}
xrefbuf ref_src 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4

* preset codes from the logic
{codes}

* loop
{instances}

{load}* preset state
.ic v(vctrl)={setting.vctrl:.6f} v({filter_node(env['netlist'])})={setting.vctrl:.6f}
{ring_start}

.options method=trap klu
.control
{osdi}set num_threads=1
set wr_singlescale=false
tran 1p {setting.stop:.6e} 0 {setting.max_step:.3e}
wrdata {name}.dat {vectors}
.endc
.end
"""


def reference_pwl(rises, vdd):
    """Reference source rising at each of the given times, 100 ps edges, half a period high."""
    high = 0.5 / REFERENCE_FREQUENCY - CLOCK_EDGE
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (rise + CLOCK_EDGE + high, vdd),
                   (rise + 2 * CLOCK_EDGE + high, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points[1:], points[2:])):
        raise ValueError("reference rises must lie more than half a period apart")
    return "pwl(" + " ".join(f"{t:.9e} {v:g}" for t, v in points) + ")"


TRANSMITTER_LOAD = """* transmitter load, 500 um of met3 as a pi
croute1 clk_out 0 50f
rroute clk_out tx_in 100
croute2 tx_in 0 50f
xtx1 tx_in 0 0 vdd vdd tx_out1 sky130_fd_sc_hd__clkinv_16
xtx2 tx_in 0 0 vdd vdd tx_out2 sky130_fd_sc_hd__clkinv_16

"""


def behavioural_lines(model, ratio, vdd):
    """Fitted oscillator and counting divider in place of ring, divider and outbuf."""
    law = " ".join(f"{name}={value:.9g}" for name, value in model.coefficients.items())
    return f"""* behavioural oscillator, fitted at this corner
* Each tap sees its load through a resistor, so the sampler still kicks ph_s back. The
* slope is scaled so that ph_s falls through the sampling level as steeply as the ring cell's.
nring vctrl ring_phase ring_core 0 ring_model
.model ring_model ring {law} v0={model.v0:.9g} vdd={vdd:g} slope={model.slope:.6g}
rtap_s ring_core ph_s {TAP_RESISTANCE:g}
rtap_d ring_core ph_d {TAP_RESISTANCE:g}

* clk_out inverted, so that it rises with the sampled ph_s fall as in the ring cell
bclk clock_inverted 0 v = {vdd:g} - v(ring_core)
rtap_o clock_inverted clk_out {TAP_RESISTANCE:g}
ctap_o clk_out 0 {TAP_LOAD:g}

* behavioural divider
.model adc_mid adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high={vdd:g} out_undef=0 t_rise=50e-12 t_fall=50e-12)
.model divide d_fdiv(div_factor={ratio} high_cycles={ratio // 2} rise_delay=1e-12 fall_delay=1e-12)
adivider_in [ph_d] [ph_d_digital] adc_mid
adivider ph_d_digital div_digital divide
adivider_out [div_digital] [div] dac
"""


CPU_SECONDS = {}


def ngspice(deck, log, name):
    """Run one batch deck in its folder and keep its own CPU seconds under its name.

    The loop bench runs two decks at once, so a difference of the children's total would
    mix them.
    """
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=Path(deck).parent,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    return process.returncode


def run(setting, env, name):
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(setting, env, name))
    log = folder / f"{name}.log"
    returncode = ngspice(deck, log, name)
    text = log.read_text(errors="replace")
    if returncode != 0 or re.search(r"^\s*(Error|ERROR)", text, re.M):
        raise SimulationError(f"ngspice failed on {deck} (see {log})")
    time, values = edges.read_waveforms(folder / f"{name}.dat")
    return time, dict(zip(setting.vectors, values.T))


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def open_loop_frequency(setting, env, name, vdd):
    """Ring frequency from clk_out over the second half of an open-loop run."""
    time, waves = run(setting, env, name)
    rising = edges.crossings(time, waves["clk_out"], vdd / 2, "rise")
    rising = rising[rising > STARTUP]
    if len(rising) < 10:
        raise SimulationError(f"{name}: ring gave {len(rising)} edges")
    mean_period, _ = edges.period_jitter(rising)
    return 1 / mean_period, time, waves


class Loop:
    """Open-loop presets and the closed run of the transistor loop at one corner."""

    def __init__(self, ratio=18, log=print, gain_code=8, ring_model=None, name="loop", max_step=10e-12):
        self.env = environment()
        self.max_step = max_step
        self.ring_model = ring_model
        self.name = name
        if ring_model:
            compile_models(log)
        self.gain_code = gain_code
        self.vdd = self.env["vdd"]
        self.ratio = ratio
        self.target = ratio * REFERENCE_FREQUENCY
        self.log = log
        self.runs = 0
        self.measured = {}
        text = Path(self.env["netlist"]).read_text(errors="replace")
        self.aperture_node = detector_has_net(text, "bottom")

    def open_loop(self, band, vctrl, stop=40e-9):
        self.runs += 1
        vectors = ["ref_src", "samp", "ph_s", "clk_out"]
        if self.aperture_node:
            vectors.append(APERTURE_NODE)
        setting = LoopSetting(band=band, ratio=self.ratio, vctrl=vctrl, gain_code=self.gain_code,
                              ring_model=self.ring_model, stop=stop, max_step=self.max_step,
                              vectors=vectors)
        frequency, time, waves = open_loop_frequency(
            setting, self.env, f"{self.name}_open{self.runs:02d}", self.vdd)
        self.log(f"# open loop: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e9:.5f} GHz")
        self.measured[(band, round(vctrl, 6))] = frequency
        return frequency, time, waves

    def equilibrium(self, band, frequency, vctrl=0.9, runs=3, kvco=250e6):
        """Secant search on vctrl for N x 50 MHz, from a known point and a first guess of Kvco.

        Returns the last run as (vctrl, frequency, time, waves) and the last Kvco estimate.
        """
        point = (vctrl, frequency)
        guess = vctrl + (self.target - frequency) / kvco
        result = None
        for _ in range(runs):
            guess = float(np.clip(guess, 0.3, 1.5))
            frequency, time, waves = self.open_loop(band, guess)
            if abs(guess - point[0]) > 1e-6 and frequency != point[1]:
                kvco = (frequency - point[1]) / (guess - point[0])
            point = (guess, frequency)
            result = (guess, frequency, time, waves)
            if abs(frequency / self.target - 1) < EQUILIBRIUM_CLOSE:
                break
            guess += (self.target - frequency) / kvco
        return result, kvco

    def placement(self, time, waves, sampling_level, offset_shift=0.0):
        """Offset of the sampling instant before a clk_out rise at which ph_s falls through
        sampling_level as the bottom plates open, and the open run's timing.

        offset_shift moves the aim from that crossing, as the charge zero lies off it.
        """
        half = self.vdd / 2
        reference = edges.crossings(time, waves["ref_src"], half, "rise")
        sample = edges.crossings(time, waves["samp"], half, "fall")
        ring_edges = edges.crossings(time, waves["clk_out"], half, "rise")
        if len(reference) < 1 or len(sample) < 1:
            raise SimulationError("open loop gave no reference or sampling edge")
        later = ring_edges[ring_edges > STARTUP]
        falls = edges.crossings(time, waves["ph_s"], sampling_level, "fall")
        falls = falls[falls > STARTUP]
        if len(later) < 4 or len(falls) < 4:
            raise SimulationError("open loop gave too few ring edges after its start-up")
        aperture = 0.0
        if APERTURE_NODE in waves:
            opening = edges.crossings(time, waves[APERTURE_NODE], half, "fall")
            opening = opening[opening >= sample[0]]
            if len(opening) < 1 or not 0 <= opening[0] - sample[0] < HOLD_READ:
                raise SimulationError("the bottom plates do not open after the samp fall")
            aperture = float(opening[0] - sample[0])

        # clk_out rise less the ph_s crossing, then the offset of the sampling instant
        output_period = 1 / self.target
        spacing = float(np.mean(edges.phase_error_at(falls, later, output_period)))
        offset = spacing + aperture + offset_shift
        return {"offset": offset, "aperture": aperture, "pulse_delay": float(sample[0] - reference[0]),
                "edge_offset": float(reference[0] - LoopSetting.reference_delay),
                "first_rise": float(later[0]), "spacing": spacing}

    def stepped(self, band, vctrl, timing, offset, held, step, closed, tail=0.25):
        """Loop held at its equilibrium, then closed with a step on the reference.

        The transconductor stays off for held reference cycles while the samplers track at
        offset, so the holds, mirrors and ring references settle as in lock. It is then
        enabled on the same cycle as the reference's edges move by step, and the loop runs
        closed for closed cycles. With no closed cycles the run ends after the held ones.
        """
        self.runs += 1
        period = 1 / REFERENCE_FREQUENCY
        first = timing["first_rise"] - offset - timing["pulse_delay"] - timing["edge_offset"]
        while first < STARTUP:
            first += period
        rises = tuple(first + index * period + (step if index >= held else 0.0)
                      for index in range(held + closed + 1))
        enable = first + (held - 0.5) * period if closed else None
        stop = rises[held + closed - 1] + tail * period + timing["pulse_delay"] + HOLD_READ
        vectors = list(STEPPED_VECTORS)
        if self.aperture_node:
            vectors.append(APERTURE_NODE)
        setting = LoopSetting(band=band, ratio=self.ratio, vctrl=vctrl, gain_code=self.gain_code,
                              ring_model=self.ring_model, reference_edges=rises, enable_at=enable,
                              sampling_enabled=False, stop=stop, max_step=self.max_step, vectors=vectors)
        kind = "held and stepped" if closed else "held"
        self.log(f"# {kind} loop: band {band}, vctrl {vctrl:.4f} V, {held} held cycles at "
                 f"{offset * 1e12:.1f} ps, step {step * 1e12:.1f} ps, {closed} closed cycles, "
                 f"{stop * 1e6:.3f} us")
        time, waves = run(setting, self.env, f"{self.name}_{'stepped' if closed else 'held'}")
        return time, waves, enable


def cycles_of(time, waves, vdd, output_period, least):
    """Offsets and held differences at each sampling instant of a held and stepped run."""
    half = vdd / 2
    sampling = edges.crossings(time, waves["samp"], half, "fall")
    sampling = sampling[sampling + HOLD_READ < time[-1]]
    output = edges.crossings(time, waves["clk_out"], half, "rise")
    if len(sampling) < least:
        raise SimulationError(f"held run gave {len(sampling)} sampling instants, needs {least}")
    offsets = edges.phase_error_at(sampling, output, output_period)
    difference = waves[HELD_NODES[0]] - waves[HELD_NODES[1]]
    held = np.interp(sampling + HOLD_READ, time, difference)
    return sampling, offsets, held


def lock_figures(time, waves, ratio, vdd):
    """Lock, spur and ripple of a closed transistor run."""
    half = vdd / 2
    sampling = edges.crossings(time, waves["samp"], half, "fall")
    sampled = edges.crossings(time, waves["ph_s"], half, "fall")
    output = edges.crossings(time, waves["clk_out"], half, "rise")
    return lock.loop_figures(time, waves["vctrl"], sampling, output, ratio, output=output,
                             sampled=sampled)
