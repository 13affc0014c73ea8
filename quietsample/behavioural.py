"""Behavioural loop and linear model"""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quietsample import edges, lock  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "loop_behavioural.sp"
MODELS = ["ring", "filter"]
OSDI = ROOT / "build" / "osdi"
WAVEFORMS = "loop_behavioural.dat"
VECTORS = ["out", "ref", "vctrl"]
LOCK_CYCLES = lock.LOCK_CYCLES

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)\s*$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value, unit = float(match.group(1)), match.group(2).lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if unit.startswith(suffix):
            return value * SUFFIXES[suffix]
    return value


def deck_parameters(text):
    """Literal .param values of a deck (derived ones in braces are skipped)."""
    return {name.lower(): spice_number(value) for name, value in PARAM_LINE.findall(text)}


def with_parameters(text, overrides):
    """Deck text with some literal .param values replaced."""
    known = deck_parameters(text)
    for name, value in overrides.items():
        if name.lower() not in known:
            raise ValueError(f"no literal .param {name} in the deck")
        pattern = re.compile(rf"^(\.param\s+{name}\s*=\s*)\S+\s*$", re.I | re.M)
        text = pattern.sub(lambda match: f"{match.group(1)}{value:.9g}", text)
    return text


def compile_models(log=print):
    """Compile each Verilog-A model whose OSDI file is missing or older."""
    OSDI.mkdir(parents=True, exist_ok=True)
    for name in MODELS:
        source = ROOT / "model" / f"{name}.va"
        target = OSDI / f"{name}.osdi"
        if target.exists() and target.stat().st_mtime >= source.stat().st_mtime:
            continue
        log(f"# compiling {source.relative_to(ROOT)}")
        try:
            result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                    capture_output=True, text=True)
        except FileNotFoundError:
            raise SimulationError("openvaf not found") from None
        if result.returncode != 0 or not target.exists():
            raise SimulationError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")


def simulate(deck, folder, log=print):
    """Run a behavioural deck into folder; returns time, vectors and seconds.

    ngspice runs from the project root because the deck loads the OSDI
    files by paths relative to it.
    """
    compile_models(log)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    waveforms = folder / WAVEFORMS
    if waveforms.exists():
        waveforms.unlink()

    # run ngspice
    log(f"# running {deck}")
    started = time.monotonic()
    logfile = folder / "ngspice.log"
    try:
        with open(logfile, "w") as out:
            result = subprocess.run(["ngspice", "-b", "-D", f"rundir={folder}", str(deck)],
                                    cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SimulationError("ngspice not found") from None
    seconds = time.monotonic() - started
    text = logfile.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M) or not waveforms.exists():
        raise SimulationError(f"ngspice failed on {deck} (see {logfile})")
    log(f"# ngspice finished in {seconds:.1f} s")

    stamps, values = edges.read_waveforms(waveforms)
    return stamps, dict(zip(VECTORS, values.T)), seconds


def loop_figures(stamps, waves, parameters, cycles=LOCK_CYCLES):
    """Lock, settling and ripple of a closed behavioural run."""
    half = parameters["vdd"] / 2
    reference = edges.crossings(stamps, waves["ref"], half, "rise")
    falling = edges.crossings(stamps, waves["out"], half, "fall")
    if len(reference) < cycles + 2:
        raise SimulationError(f"only {len(reference)} reference edges")
    return lock.loop_figures(stamps, waves["vctrl"], reference, falling, parameters["n"],
                             reference_frequency=parameters["fref"], cycles=cycles)


def linear_model(parameters):
    """Open-loop gain, crossover, phase margin and closed-loop bandwidth.

    T(s) = Kd H(s) Z(s) Kvco / s exp(-s Tref/2), with Kd in A/rad from the
    detector slope, the gated transconductance and the gate duty k/N, and H the
    hold's memory alpha as a first-order lag of the samples.
    """
    from scipy.optimize import brentq

    ratio = parameters["n"]
    output_frequency = ratio * parameters["fref"]
    gm = 1.6e-6 * parameters["gmscale"] * ratio / 16
    kd = parameters["slope"] * gm * parameters["k"] / ratio / (2 * np.pi * output_frequency)
    kv = 2 * np.pi * parameters["kvco"]
    r, c1, c2 = parameters["r"], parameters["c1"], parameters["c2"]
    zero = r * c1
    pole = r * c1 * c2 / (c1 + c2)
    delay = 0.5 / parameters["fref"]
    memory = parameters.get("alpha", 0.0)

    def gain(omega):
        s = 1j * omega
        impedance = (1 + s * zero) / (s * (c1 + c2) * (1 + s * pole))
        hold = (1 - memory) / (1 - memory * np.exp(-s / parameters["fref"]))
        return kd * hold * impedance * kv / s * np.exp(-s * delay)

    def closed(omega):
        loop = gain(omega)
        return abs(loop / (1 + loop))

    # crossover, |T| falls monotonically
    crossover = brentq(lambda w: math.log(abs(gain(w))), 1e3, 1e11, xtol=1e-6, rtol=1e-12)
    margin = math.degrees(np.angle(-gain(crossover)))

    # -3 dB point, searched upward from the peaking
    grid = crossover * np.logspace(-2, 2, 4001)
    response = np.array([closed(w) for w in grid])
    peak = int(np.argmax(response))
    below = np.nonzero(response[peak:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("closed-loop response does not fall by 3 dB")
    upper = peak + below[0]
    bandwidth = brentq(lambda w: closed(w) - 1 / math.sqrt(2), grid[upper - 1], grid[upper],
                       rtol=1e-12)

    return {
        "kd_ua_per_rad": kd * 1e6,
        "gm_ua_per_v": gm * 1e6,
        "crossover_mhz": crossover / (2 * np.pi) / 1e6,
        "phase_margin_deg": margin,
        "bandwidth_mhz": bandwidth / (2 * np.pi) / 1e6,
        "peaking_db": 20 * math.log10(response[peak]),
        "zero_mhz": 1 / (2 * np.pi * zero) / 1e6,
        "pole_mhz": 1 / (2 * np.pi * pole) / 1e6,
    }


def run(folder, overrides=None, deck=DECK, log=print):
    """Run the deck with parameter overrides and return every figure."""
    text = Path(deck).read_text()
    if overrides:
        text = with_parameters(text, overrides)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if overrides:
        deck = folder / "loop_behavioural.sp"
        deck.write_text(text)
    parameters = deck_parameters(text)

    # linear model from the deck's parameters
    figures = linear_model(parameters)
    log(f"# linear model: crossover {figures['crossover_mhz']:.3f} MHz, "
        f"margin {figures['phase_margin_deg']:.1f} deg")

    # closed behavioural run
    stamps, waves, seconds = simulate(deck, folder, log)
    measured = loop_figures(stamps, waves, parameters)
    trajectory = measured.pop("trajectory")
    np.savetxt(folder / "phase_error.csv", trajectory, delimiter=",", comments="",
               fmt=("%.6e", "%.4f", "%.4f"),
               header="reference_edge_s,phase_error_ps,from_lock_point_ps")
    log(f"# {len(trajectory)} reference edges, trajectory in {folder / 'phase_error.csv'}")
    figures.update(measured)
    figures["ngspice_seconds"] = seconds
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "behavioural"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace a literal .param of the deck")
    arguments = parser.parse_args()

    overrides = {}
    for item in arguments.set:
        name, _, value = item.partition("=")
        overrides[name.strip()] = spice_number(value)

    try:
        figures = run(arguments.run_dir, overrides)
    except (SimulationError, ValueError) as error:
        print(f"# behavioural loop failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
