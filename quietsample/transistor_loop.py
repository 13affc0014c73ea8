"""Whole-loop decks, transistor and settling"""

import dataclasses
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from quietsample import edges, lock
from quietsample.behavioural import OSDI, compile_models

REFERENCE_FREQUENCY = 50e6
VMID = 0.9
STARTUP = 10e-9
APERTURE_GUESS = 100e-12
SEARCH_STEP = 20e-12
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CHARGE_CLOSE = 0.05e-15
LOCK_CHARGE = 0.2e-15
EQUILIBRIUM_CLOSE = 50e-6
NOMINAL_CHARGE_GAIN = 0.02e-15 / 1e-12
TAP_RESISTANCE = 1e3
TAP_LOAD = 5e-15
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
    paused: bool = False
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


def loop_instances(netlist, leave_out=()):
    """Instance lines of every loop block that the cell netlist holds."""
    from quietsample import blocks  # blocks builds on this module

    ports = blocks.subcircuit_ports(Path(netlist).read_text(errors="replace"))
    lines = []
    for cell, name, renamed in LOOP_BLOCKS:
        if cell in leave_out:
            continue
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
    analysis = "" if setting.paused else (f"tran 1p {setting.stop:.6e} 0 {setting.max_step:.3e}\n"
                                          f"wrdata {name}.dat {vectors}\n")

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
vref ref_src 0 pulse(0 {vdd:g} {setting.reference_delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})
xrefbuf ref_src 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4

* preset codes from the logic
{codes}

* loop
{instances}

{load}* preset state
.ic v(vctrl)={setting.vctrl:.6f} v({filter_node(env['netlist'])})={setting.vctrl:.6f}
{ring_start}

.options method=trap
.control
{osdi}set num_threads=1
set wr_singlescale=false
{analysis}.endc
.end
"""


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
* slope is fitted so that the held gain matches the transistor loop's.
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


PAUSED = "@@paused"


def run_until(text, folder, name, vectors, stop, max_step, first_check, check_step, settled):
    """Transient of a deck with no analysis of its own, in ngspice's pipe mode, paused every
    check_step from first_check until settled(time, waves) holds or the run reaches stop.

    A pause leaves the solver's steps alone, so the edges match an uninterrupted run's
    within a few fs.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    data = folder / f"{name}.dat"
    write = f"wrdata {data.name} " + " ".join(f"v({vector})" for vector in vectors)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        def command(*lines):
            process.stdin.write("".join(line + "\n" for line in lines))
            process.stdin.flush()

        def reading():
            for line in process.stdout:
                out.write(line)
                if line.strip() == PAUSED:
                    try:
                        return edges.read_waveforms(data)
                    except ValueError as error:
                        raise SimulationError(f"{name}: {error} (see {log})") from None
            raise SimulationError(f"ngspice ended before its pause on {deck} (see {log})")

        # run to the first check, then on by check_step
        pause = first_check
        try:
            command(f"stop when time > {pause:.6e}", f"tran 1p {stop:.6e} 0 {max_step:.3e}", write,
                    f"echo {PAUSED}")
            while True:
                time, values = reading()
                if time[-1] < min(pause, stop) * (1 - 1e-9):
                    raise SimulationError(f"{name} stopped at {time[-1] * 1e9:.1f} ns (see {log})")
                waves = dict(zip(vectors, values.T))
                if time[-1] >= stop * (1 - 1e-9) or settled(time, waves):
                    break
                pause += check_step
                stop_line = [f"stop when time > {pause:.6e}"] if pause < stop else []
                command("delete all", *stop_line, "resume", write, f"echo {PAUSED}")
            command("quit")
        except BaseException:
            process.kill()
            raise
        finally:
            # end ngspice and keep its own CPU seconds
            process.stdin.close()
            out.writelines(process.stdout)
            _, _, usage = os.wait4(process.pid, 0)
            CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    if re.search(r"^\s*(Error|ERROR)", log.read_text(errors="replace"), re.M):
        raise SimulationError(f"ngspice failed on {deck} (see {log})")
    return time, waves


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

    def __init__(self, ratio=18, log=print, gain_code=8, ring_model=None, name="loop"):
        self.env = environment()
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

    def open_loop(self, band, vctrl, stop=25e-9):
        self.runs += 1
        setting = LoopSetting(band=band, ratio=self.ratio, vctrl=vctrl, gain_code=self.gain_code,
                              ring_model=self.ring_model,
                              stop=stop,
                              vectors=["ref_src", "samp", "ph_s", "clk_out"])
        frequency, time, waves = open_loop_frequency(
            setting, self.env, f"{self.name}_open{self.runs:02d}", self.vdd)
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
            if abs(frequency / self.target - 1) < EQUILIBRIUM_CLOSE:
                break
            (v1, f1), (v2, f2) = points[-2], points[-1]
            if f2 == f1:
                break
            guess = v2 + (self.target - f2) * (v2 - v1) / (f2 - f1)
        slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        return result, slope

    def closed(self, band, vctrl, reference_delay, stop, max_step=10e-12, settled=None,
               first_check=None, check_step=None):
        """Closed run to stop, or until settled(time, waves) holds at one of its checks."""
        self.runs += 1
        setting = LoopSetting(band=band, ratio=self.ratio, vctrl=vctrl, gain_code=self.gain_code,
                              ring_model=self.ring_model,
                              reference_delay=reference_delay, sampling_enabled=True,
                              stop=stop, max_step=max_step,
                              vectors=["samp", "ph_s", "clk_out", "vctrl", "inwin"])
        name = f"{self.name}_closed"
        if settled is None:
            self.log(f"# closed loop: band {band}, vctrl {vctrl:.4f} V, {stop * 1e6:.2f} us")
            return run(setting, self.env, name)
        self.log(f"# closed loop: band {band}, vctrl {vctrl:.4f} V, until settled, at most "
                 f"{stop * 1e6:.2f} us")
        text = deck_text(dataclasses.replace(setting, paused=True), self.env, name)
        return run_until(text, self.env["folder"], name, setting.vectors, stop, max_step, first_check,
                         check_step, settled)

    def cycle_charge(self, band, vctrl, reference_delay, capacitors):
        """Net charge into the filter over the second sampling cycle, with its held
        difference and edge offset.

        The charge is read as C1 dv(nz) + C2 dv(vctrl) from before the second sample to
        well after its gate, because the filter keeps every charge the detector gives it.
        The first cycle is left out because its hold starts from the operating point.
        """
        self.runs += 1
        node = filter_node(self.env["netlist"])
        period = 1 / REFERENCE_FREQUENCY
        setting = LoopSetting(band=band, ratio=self.ratio, vctrl=vctrl, gain_code=self.gain_code,
                              ring_model=self.ring_model, reference_delay=reference_delay,
                              sampling_enabled=True, stop=reference_delay + period + 12e-9,
                              vectors=["samp", "clk_out", "vctrl", node, "xdetector.vmain",
                                       "xdetector.vdum"])
        time, waves = run(setting, self.env, f"{self.name}_charge{self.runs:02d}")
        half = self.vdd / 2
        sample = edges.crossings(time, waves["samp"], half, "fall")
        ring_edges = edges.crossings(time, waves["clk_out"], half, "rise")
        if len(sample) < 2:
            raise SimulationError(f"charge run gave {len(sample)} sampling instants")
        before, after = sample[1] - 2e-9, sample[1] + 10e-9
        if after > time[-1]:
            raise SimulationError("charge run ends before its second gate has passed")
        c1, c2 = capacitors

        def change(vector):
            return np.interp(after, time, waves[vector]) - np.interp(before, time, waves[vector])

        charge = c1 * change(node) + c2 * change("vctrl")
        read = sample[1] + 3e-9
        held = (np.interp(read, time, waves["xdetector.vmain"]) -
                np.interp(read, time, waves["xdetector.vdum"]))
        offset = edges.phase_error_at(sample[1:2], ring_edges, 1 / self.target)[0]
        return float(charge), float(held), float(offset)

    def charge_preset(self, band, vctrl, time, waves, start_error, capacitors, guess=None,
                      runs=6):
        """Reference delay that starts the loop start_error late of its charge zero.

        The detector's own charge moves the lock point away from the held-difference
        zero, so the lock point is searched as the edge offset at which the net charge
        of a whole sampling cycle is zero. Returns the delay, the lock point, and the
        held and charge gains there.
        """
        half = self.vdd / 2
        reference = edges.crossings(time, waves["ref_src"], half, "rise")
        sample = edges.crossings(time, waves["samp"], half, "fall")
        ring_edges = edges.crossings(time, waves["clk_out"], half, "rise")
        if len(reference) < 1 or len(sample) < 1:
            raise SimulationError("open loop gave no reference or sampling edge")
        pulse_delay = sample[0] - reference[0]
        later = ring_edges[ring_edges > 8e-9]
        if len(later) < 1:
            raise SimulationError("no clk_out edge after the start-up")
        output_period = 1 / self.target
        edge_offset = reference[0] - 5e-9

        def delay_for(offset):
            return later[0] - offset - pulse_delay - edge_offset

        if guess is None:
            falls = edges.crossings(time, waves["ph_s"], half, "fall")
            spacing = edges.phase_error_at(falls[falls > 8e-9], ring_edges, output_period)
            guess = APERTURE_GUESS + float(np.mean(spacing))

        # secant search on the net charge of a cycle
        # The search steps the requested offset, because the first cycle's charge moves the
        # ring before the second sample, so the measured offset does not follow it one to one.
        points = []
        requested = guess
        for _ in range(runs):
            charge, held, measured = self.cycle_charge(band, vctrl, delay_for(requested), capacitors)
            self.log(f"# charge zero search: offset {measured * 1e12:.1f} ps, held "
                     f"{held * 1e3:.0f} mV, charge {charge * 1e15:.3f} fC")
            points.append((requested, measured, held, charge))
            if abs(charge) < CHARGE_CLOSE and len(points) >= 2:
                break
            if len(points) == 1 or points[-1][3] == points[-2][3]:
                step = -charge / NOMINAL_CHARGE_GAIN
            else:
                (r1, _, _, q1), (r2, _, _, q2) = points[-2], points[-1]
                step = -q2 * (r2 - r1) / (q2 - q1)
            requested += float(np.clip(step, -2 * SEARCH_STEP, 2 * SEARCH_STEP))
        if len(points) < 2:
            raise SimulationError("charge zero search ran fewer than two runs")

        # lock point and gains from a line through the points near the zero
        near = sorted(points, key=lambda point: abs(point[3]))[:3]
        measured = np.array([point[1] for point in near])
        if np.ptp(measured) < 3e-12:
            near = sorted(points, key=lambda point: abs(point[3]))
            measured = np.array([point[1] for point in near])
        charges = np.array([point[3] for point in near])
        held = np.array([point[2] for point in near])
        if np.ptp(measured) == 0:
            raise SimulationError("charge zero search gave no spread of offsets")
        charge_gain, charge_intercept = np.polyfit(measured, charges, 1)
        held_gain = np.polyfit(measured, held, 1)[0]
        lock_point = -charge_intercept / charge_gain
        if min(abs(charges)) > LOCK_CHARGE:
            self.log(f"# charge zero search ended {min(abs(charges)) * 1e15:.3f} fC from zero, so "
                     "its lock point is an extrapolation")
        return delay_for(lock_point + start_error), lock_point, held_gain, charge_gain


def lock_figures(time, waves, ratio, vdd):
    """Lock, spur and ripple of a closed transistor run."""
    half = vdd / 2
    sampling = edges.crossings(time, waves["samp"], half, "fall")
    sampled = edges.crossings(time, waves["ph_s"], half, "fall")
    output = edges.crossings(time, waves["clk_out"], half, "rise")
    return lock.loop_figures(time, waves["vctrl"], sampling, output, ratio, output=output,
                             sampled=sampled)
