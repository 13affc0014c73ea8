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
from quietsample.netlist import (BenchError, detector_has_net, instance,  # noqa: F401
                                 kit_cell_include, subcircuit_ports)

REFERENCE_FREQUENCY = 50e6
MAX_STEP = 10e-12
CLOCK_EDGE = 100e-12
GATE_CYCLES = 2

# ring frequency staircases
FIRST_DWELL = 18e-9
DWELL = 14e-9
MEASURED_TAIL = 7e-9
# The band staircase settles within about 300 ppm 4 ns after a band step, so it dwells less
# than the vctrl staircase, whose frequency still creeps at the end of each level.
BAND_DWELL = 11e-9
SWEEP_VCTRL = [0.4, 0.5667, 0.7333, 0.9, 1.0667, 1.2333, 1.4]
RING_STEP = 16e-12

# detector sampling runs
SAMPLE_AFTER = 30e-9
PERIOD_AFTER = 20e-9
DUMMY_SETTLED = 1e-3
PROBE_LEAST_MEMORY = -0.6
SLOPE_SPAN = 10e-12
HOLD_READ = 3e-9
CHARGE_WINDOW = 6e-9
RUN_MARGIN = 1e-9
PULSE_DELAY_GUESS = 0.6e-9

# steady detector runs
DETECTOR_STEP = 20e-12
LEVEL_CYCLES = 8
LEVEL_BLOCK = 4
SETTLING_CYCLES = 2
# The aiming run holds each offset for one block and keeps its last two cycles, as the
# first block of each offset in the steady run does.
AIM_CYCLES = LEVEL_BLOCK
AIM_SETTLING = SETTLING_CYCLES
LEVEL_SPAN = 15e-12
HELD_REACH = 0.3
APERTURE_NODE = "xdetector.bottom"

# filter impedance
FILTER_FREQUENCIES = np.logspace(3, 9, 25)

# counter input that the logic selects, ph_d on sut
COUNT_SELECT_SUT = 1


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


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


class Bench:
    """Deck writer and ngspice runner for the block measurements."""

    def __init__(self, corner, log=print):
        self.corner = corner
        self.log = log
        text = Path(corner.netlist).read_text()
        self.ports = subcircuit_ports(text)
        self.aperture_node = APERTURE_NODE if detector_has_net(text, "bottom") else None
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

    def blocks(self, band, ratio, gain_code, sampling, ring_control="vctrl", code_steps=None):
        """Bias and ring with the sampling path, or with copies of its inputs alone.

        code_steps, a list of (time, gain code, ratio), replaces the static codes with
        steps at those times.
        """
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
        if code_steps:
            lines += [f"vnsel{k} nsel{k} 0 {self.code_pwl(code_steps, 2, 3, k)}" for k in range(3)]
        else:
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
            if self.detector_has_gain and code_steps:
                lines += [f"vgain{k} gain{k} 0 {self.code_pwl(code_steps, 1, 4, k)}" for k in range(4)]
            elif self.detector_has_gain:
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
            lines += [
                "",
                "* divider input",
                # The detector runs keep a kit inverter for the divider, because the real
                # divider and counter selector double their cost (note model-bench-cost).
                "xdivload ph_d 0 0 vdd vdd div_in sky130_fd_sc_hd__inv_1",
            ]
        else:
            lines += [
                "* copy of the sampler on ph_s, tracking",
                "xtrackn ph_s vdd hold 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                "xtrackp ph_s 0 hold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
                "xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
                "cwtrack ph_s 0 5f",
                "xpulseload ph_d 0 0 vdd vdd pulse_in sky130_fd_sc_hd__inv_1",
                "",
                *self.ph_d_loads(),
            ]
        lines += [
            "",
            "* output buffer input",
            "xoutload ph_o 0 0 vdd vdd out_in sky130_fd_sc_hd__inv_4",
        ]
        return lines

    def ph_d_loads(self):
        """Divider and counter selector on ph_d, as the logic sets them in lock."""
        select = bits(COUNT_SELECT_SUT, 3)
        return [
            "* divider and counter selector on ph_d",
            *[f"vcsel{k} csel{k} 0 {self.level(select[k])}" for k in range(3)],
            instance(self.ports, "divider", "divider", {
                "vdd": "vdd", "vss": "0", "ph_d": "ph_d", "ndiv0": "nsel0", "ndiv1": "nsel1",
                "ndiv2": "nsel2", "div": "div"}),
            instance(self.ports, "mon_count_sel", "count_select", {
                "vdd": "vdd", "vss": "0", "hit": "0", "ring": "0", "ring_a": "0", "ring_b": "0",
                "sut": "ph_d", "csel0": "csel0", "csel1": "csel1", "csel2": "csel2",
                "window": "0", "clk": "count_clk"}),
        ]

    def code_pwl(self, code_steps, column, width, bit):
        """PWL of one bit of the gain code (column 1) or of N - 16 (column 2)."""
        offset = 16 if column == 2 else 0
        return self.steps_pwl([(step[0], self.corner.vdd * bits(step[column] - offset, width)[bit])
                               for step in code_steps])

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

    def run(self, tag, body, stop, vectors, max_step=MAX_STEP):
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
            # Set two ring nodes, because n1 alone let one corner's operating point rest below ground.
            f".ic v(xring.n1)=0 v(xring.n2)={self.corner.vdd:g}",
            ".options method=trap klu",
            ".control",
            "set num_threads=1",
            f"tran 1p {stop:.6e} 0 {max_step:.3e}",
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
    def step_starts(count, dwell=DWELL):
        return [0.0] + [FIRST_DWELL + k * dwell for k in range(count - 1)]

    def frequency_steps(self, stamps, waveform, starts, dwell=DWELL, tail=MEASURED_TAIL):
        """Mean ring frequency over the last part of each step."""
        rising = edges.crossings(stamps, waveform, self.corner.vdd / 2, "rise")
        frequencies = []
        for start in starts:
            end = start + (FIRST_DWELL if start == 0 else dwell)
            window = rising[(rising > end - tail) & (rising <= end)]
            if len(window) < 3:
                raise BenchError(f"{len(window)} ring edges in the step ending at {end * 1e9:.1f} ns")
            frequencies.append((len(window) - 1) / (window[-1] - window[0]))
        return np.array(frequencies)

    def bands_at_vmid(self, ratio=18):
        """Ring frequency of every band with vctrl on vmid, and vmid itself."""
        codes = list(range(8))
        starts = self.step_starts(len(codes), BAND_DWELL)
        stop = starts[-1] + BAND_DWELL
        body = self.blocks(list(zip(starts, codes)), ratio, None, False, ring_control="vmid")
        body += ["", *self.reference_off()]
        stamps, waves = self.run("bands", body, stop, ["ph_d", "vmid"], RING_STEP)
        frequencies = self.frequency_steps(stamps, waves["ph_d"], starts, BAND_DWELL)
        vmid = float(np.mean(waves["vmid"][stamps > stop - MEASURED_TAIL]))
        return dict(zip(codes, frequencies)), vmid

    def vctrl_sweep(self, band, ratio=18, levels=SWEEP_VCTRL):
        """Ring frequency of one band at each vctrl level."""
        starts = self.step_starts(len(levels))
        stop = starts[-1] + DWELL
        body = self.blocks(band, ratio, None, False)
        body += ["", *self.reference_off()]
        body += [f"vvctrl vctrl 0 {self.steps_pwl(list(zip(starts, levels)))}"]
        stamps, waves = self.run(f"sweep_band{band}", body, stop, ["ph_d"], RING_STEP)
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

    def reference_pwl(self, rises):
        """Reference through a kit buffer, rising at each of the given times."""
        vdd = self.corner.vdd
        high = 0.5 / REFERENCE_FREQUENCY - CLOCK_EDGE
        points = [(0.0, 0.0)]
        for rise in rises:
            points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (rise + CLOCK_EDGE + high, vdd),
                       (rise + 2 * CLOCK_EDGE + high, 0.0)]
        text = " ".join(f"{t:.9e} {v:g}" for t, v in points)
        return ["* reference through a kit buffer",
                f"vref ref_src 0 pwl({text})",
                "xrefbuf ref_src 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4"]

    def detector_run(self, band, ratio, vctrl, gain_code, rises, tail=CHARGE_WINDOW, code_steps=None,
                     extra=()):
        """Samples of the ring's own ph_s at each reference rise, with the charge that follows.

        Each sample's charge runs to the next sample, and the last one's for tail.
        Returns per-sample arrays and the ring's edges, and the waveforms of any extra
        vectors.
        """
        stop = rises[-1] + PULSE_DELAY_GUESS + tail + RUN_MARGIN
        body = self.blocks(band, ratio, gain_code, True, code_steps=code_steps)
        body += ["", *self.reference_pwl(rises)]
        body += [f"vvctrl vctrl 0 {vctrl:.6f}", f"vvout vout 0 {vctrl:.6f}"]
        vectors = ["samp", "ph_d", "ph_s", *self.HELD_NODES, "i(vvout)"]
        vectors += [vector for vector in extra if vector not in vectors]
        if self.aperture_node:
            vectors.append(self.aperture_node)
        stamps, waves = self.run(f"detector_n{ratio}", body, stop, vectors, DETECTOR_STEP)
        half = self.corner.vdd / 2
        sampling = edges.crossings(stamps, waves["samp"], half, "fall")
        sampling = sampling[sampling > rises[0]]
        if len(sampling) != len(rises):
            raise BenchError(f"{len(sampling)} sampling instants for {len(rises)} reference edges")
        ends = np.append(sampling[1:], sampling[-1] + tail)
        if ends[-1] > stamps[-1]:
            raise BenchError("detector run ends inside the last charge window")
        difference = waves[self.HELD_NODES[0]] - waves[self.HELD_NODES[1]]
        held = np.interp(sampling + HOLD_READ, stamps, difference)
        current = waves["i(vvout)"]
        charge = [float(np.trapezoid(current[(stamps >= start) & (stamps <= end)],
                                     stamps[(stamps >= start) & (stamps <= end)]))
                  for start, end in zip(sampling, ends)]
        dummy = np.interp(np.append(sampling[0] - HOLD_READ, sampling + HOLD_READ), stamps,
                          waves[self.HELD_NODES[1]])
        aperture = self.aperture(stamps, waves, sampling)
        return {"sampling": sampling, "held": held, "charge": np.array(charge), "dummy": dummy,
                "aperture": aperture,
                "rises": edges.crossings(stamps, waves["ph_d"], half, "rise"),
                "stamps": stamps, "ph_s": waves["ph_s"],
                "extra": {vector: waves[vector] for vector in extra}}

    def aperture(self, stamps, waves, sampling):
        """Delay from the samp fall to the bottom plates' opening, or 0 without that net.

        A bottom-plate sampler holds its charge when its bottom plate opens, a few gates
        after samp falls, and the aim of the steady runs must include that delay.
        """
        if not self.aperture_node:
            return 0.0
        opening = edges.crossings(stamps, waves[self.aperture_node], self.corner.vdd / 2, "fall")
        delays = [opening[opening >= start][0] - start for start in sampling
                  if np.any(opening >= start)]
        if len(delays) != len(sampling) or not all(0 <= delay < HOLD_READ for delay in delays):
            raise BenchError("bottom plates do not open after each samp fall")
        return float(np.mean(delays))

    def detector_probe(self, band, ratio, vctrl, gain_code, least_memory=PROBE_LEAST_MEMORY):
        """Ring period, pulse delay and the predicted offset of zero held difference.

        Two samples are taken at one offset. The dummy hold's approach over them
        gives its steady level, and the offset where the ring's own ph_s waveform
        crosses that level predicts where the main hold settles to zero held
        difference. A single sample from the hold's DC state can't, because the
        hold keeps part of its previous level. least_memory below 0 also takes a
        dummy hold that overshoots its level and rings back to it, as at ff_cold; the
        aiming and steady runs that follow correct the predicted zero.
        """
        half = self.corner.vdd / 2
        first_rise = SAMPLE_AFTER - PULSE_DELAY_GUESS
        run = self.detector_run(band, ratio, vctrl, gain_code,
                                [first_rise, first_rise + 1 / REFERENCE_FREQUENCY], HOLD_READ)
        pulse_delay = float(run["sampling"][0] - first_rise)

        # measure the settled ring before the first sample
        before = run["rises"][(run["rises"] > PERIOD_AFTER) & (run["rises"] < run["sampling"][0])]
        if len(before) < 4:
            raise BenchError(f"N = {ratio}: ring gave {len(before)} edges before the sample")
        settled = run["rises"][run["rises"] > PERIOD_AFTER]
        ring_period = float(np.mean(np.diff(settled)))
        target = float(run["rises"][run["rises"] > SAMPLE_AFTER][0])

        # settle the dummy level from its approach over the two samples
        dummy = run["dummy"]
        if abs(dummy[1] - dummy[0]) < DUMMY_SETTLED:
            level = float(dummy[2])
        else:
            alpha = (dummy[2] - dummy[1]) / (dummy[1] - dummy[0])
            if not least_memory <= alpha < 1:
                raise BenchError(f"N = {ratio}: dummy hold does not settle ({alpha:.2f} a sample)")
            level = float((dummy[2] - alpha * dummy[1]) / (1 - alpha))

        # find where ph_s falls through that level, as an offset before a ph_d rise
        rise = before[-2]
        grid = np.arange(0, ring_period, 0.25e-12)
        waveform = np.interp(rise - grid, run["stamps"], run["ph_s"])
        crossing = edges.crossings(grid, waveform, level, "rise")
        if len(crossing) != 1:
            raise BenchError(f"N = {ratio}: ph_s crosses {level:.3f} V {len(crossing)} times a cycle "
                             "on its falling edge")
        slope = (np.interp(crossing[0] + SLOPE_SPAN, grid, waveform) -
                 np.interp(crossing[0] - SLOPE_SPAN, grid, waveform)) / (2 * SLOPE_SPAN)
        self.log(f"#   N = {ratio}: ring period {ring_period * 1e12:.3f} ps, dummy settles at "
                 f"{level:.4f} V, ph_s falls through it {crossing[0] * 1e12:.1f} ps before the ph_d "
                 f"rise at {slope * 1e-9:.2f} mV/ps, bottom plates open {run['aperture'] * 1e12:.1f} ps "
                 "after samp falls")
        return {"ring_period": ring_period, "pulse_delay": pulse_delay, "target": target,
                "zero": float(crossing[0] + run["aperture"]), "slope": float(slope),
                "dummy_level": level}

    def detector_levels(self, band, ratio, vctrl, gain_code, probe, offsets, ring_edges=None,
                        cycles=LEVEL_CYCLES, block=LEVEL_BLOCK, schedule=None, codes=None, extra=()):
        """Steady run holding each offset for a number of reference cycles.

        The levels take turns in blocks, so that a slow drift of the ring moves
        them alike. Offsets are the nearest ph_d rise less the sampling instant. Without
        ring_edges the reference period is N ring periods as the probe measured
        them. With the ph_d rises of an earlier run of the same deck, each sample
        is placed on the rise that it will meet, which takes out the ring's own
        slow drift, and the rises beyond a shorter earlier run follow its last
        reference cycle.

        schedule, a list of level indices one a cycle, replaces the blocks. codes, a
        list of (gain code, ratio) one a cycle, steps the codes half a reference
        period before each cycle's edge while the gate is off. With extra vectors the
        data also holds the whole run under "run".
        """
        if schedule is None:
            schedule = [(index, offset) for _ in range(cycles // block)
                        for index, offset in enumerate(offsets) for _ in range(block)]
        else:
            schedule = [(index, offsets[index]) for index in schedule]
        if ring_edges is None:
            step = ratio * probe["ring_period"]
            meets = [probe["target"] + k * step for k in range(len(schedule) + 1)]
        else:
            first = int(np.nonzero(ring_edges > SAMPLE_AFTER)[0][0])
            meets = extended_meets(ring_edges, first + ratio * np.arange(len(schedule) + 1))
        offsets_of = [offset for _, offset in schedule] + [schedule[-1][1]]
        rises = [meet - offset - probe["pulse_delay"] for meet, offset in zip(meets, offsets_of)]
        code_steps = None
        if codes is not None:
            if len(codes) != len(schedule):
                raise BenchError(f"{len(codes)} codes for {len(schedule)} cycles")
            code_steps = [(0.0, *codes[0])] + [(rise - 0.5 / REFERENCE_FREQUENCY, *code)
                                               for rise, code in zip(rises[1:], codes[1:])]
        # The last sample only closes the charge window of the one before.
        run = self.detector_run(band, ratio, vctrl, gain_code, rises, HOLD_READ, code_steps=code_steps,
                                extra=extra)
        count = len(schedule)
        measured = edges.phase_error_at(run["sampling"][:count], run["rises"], probe["ring_period"])
        drift = np.polyfit(np.arange(count), measured - np.array(offsets_of[:count]), 1)[0]
        self.log(f"#   N = {ratio}: sampling phase drifts {drift * 1e12:+.2f} ps a cycle")
        data = {"level": np.array([index for index, _ in schedule]), "offset": measured,
                "held": run["held"][:count], "charge": run["charge"][:count]}
        if extra:
            data["run"] = run
        return data, run["rises"]

    def detector_gains(self, band, ratio, vctrl, gain_code=None):
        """Held gain (V/s), charge gain (C/V), offset charge and memory in steady state.

        A short aiming run holds two offsets about the zero of the held difference
        that the probe predicts, one block each. The steady run then places its
        samples on the aiming run's own ring edges. It stays about the probe's zero
        where the aiming levels lie the level span apart and the charge zero lies
        within them, and moves about the charge zero otherwise.
        """
        probe = self.detector_probe(band, ratio, vctrl, gain_code)

        def levels_about(centre, ring_edges=None, cycles=LEVEL_CYCLES, block=LEVEL_BLOCK,
                         settling=SETTLING_CYCLES):
            data, rises = self.detector_levels(band, ratio, vctrl, gain_code, probe,
                                               [centre - LEVEL_SPAN, centre + LEVEL_SPAN], ring_edges,
                                               cycles, block)
            figures = steady_gains(**data, settling=settling)
            for offset, held, charge, spread in figures["means"]:
                self.log(f"#   N = {ratio}: level at {offset * 1e12:7.1f} ps, held {held * 1e3:7.1f} mV "
                         f"(spread {spread * 1e3:.2f} mV), charge {charge * 1e15:7.3f} fC a cycle")
            return figures, rises

        # aim about the predicted zero
        figures, rises = levels_about(probe["zero"], cycles=AIM_CYCLES, block=AIM_CYCLES,
                                      settling=AIM_SETTLING)
        (low, *_), (high, *_) = sorted(figures["means"])
        outside = not low - LEVEL_SPAN <= figures["charge_zero_offset"] <= high + LEVEL_SPAN
        if high - low < LEVEL_SPAN:
            # Levels that ran together give no gains to aim with, so the steady run aims at
            # zero held difference by the probe's ph_s slope instead.
            target = float(np.median([offset - held / probe["slope"]
                                      for offset, held, *_ in figures["means"]]))
        elif outside:
            target = self.lock_target(figures)
        else:
            target = probe["zero"]
        self.log(f"#   N = {ratio}: aiming levels {(high - low) * 1e12:.1f} ps apart, charge zero at "
                 f"{figures['charge_zero_offset'] * 1e12:.1f} ps; steady run about {target * 1e12:.1f} ps "
                 "on the aiming run's ring edges")

        # hold both levels on those edges
        figures, steady_rises = levels_about(target, rises)
        (low, *_), (high, *_) = sorted(figures["means"])
        if high - low < LEVEL_SPAN:
            raise BenchError(f"N = {ratio}: steady levels only {(high - low) * 1e12:.1f} ps apart")

        # The probe's zero can lie 50 to 70 ps late, and levels on one side of the charge zero
        # read the held difference where it flattens (at ss_hot 11 % below the loop's own
        # gain), so the run is repeated once about the charge zero that it found.
        if not low <= figures["charge_zero_offset"] <= high:
            target = self.lock_target(figures)
            self.log(f"#   N = {ratio}: charge zero at {figures['charge_zero_offset'] * 1e12:.1f} ps, outside the "
                     f"levels; steady run repeated about {target * 1e12:.1f} ps")
            figures, _ = levels_about(target, steady_rises)
            (low, *_), (high, *_) = sorted(figures["means"])
            if high - low < LEVEL_SPAN:
                raise BenchError(f"N = {ratio}: steady levels only {(high - low) * 1e12:.1f} ps apart")
        if not low - LEVEL_SPAN <= figures["charge_zero_offset"] <= high + LEVEL_SPAN:
            self.log(f"#   N = {ratio}: the charge zero at {figures['charge_zero_offset'] * 1e12:.1f} ps "
                     f"lies outside the levels ({low * 1e12:.1f} to {high * 1e12:.1f} ps), so its gains "
                     "are extrapolated")
        return {
            "held_gain": figures["held_gain"],
            "charge_gain": figures["charge_gain"],
            "charge_at_zero": figures["charge_at_zero"],
            "lock_offset": figures["held_zero_offset"],
            "charge_zero_offset": figures["charge_zero_offset"],
            "alpha": figures["alpha"],
            "fit_residual": figures["residual"],
            "pulse_delay": probe["pulse_delay"],
            "ph_s_slope": probe["slope"],
            "sampling_level": probe["dummy_level"],
            "probe_zero": probe["zero"],
            "samples": figures["kept"],
        }

    @staticmethod
    def lock_target(figures):
        """The charge zero, or the edge of the held difference's linear range towards it."""
        reach = HELD_REACH / abs(figures["held_gain"])
        zero = figures["held_zero_offset"]
        return float(np.clip(figures["charge_zero_offset"], zero - reach, zero + reach))


def extended_meets(ring_edges, chosen):
    """Ring edges at the chosen indices, carried on past the last edge at its last step.

    Each chosen index lies one reference cycle after the one before, so the step
    between the last two known edges is the ring's advance over a reference cycle,
    kick of the sample included.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    chosen = np.asarray(chosen)
    known = chosen[chosen < len(ring_edges)]
    if len(known) < 2:
        raise BenchError(f"{len(known)} earlier reference cycles to place the samples on, need two")
    meets = list(ring_edges[known])
    advance = meets[-1] - meets[-2]
    for _ in range(len(chosen) - len(known)):
        meets.append(meets[-1] + advance)
    return meets


def steady_gains(level, offset, held, charge, settling=SETTLING_CYCLES):
    """Detector gains and memory from runs of cycles held at fixed offsets.

    The held difference of each kept cycle is fitted to the hold's memory,
    v[n] = alpha v[n-1] + (1 - alpha) g (x[n] - x0), so the held gain g, the offset
    x0 of zero held difference and alpha come out even where a level has not
    fully settled or the sampling phase drifts a little. The charge a cycle is
    fitted against the held difference, and its intercept is the charge at zero
    held difference. Each level drops its first settling cycles.
    """
    level = np.asarray(level)
    arrays = [np.asarray(values, dtype=float) for values in (offset, held, charge)]
    if any(values.shape != level.shape for values in arrays) or level.ndim != 1:
        raise ValueError("level, offset, held and charge must be 1-D arrays of one length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise ValueError("non-finite sample")
    offset, held, charge = arrays
    names = list(dict.fromkeys(level.tolist()))
    if len(names) < 2:
        raise ValueError("need at least two levels")

    # keep the settled cycles of each run of one level
    starts = np.concatenate([[0], np.nonzero(np.diff(level) != 0)[0] + 1, [len(level)]])
    settled = np.zeros(len(level), dtype=bool)
    for start, stop in zip(starts[:-1], starts[1:]):
        settled[max(start + settling, 1):stop] = True
    kept = []
    means = []
    for name in names:
        index = np.nonzero((level == name) & settled)[0]
        if len(index) < 2:
            raise ValueError(f"level {name} keeps {len(index)} cycles, need two")
        kept += index.tolist()
        means.append((float(np.mean(offset[index])), float(np.mean(held[index])),
                      float(np.mean(charge[index])), float(np.std(held[index]))))
    kept = np.array(kept)

    # fit the memory and the held gain, offsets in ps to keep the columns alike
    matrix = np.column_stack([held[kept - 1], offset[kept] * 1e12, np.ones(len(kept))])
    (alpha, slope, intercept), *_ = np.linalg.lstsq(matrix, held[kept], rcond=None)
    residual = held[kept] - matrix @ np.array([alpha, slope, intercept])
    slope *= 1e12
    if not 0 <= alpha < 1:
        raise ValueError(f"memory {alpha:.3f} outside 0 to 1")
    if slope == 0:
        raise ValueError("held difference does not follow the offset")
    held_gain = slope / (1 - alpha)
    held_zero_offset = -intercept / slope

    # fit the charge against the held difference
    charge_gain, charge_at_zero = np.polyfit(held[kept], charge[kept], 1)
    if charge_gain == 0:
        raise ValueError("charge does not follow the held difference")
    charge_zero_offset = held_zero_offset - charge_at_zero / charge_gain / held_gain
    return {"held_gain": float(held_gain), "charge_gain": float(charge_gain),
            "charge_at_zero": float(charge_at_zero), "alpha": float(alpha),
            "held_zero_offset": float(held_zero_offset),
            "charge_zero_offset": float(charge_zero_offset), "kept": len(kept),
            "residual": float(np.sqrt(np.mean(residual ** 2))), "means": means}
