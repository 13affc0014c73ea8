"""Transistor loop deck"""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from quietsample import edges, lock

REFERENCE_FREQUENCY = 50e6
VMID = 0.9
STARTUP = 10e-9
APERTURE_GUESS = 100e-12
HELD_LINEAR = 0.6
HELD_CLOSE = 0.02
SEARCH_STEP = 20e-12
NOMINAL_HELD_GAIN = 30e-3 / 1e-12
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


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


def kit_cell_include():
    # The cell netlist carries only the kit cells that the blocks use, not the bench's own
    # clkbuf_4 and clkinv_16, so the whole library follows it. ngspice keeps the first
    # definition of a repeated subcircuit.
    return ".include " + str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS)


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


def loop_instances(netlist):
    """Instance lines of every loop block that the cell netlist holds."""
    from quietsample import blocks  # blocks builds on this module

    ports = blocks.subcircuit_ports(Path(netlist).read_text(errors="replace"))
    lines = []
    for cell, name, renamed in LOOP_BLOCKS:
        if cell not in ports:
            if cell == "vwin":
                continue
            raise SimulationError(f"no subcircuit {cell} in the cell netlist")
        nodes = {port: renamed.get(port, "0" if port == "vss" else port) for port in ports[cell]}
        lines.append(blocks.instance(ports, cell, name, nodes))
    return lines


def filter_node(netlist):
    """The C1 node: a port of lpf where it has one, else its inner node."""
    from quietsample import blocks  # blocks builds on this module

    ports = blocks.subcircuit_ports(Path(netlist).read_text(errors="replace"))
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
    ss_en = high(1 if setting.sampling_enabled else 0)

    codes = "\n".join(
        [f"vband{k} band{k} 0 {high(band[k])}" for k in range(3)]
        + [f"vnsel{k} nsel{k} 0 {high(nsel[k])}" for k in range(3)]
        + [f"vgatek{k} gate_k{k} 0 {high(gate_k[k])}" for k in range(2)]
        + [f"vgain{k} gain{k} 0 {high(gain[k])}" for k in range(4)]
        + [f"vssen ss_en 0 {ss_en}", "vcpen cp_en 0 0", "vvhold vhold 0 0", "vcalsel calsel 0 0",
           f"ven en 0 {vdd:g}"])
    instances = "\n".join(loop_instances(env["netlist"]))

    return f"""* quietsample-pll whole loop, {name}
.include {env['header']}
.include {env['netlist']}
{kit_cell_include()}

* supply and reference
vsupply vdd 0 {vdd:g}
vref ref_src 0 pulse(0 {vdd:g} {setting.reference_delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})
xrefbuf ref_src 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4

* preset codes from the logic
{codes}

* loop
{instances}

* transmitter load, 500 um of met3 as a pi
croute1 clk_out 0 50f
rroute clk_out tx_in 100
croute2 tx_in 0 50f
xtx1 tx_in 0 0 vdd vdd tx_out1 sky130_fd_sc_hd__clkinv_16
xtx2 tx_in 0 0 vdd vdd tx_out2 sky130_fd_sc_hd__clkinv_16

* preset state
.ic v(vctrl)={setting.vctrl:.6f} v({filter_node(env['netlist'])})={setting.vctrl:.6f}
.ic v(xring.n1)=0

.options method=trap
.control
set num_threads=1
set wr_singlescale=false
tran 1p {setting.stop:.6e} 0 {setting.max_step:.3e}
wrdata {name}.dat {vectors}
.endc
.end
"""


def run(setting, env, name):
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(setting, env, name))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)", text, re.M):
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

    def __init__(self, ratio=18, log=print, gain_code=8):
        self.env = environment()
        self.gain_code = gain_code
        self.vdd = self.env["vdd"]
        self.ratio = ratio
        self.target = ratio * REFERENCE_FREQUENCY
        self.log = log
        self.runs = 0
        self.measured = {}

    def open_loop(self, band, vctrl, stop=25e-9):
        self.runs += 1
        setting = LoopSetting(band=band, ratio=self.ratio, vctrl=vctrl, gain_code=self.gain_code,
                              stop=stop,
                              vectors=["ref_src", "samp", "ph_s", "clk_out"])
        frequency, time, waves = open_loop_frequency(
            setting, self.env, f"open{self.runs:02d}", self.vdd)
        self.log(f"# open loop: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e9:.5f} GHz")
        self.measured[(band, round(vctrl, 6))] = frequency
        return frequency, time, waves

    def equilibrium(self, band, frequency_at_vmid, vctrl=0.9, runs=3):
        # Secant search on vctrl, from vmid and a first guess at 250 MHz/V
        points = [(vctrl, frequency_at_vmid)]
        guess = vctrl + (self.target - frequency_at_vmid) / 250e6
        result = None
        for _ in range(runs):
            guess = float(np.clip(guess, 0.3, 1.5))
            frequency, time, waves = self.open_loop(band, guess)
            points.append((guess, frequency))
            result = (guess, frequency, time, waves)
            (v1, f1), (v2, f2) = points[-2], points[-1]
            if f2 == f1:
                break
            guess = v2 + (self.target - f2) * (v2 - v1) / (f2 - f1)
        slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        return result, slope

    def phase_preset(self, band, vctrl, time, waves, start_error, earliest=8e-9,
                     delay_used=5e-9, runs=6):
        """Reference delay that starts the loop start_error late of its own lock point.

        The lock point is the offset of the ring's phase (a clk_out rise less the
        sampling instant) at which the held main and dummy samples are equal. It is
        found by a secant search on short open-loop runs. ph_s itself is not used,
        because the sampler loads it while tracking and moves its crossing with the
        sampling instant.
        """
        half = self.vdd / 2
        reference = edges.crossings(time, waves["ref_src"], half, "rise")
        sample = edges.crossings(time, waves["samp"], half, "fall")
        ring_edges = edges.crossings(time, waves["clk_out"], half, "rise")
        if len(reference) < 1 or len(sample) < 1:
            raise SimulationError("open loop gave no reference or sampling edge")
        pulse_delay = sample[0] - reference[0]
        if not 0 < pulse_delay < 5e-9:
            raise SimulationError(f"sampling instant {pulse_delay * 1e9:.3f} ns after the reference")
        later = ring_edges[ring_edges > earliest]
        if len(later) < 1:
            raise SimulationError("no clk_out edge after the start-up")
        crossing = later[0]
        edge_offset = reference[0] - delay_used

        def delay_for(offset):
            return crossing - offset - pulse_delay - edge_offset

        # start from the ph_s fall at the sampler's usual aperture
        falls = edges.crossings(time, waves["ph_s"], half, "fall")
        output_period = 1 / self.target
        spacing = edges.phase_error_at(falls[falls > earliest], ring_edges, output_period)
        offset = APERTURE_GUESS + float(np.mean(spacing))

        # held difference against ring offset, from the first sample of short runs
        points = []
        for trial in range(runs):
            held, measured = self.held_difference(band, vctrl, delay_for(offset))
            self.log(f"# lock point search: offset {measured * 1e12:.1f} ps, held {held * 1e3:.0f} mV")
            if abs(held) > HELD_LINEAR:
                offset = measured - np.sign(held) * SEARCH_STEP
                continue
            points.append((measured, held))
            if len(points) == 1:
                offset = measured - held / NOMINAL_HELD_GAIN
            else:
                (e1, h1), (e2, h2) = points[-2], points[-1]
                if h2 == h1:
                    break
                offset = e2 - h2 * (e2 - e1) / (h2 - h1)
            if abs(held) < HELD_CLOSE and len(points) >= 2:
                break
        if len(points) < 2:
            raise SimulationError(f"lock point search found {len(points)} linear samples in {runs} runs")
        held_gain = np.polyfit([e for e, _ in points], [h for _, h in points], 1)[0]
        return delay_for(offset + start_error), pulse_delay, offset, held_gain

    def held_difference(self, band, vctrl, reference_delay):
        """Main less dummy hold voltage after the first sample, and its edge offset."""
        self.runs += 1
        setting = LoopSetting(band=band, ratio=self.ratio, vctrl=vctrl, gain_code=self.gain_code,
                              reference_delay=reference_delay, stop=reference_delay + 6e-9,
                              vectors=["samp", "clk_out", "xdetector.vmain", "xdetector.vdum"])
        time, waves = run(setting, self.env, f"held{self.runs:02d}")
        half = self.vdd / 2
        sample = edges.crossings(time, waves["samp"], half, "fall")
        ring_edges = edges.crossings(time, waves["clk_out"], half, "rise")
        if len(sample) < 1:
            raise SimulationError("no sampling instant in the lock point search")
        output_period = 1 / self.target
        offset = edges.phase_error_at(sample[:1], ring_edges, output_period)[0]
        read = sample[0] + 3e-9
        held = (np.interp(read, time, waves["xdetector.vmain"]) -
                np.interp(read, time, waves["xdetector.vdum"]))
        return float(held), float(offset)

    def closed(self, band, vctrl, reference_delay, stop, max_step=10e-12):
        self.runs += 1
        setting = LoopSetting(band=band, ratio=self.ratio, vctrl=vctrl, gain_code=self.gain_code,
                              reference_delay=reference_delay, sampling_enabled=True,
                              stop=stop, max_step=max_step,
                              vectors=["samp", "ph_s", "clk_out", "vctrl", "inwin"])
        self.log(f"# closed loop: band {band}, vctrl {vctrl:.4f} V, {stop * 1e6:.2f} us")
        return run(setting, self.env, "closed")


def lock_figures(time, waves, ratio, vdd):
    """Lock, spur and ripple of a closed transistor run."""
    half = vdd / 2
    sampling = edges.crossings(time, waves["samp"], half, "fall")
    sampled = edges.crossings(time, waves["ph_s"], half, "fall")
    output = edges.crossings(time, waves["clk_out"], half, "rise")
    return lock.loop_figures(time, waves["vctrl"], sampling, output, ratio, output=output,
                             sampled=sampled)
