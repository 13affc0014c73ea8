"""Block measurements at one corner"""

import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quietsample import edges
from quietsample.transistor_loop import kit_cell_include

REFERENCE_FREQUENCY = 50e6
MAX_STEP = 10e-12
CLOCK_EDGE = 100e-12
GATE_CYCLES = 2

# ring frequency staircases
FIRST_DWELL = 18e-9
DWELL = 14e-9
MEASURED_TAIL = 7e-9
SWEEP_VCTRL = [0.4, 0.525, 0.65, 0.775, 0.9, 1.025, 1.15, 1.275, 1.4]

# detector sampling runs
SAMPLE_AFTER = 10e-9
FIRST_EDGES_AFTER = 5e-9
HOLD_READ = 3e-9
CHARGE_WINDOW = 6e-9
RUN_MARGIN = 1e-9
PULSE_DELAY_GUESS = 0.6e-9
APERTURE_GUESS = 100e-12
NOMINAL_HELD_GAIN = 10e-3 / 1e-12
HELD_LINEAR = 0.35
HELD_FIT = 0.25
SIDE_OFFSETS = (-15e-12, 0.0, 15e-12)
SEARCH_RUNS = 5

# filter impedance
FILTER_FREQUENCIES = np.logspace(3, 9, 25)

# Ports that the present cells may lack. Every other port of a cell must be wired.
OPTIONAL_PORTS = {"ref", "islew", "vcal", "nz", "gain0", "gain1", "gain2", "gain3"}


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    header: str
    netlist: str
    folder: Path
    vdd: float
    name: str
    temperature: float = 27.0

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not set: " + ", ".join(missing))
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                   os.environ.get("SIGNOFF_CORNER", "unnamed"),
                   float(os.environ.get("SIGNOFF_TEMP", "27")))


def subcircuit_ports(netlist_text):
    """Port names of every subcircuit in a netlist, by lower-case name."""
    ports = {}
    joined = re.sub(r"\n\+", " ", netlist_text)
    for match in re.finditer(r"^\.subckt\s+(\S+)((?:[ \t]+\S+)*)", joined, re.I | re.M):
        ports[match.group(1).lower()] = [port.lower() for port in match.group(2).split()]
    return ports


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


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


class Bench:
    """Deck writer and ngspice runner for the block measurements."""

    def __init__(self, corner, log=print):
        self.corner = corner
        self.log = log
        self.ports = subcircuit_ports(Path(corner.netlist).read_text())
        self.runs = 0
        self.seconds = 0.0
        self.lock = threading.Lock()

    def next_name(self, tag):
        # measurements run in threads, so each run takes its number under the lock
        with self.lock:
            self.runs += 1
            return f"{tag}_{self.runs:02d}"

    @property
    def detector_has_gain(self):
        return "gain0" in self.ports.get("detector", [])

    def level(self, bit):
        return f"{self.corner.vdd * bit:g}"

    def band_source(self, band, bit):
        """Static band bit, or a PWL for a list of (time, band) steps."""
        if isinstance(band, int):
            return self.level(bits(band, 3)[bit])
        return self.steps_pwl([(start, self.corner.vdd * bits(code, 3)[bit]) for start, code in band])

    @staticmethod
    def steps_pwl(steps):
        points = [(0.0, steps[0][1])]
        for (_, before), (start, after) in zip(steps, steps[1:]):
            points += [(start, before), (start + CLOCK_EDGE, after)]
        return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"

    # shared wiring

    def blocks(self, band, ratio, gain_code, sampling, ring_control="vctrl"):
        """Bias and ring with the sampling path, or with copies of its inputs alone."""
        vdd = self.corner.vdd
        nsel = bits(ratio - 16, 3)
        gate_k = bits(GATE_CYCLES - 1, 2)
        gain = bits(gain_code if gain_code is not None else 0, 4)
        lines = [
            "* supply and static codes",
            f"vsupply vdd 0 {vdd:g}",
            f"ven en 0 {vdd:g}",
        ]
        lines += [f"vband{k} band{k} 0 {self.band_source(band, k)}" for k in range(3)]
        lines += [f"vnsel{k} nsel{k} 0 {self.level(nsel[k])}" for k in range(3)]
        lines += [
            "",
            "* bias and ring",
            instance(self.ports, "bias", "bias", {
                "vdd": "vdd", "vss": "0", "en": "en", "ref": "ref_buf", "nbias": "nbias",
                "pbias": "pbias", "islew": "islew", "vmid": "vmid", "vcal": "vcal"}),
            instance(self.ports, "ring", "ring", {
                "vdd": "vdd", "vss": "0", "vctrl": ring_control, "band0": "band0",
                "band1": "band1", "band2": "band2", "nbias": "nbias", "islew": "islew",
                "vhold": "0", "ph_s": "ph_s", "ph_d": "ph_d", "ph_o": "ph_o"}),
            "",
        ]
        if sampling:
            lines += [f"vgatek{k} gate_k{k} 0 {self.level(gate_k[k])}" for k in range(2)]
            lines += [f"vssen ss_en 0 {self.level(1)}"]
            if self.detector_has_gain:
                lines += [f"vgain{k} gain{k} 0 {self.level(gain[k])}" for k in range(4)]
            lines += [
                "* sampling path, its output held by vout",
                instance(self.ports, "pulsegen", "pulse", {
                    "vdd": "vdd", "vss": "0", "ref": "ref_buf", "ph_d": "ph_d",
                    "gate_k0": "gate_k0", "gate_k1": "gate_k1", "ss_en": "ss_en",
                    "samp": "samp", "gate": "gate"}),
                self.detector_line(),
                "xinwin inwin 0 0 vdd vdd inwin_b sky130_fd_sc_hd__inv_1",
            ]
        else:
            lines += [
                "* copy of the sampler on ph_s, tracking",
                "xtrackn ph_s vdd hold 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                "xtrackp ph_s 0 hold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
                "xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
                "cwtrack ph_s 0 5f",
                "xpulseload ph_d 0 0 vdd vdd pulse_in sky130_fd_sc_hd__inv_1",
            ]
        lines += [
            "",
            "* divider and output buffer inputs",
            # A kit inverter stands in for each of these inputs, as in the tuning bench,
            # because the switching divider and transmitter load more than double the run time.
            "xdivload ph_d 0 0 vdd vdd div_in sky130_fd_sc_hd__inv_1",
            "xoutload ph_o 0 0 vdd vdd out_in sky130_fd_sc_hd__inv_4",
        ]
        return lines

    def detector_line(self):
        # Wire the detector here alone, so that a change of its ports touches one place.
        return instance(self.ports, "detector", "detector", {
            "vdd": "vdd", "vss": "0", "ph_s": "ph_s", "samp": "samp", "gate": "gate",
            "nbias": "nbias", "nsel0": "nsel0", "nsel1": "nsel1", "nsel2": "nsel2",
            "gain0": "gain0", "gain1": "gain1", "gain2": "gain2", "gain3": "gain3",
            "vctrl": "vout", "inwin": "inwin"})

    HELD_NODES = ("xdetector.vmain", "xdetector.vdum")

    def reference(self, delay):
        period = 1 / REFERENCE_FREQUENCY
        return [
            "* reference through a kit buffer",
            f"vref ref_src 0 pulse(0 {self.corner.vdd:g} {delay:.6e} {CLOCK_EDGE:g} "
            f"{CLOCK_EDGE:g} {period / 2 - CLOCK_EDGE:.6e} {period:.6e})",
            "xrefbuf ref_src 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4",
        ]

    def run(self, tag, body, stop, vectors):
        """Write and run one transient deck, returning time and named vectors."""
        name = self.next_name(tag)
        folder = self.corner.folder
        data = folder / f"{name}.dat"
        lines = [
            f"* quietsample-pll model bench, {tag}",
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            kit_cell_include(),
            "",
            *body,
            "",
            ".ic v(xring.n1)=0",
            ".options method=trap",
            ".control",
            "set num_threads=1",
            f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
            f"wrdata {data.name} " + " ".join(f"v({vector})" if not vector.startswith("i(")
                                               else vector for vector in vectors),
            ".endc",
            ".end",
        ]
        return self._simulate(name, "\n".join(lines) + "\n", data, vectors)

    def _simulate(self, name, text, data, vectors):
        folder = self.corner.folder
        deck = folder / f"{name}.sp"
        log = folder / f"{name}.log"
        deck.write_text(text)
        if data.exists():
            data.unlink()
        wall = time.monotonic()
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    stdout=out, stderr=subprocess.STDOUT)
        with self.lock:
            self.seconds += time.monotonic() - wall
        report = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*error", report, re.I | re.M) or not data.exists():
            raise BenchError(f"ngspice failed on {deck} (see {log})")
        stamps, values = edges.read_waveforms(data)
        if values.shape[1] != len(vectors):
            raise BenchError(f"{data}: {values.shape[1]} vectors, expected {len(vectors)}")
        return stamps, dict(zip(vectors, values.T))

    # ring

    @staticmethod
    def step_starts(count):
        return [0.0] + [FIRST_DWELL + k * DWELL for k in range(count - 1)]

    def frequency_steps(self, stamps, waveform, starts):
        """Mean ring frequency over the last part of each step."""
        rising = edges.crossings(stamps, waveform, self.corner.vdd / 2, "rise")
        frequencies = []
        for start in starts:
            end = start + (FIRST_DWELL if start == 0 else DWELL)
            window = rising[(rising > end - MEASURED_TAIL) & (rising <= end)]
            if len(window) < 3:
                raise BenchError(f"{len(window)} ring edges in the step ending at {end * 1e9:.1f} ns")
            frequencies.append((len(window) - 1) / (window[-1] - window[0]))
        return np.array(frequencies)

    def bands_at_vmid(self, ratio=18):
        """Ring frequency of every band with vctrl on vmid, and vmid itself."""
        codes = list(range(8))
        starts = self.step_starts(len(codes))
        stop = starts[-1] + DWELL
        body = self.blocks(list(zip(starts, codes)), ratio, None, False, ring_control="vmid")
        body += ["", *self.reference_off()]
        stamps, waves = self.run("bands", body, stop, ["ph_d", "vmid"])
        frequencies = self.frequency_steps(stamps, waves["ph_d"], starts)
        vmid = float(np.mean(waves["vmid"][stamps > stop - MEASURED_TAIL]))
        return dict(zip(codes, frequencies)), vmid

    def vctrl_sweep(self, band, ratio=18, levels=SWEEP_VCTRL):
        """Ring frequency of one band at each vctrl level."""
        starts = self.step_starts(len(levels))
        stop = starts[-1] + DWELL
        body = self.blocks(band, ratio, None, False)
        body += ["", *self.reference_off()]
        body += [f"vvctrl vctrl 0 {self.steps_pwl(list(zip(starts, levels)))}"]
        stamps, waves = self.run(f"sweep_band{band}", body, stop, ["ph_d"])
        return np.array(levels), self.frequency_steps(stamps, waves["ph_d"], starts)

    def reference_off(self):
        return ["* reference held low", "vref ref_src 0 0",
                "xrefbuf ref_src 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4"]

    # filter

    def filter_impedance(self, frequencies=FILTER_FREQUENCIES):
        """Impedance of the lpf cell at vctrl from an AC run at this corner."""
        name = self.next_name("lpf")
        data = self.corner.folder / f"{name}.dat"
        points = len(frequencies)
        decades = np.log10(frequencies[-1] / frequencies[0])
        text = "\n".join([
            "* quietsample-pll model bench, filter impedance",
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            "",
            instance(self.ports, "lpf", "filter", {"vctrl": "vctrl", "nz": "nz", "vss": "0"}),
            "* test current, with a DC path far above the filter's impedance",
            "iac 0 vctrl dc 0 ac 1",
            "rdc vctrl 0 1e13",
            ".control",
            "set num_threads=1",
            f"ac dec {round((points - 1) / decades)} {frequencies[0]:g} {frequencies[-1]:g}",
            "let zreal = real(v(vctrl))",
            "let zimag = imag(v(vctrl))",
            f"wrdata {data.name} zreal zimag",
            ".endc",
            ".end",
        ]) + "\n"
        stamps, waves = self._simulate(name, text, data, ["zreal", "zimag"])
        return stamps, waves["zreal"] + 1j * waves["zimag"]

    # detector

    def detector_run(self, band, ratio, vctrl, gain_code, delay):
        """One sample of the ring's own ph_s, its held difference and the charge that follows."""
        stop = delay + PULSE_DELAY_GUESS + CHARGE_WINDOW + RUN_MARGIN
        body = self.blocks(band, ratio, gain_code, True)
        body += ["", *self.reference(delay)]
        body += [f"vvctrl vctrl 0 {vctrl:.6f}", f"vvout vout 0 {vctrl:.6f}"]
        vectors = ["samp", "ph_d", "ph_s", *self.HELD_NODES, "i(vvout)"]
        stamps, waves = self.run(f"detector_n{ratio}", body, stop, vectors)
        half = self.corner.vdd / 2
        sampling = edges.crossings(stamps, waves["samp"], half, "fall")
        sampling = sampling[sampling > delay]
        if len(sampling) < 1:
            raise BenchError("no sampling instant in the detector run")
        sample = sampling[0]
        if sample + CHARGE_WINDOW > stamps[-1]:
            raise BenchError("detector run ends inside the charge window")
        read = sample + HOLD_READ
        held = (np.interp(read, stamps, waves[self.HELD_NODES[0]]) -
                np.interp(read, stamps, waves[self.HELD_NODES[1]]))
        window = (stamps >= sample) & (stamps <= sample + CHARGE_WINDOW)
        charge = float(np.trapezoid(waves["i(vvout)"][window], stamps[window]))
        rises = edges.crossings(stamps, waves["ph_d"], half, "rise")
        falls = edges.crossings(stamps, waves["ph_s"], half, "fall")
        return {"sample": sample, "held": float(held), "charge": charge, "rises": rises,
                "falls": falls, "delay": delay}

    def detector_gains(self, band, ratio, vctrl, gain_code=None):
        """Held gain in V/s and charge per held volt in C/V at one ratio and gain code.

        The ring runs at the given band and vctrl. Every run starts the ring from
        the same state, so its edges repeat and the reference delay alone places
        the sample. Offsets are the nearest ph_d rise less the sampling instant.
        """
        period = 1 / (ratio * REFERENCE_FREQUENCY)

        # find the ring edges and the pulse delay
        first = self.detector_run(band, ratio, vctrl, gain_code, SAMPLE_AFTER - PULSE_DELAY_GUESS)
        pulse_delay = first["sample"] - first["delay"]
        rises = first["rises"][first["rises"] > FIRST_EDGES_AFTER]
        falls = first["falls"][(first["falls"] > FIRST_EDGES_AFTER) &
                               (first["falls"] < first["sample"] - 1e-9)]
        if len(falls) < 3 or len(rises) < 3:
            raise BenchError(f"N = {ratio}: ring gave too few edges before the sample")
        spacing = float(np.mean(edges.phase_error_at(falls, rises, period)))
        target = rises[rises > SAMPLE_AFTER][0]

        def offset_of(run):
            return float(edges.phase_error_at([run["sample"]], run["rises"], period)[0])

        def run_at(offset):
            run = self.detector_run(band, ratio, vctrl, gain_code, target - offset - pulse_delay)
            run["offset"] = offset_of(run)
            self.log(f"#   N = {ratio}: offset {run['offset'] * 1e12:7.1f} ps, held "
                     f"{run['held'] * 1e3:7.1f} mV, charge {run['charge'] * 1e15:7.2f} fC")
            return run

        # step into the linear range, then sample both sides of the predicted zero
        runs = []
        offset = spacing + APERTURE_GUESS
        for _ in range(SEARCH_RUNS):
            run = run_at(offset)
            runs.append(run)
            if abs(run["held"]) < HELD_LINEAR:
                break
            offset = run["offset"] - run["held"] / NOMINAL_HELD_GAIN / 2
        else:
            raise BenchError(f"N = {ratio}: no sample inside the linear range in {SEARCH_RUNS} runs")
        zero = run["offset"] - run["held"] / NOMINAL_HELD_GAIN
        for side in SIDE_OFFSETS:
            runs.append(run_at(zero + side))
        linear = [r for r in runs if abs(r["held"]) < HELD_FIT]
        if len(linear) < 3:
            raise BenchError(f"N = {ratio}: {len(linear)} samples within {HELD_FIT} V of the zero")

        # fit both gains
        offsets = np.array([r["offset"] for r in linear])
        held = np.array([r["held"] for r in linear])
        charge = np.array([r["charge"] for r in linear])
        held_gain, held_zero = np.polyfit(offsets, held, 1)
        charge_gain, charge_zero = np.polyfit(held, charge, 1)
        return {
            "held_gain": float(held_gain),
            "charge_gain": float(charge_gain),
            "charge_at_zero": float(charge_zero),
            "lock_offset": float(-held_zero / held_gain),
            "pulse_delay": pulse_delay,
            "samples": len(linear),
        }
