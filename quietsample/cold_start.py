"""Cold start of the behavioural loop"""

import argparse
import copy
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quietsample import behavioural, cosim, edges  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = "cold_start.sp"
WAVEFORMS = "cold_start.dat"
RUN_END = "run_end.txt"
VECTORS = ["ph", "tune", "vctrl", "nz", "lock", "ss_en", "cp_en", "vhold", "band_code",
           "gain_code", "held"]
RATIOS = range(16, 21)
BANDS = 8
GAIN_CODES = 16
SETTLE_BAND = 10e-12
CHECK_CYCLES = 20
PERIOD_LIMIT_PPM = 20
# The run ends once the lock flag has been high this long, well past the check cycles.
LOCK_HELD_US = 2.0
RUN_SECONDS = 1800
PROGRESS_SECONDS = 20

# tt tuning figures of the first cut, as the logic testbench models them
TT_BAND_ZERO = 0.624e9
TT_BAND_STEP = 1.10
TT_GAIN_PER_VOLT = 0.549

TT_RING = {
    "band_frequency": [TT_BAND_ZERO * TT_BAND_STEP ** band for band in range(BANDS)],
    "band_kvco": [TT_GAIN_PER_VOLT * TT_BAND_ZERO * TT_BAND_STEP ** band for band in range(BANDS)],
    "vmid": 0.9,
    "slope": 10e9,
}

TT_PARAMETERS = {
    "ring": TT_RING,
    "vdd": 1.8,
    "reference_frequency": 50e6,
    "held_gain": 10e9,
    "held_limit": 0.9,
    "window": 0.5,
    "transconductance": 0.88e-6,
    "gain_step": 1.095,
    "filter_r": 20e3,
    "filter_c1": 30e-12,
    "filter_c2": 0.83e-12,
    "alpha": 0.0,
    "offset_charge": 0.0,
    "pump_current": 30e-6,
    "follower_vctrl": 1.0e-3,
    "follower_nz": 0.52e-3,
    "follower_limit_vctrl": 1.0,
    "follower_limit_nz": 1.0,
    "preset_level": 0.9,
    "vcal_offset": 0.2,
    "vlow": 0.5,
    "vhigh": 1.3,
    "wide_threshold": 250e-12,
    "reset_delay": 50e-12,
    "reset_release": 0.5e-6,
    "stop_time": 16.5e-6,
    "max_step": 50e-12,
    "output_step": 0.5e-9,
}

RING_KEYS = ("band_frequency", "band_kvco", "vmid", "slope")


class ColdStartError(RuntimeError):
    pass


def check_parameters(parameters):
    """Raise ValueError on a missing or malformed parameter."""
    missing = [name for name in TT_PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"missing parameters: {', '.join(missing)}")
    ring = parameters["ring"]
    missing = [name for name in RING_KEYS if name not in ring]
    if missing:
        raise ValueError(f"missing ring parameters: {', '.join(missing)}")
    for name in ("band_frequency", "band_kvco"):
        values = list(ring[name])
        if len(values) != BANDS or not all(math.isfinite(v) and v > 0 for v in values):
            raise ValueError(f"ring {name} needs {BANDS} positive values, got {values}")


def band_law(ring, vdd):
    """B-source text of the ring frequency in GHz from the band bits and vctrl."""
    terms = []
    for band in range(BANDS):
        select = "*".join(
            f"v(band{bit})/{vdd:g}" if band >> bit & 1 else f"(1-v(band{bit})/{vdd:g})"
            for bit in range(3)
        )
        frequency = ring["band_frequency"][band] / 1e9
        gain = ring["band_kvco"][band] / 1e9
        terms.append(f"{select}*({frequency:.9g}+{gain:.9g}*(v(vctrl)-{ring['vmid']:.9g}))")
    return " +\n+ ".join(terms)


def write_deck(folder, parameters, ratio, library):
    """Write the cold-start deck for one ratio into folder and return its path."""
    check_parameters(parameters)
    if ratio not in RATIOS:
        raise ValueError(f"ratio {ratio} outside 16 to 20")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = parameters["vdd"]
    half = vdd / 2
    period = 1 / parameters["reference_frequency"]
    edge = 1e-12
    first = 10e-9
    aperture = 20e-12
    track = 0.2e-12
    nsel = ratio - 16

    # write CTRL on a falling reference edge 100 ns after reset release
    write = first + period / 2 + period * math.ceil((parameters["reset_release"] + 100e-9 - first) / period)
    code_bits = [nsel >> 2 & 1, nsel >> 1 & 1, nsel & 1]
    data = ["dzero", "dzero"] + ["done" if bit else "dzero" for bit in code_bits] + ["dzero", "done"]

    count_bits = [f"dcount{bit}" for bit in range(11, -1, -1)]
    inputs = ["dref", "ddiv", "drst", "dwide", "dinwin", "dvlow", "dvhigh"] + count_bits \
        + ["dbus", "dbus"] + ["dzero"] * 4 + data
    outputs = ["dband2", "dband1", "dband0", "dnsel2", "dnsel1", "dnsel0", "dgk1", "dgk0",
               "dgain3", "dgain2", "dgain1", "dgain0", "dvhold", "dcalsel", "dcp_en", "dss_en",
               "dcsel2", "dcsel1", "dcsel0", "dwindow", "dclear", "dlock"] \
        + [f"drdata{bit}" for bit in range(7, -1, -1)]
    analog = ["band2", "band1", "band0", "nsel2", "nsel1", "nsel0", "gk1", "gk0",
              "gain3", "gain2", "gain1", "gain0", "vhold", "calsel", "cp_en", "ss_en",
              "window", "clear", "lock", "up", "dn"]

    gm = parameters["transconductance"] * ratio / 18
    code = "+".join(f"{1 << bit}*v(gain{bit})/{vdd:g}" for bit in range(4))
    cycles = f"(1+v(gk0)/{vdd:g}+2*v(gk1)/{vdd:g})"
    alpha = parameters["alpha"]
    if not 0 <= alpha < 1:
        raise ValueError(f"detector memory {alpha} outside 0 to 1")
    target = f"({parameters['preset_level']:.6g}+{parameters['vcal_offset']:.6g}*v(calsel)/{vdd:g})"

    def follower(node):
        conductance = parameters[f"follower_{node}"]
        limit = parameters[f"follower_limit_{node}"]
        return (f"bfollow_{node} 0 {node} i = {limit:.6g}*tanh({conductance / limit:.6g}*({target}-v({node})))"
                f"*v(vhold)/{vdd:g}")

    lines = [
        f"Cold start, behavioural loop with co-simulated logic, N = {ratio}",
        "",
        "* reference, sampling aperture, reset and register write",
        f"vref ref 0 pulse(0 {vdd:g} {first - edge / 2:.6g} {edge:g} {edge:g} {period / 2 - edge:.6g} {period:.6g})",
        f"vsamp samp 0 pulse(0 {vdd:g} {first - aperture - edge / 2:.6g} {edge:g} {edge:g} "
        f"{aperture - edge:.6g} {period:.6g})",
        f"vrst rst 0 pwl(0 0 {parameters['reset_release']:.6g} 0 {parameters['reset_release'] + edge:.6g} {vdd:g})",
        f"vbus bus 0 pwl(0 0 {write:.9g} 0 {write + edge:.9g} {vdd:g} {write + period:.9g} {vdd:g} "
        f"{write + period + edge:.9g} 0)",
        f"vone one 0 {vdd:g}",
        "vzero zero 0 0",
        "",
        "* ring as a phase integrator, band law in front",
        "* The ring model is run at 1 GHz per volt of its control input, so tune carries the",
        "* frequency in GHz and the band law stays outside the Verilog-A model.",
        f"btune tune 0 v = max(0.01,\n+ {band_law(parameters['ring'], vdd)})",
        "nring tune ph out 0 ring_model",
        f".model ring_model ring f0=1e9 kvco=1e9 v0=1 vdd={vdd:g} slope={parameters['ring']['slope']:.6g}",
        "",
        "* bridges",
        f".model adc_mid adc_bridge(in_low={half:g} in_high={half:g} rise_delay=1e-12 fall_delay=1e-12)",
        ".model adc_sign adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)",
        f".model dac dac_bridge(out_low=0 out_high={vdd:g} out_undef=0 t_rise=10e-12 t_fall=10e-12)",
        "aclocks [ref rst bus one zero out] [dref drst dbus done dzero dring] adc_mid",
        "aflags [inside lowside highside] [dinwin dvlow dvhigh] adc_sign",
        "acount [" + " ".join(f"bit{b}" for b in range(11, -1, -1)) + "] [" + " ".join(count_bits)
        + "] adc_mid",
        "adac [" + " ".join("d" + name for name in analog) + "] [" + " ".join(analog) + "] dac",
        "",
        "* divider of 16 + nsel",
    ]
    for modulus in RATIOS:
        select = modulus - 16
        terms = [("" if select >> bit & 1 else "~") + f"dnsel{bit}" for bit in (2, 1, 0)]
        lines += [
            f"adivide{modulus} dring ddivide{modulus} divide{modulus}",
            f".model divide{modulus} d_fdiv(div_factor={modulus} high_cycles={modulus // 2} "
            "rise_delay=1e-12 fall_delay=1e-12)",
            f"aselect{modulus} [{' '.join(terms)} ddivide{modulus}] dselect{modulus} gate",
        ]
    lines += [
        "adivider [" + " ".join(f"dselect{m}" for m in RATIOS) + "] ddiv any",
        ".model gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
        ".model any d_or(rise_delay=1e-12 fall_delay=1e-12)",
        "",
        "* PFD with delayed reset and wide flag",
        ".model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
        "aup done dref null dpfd_reset dup null flop",
        "adown done ddiv null dpfd_reset ddn null flop",
        "apfd_reset [dup ddn] dpfd_reset pfd_reset",
        f".model pfd_reset d_and(rise_delay={parameters['reset_delay']:.6g} fall_delay=1e-12)",
        "aactive [dup ddn] dactive any",
        "alate dactive dlate late",
        f".model late d_buffer(rise_delay={parameters['wide_threshold']:.6g} fall_delay={parameters['wide_threshold']:.6g})",
        "awide dlate ~dactive null null dwide null flop",
        "",
        "* logic",
        f'.model logic d_cosim(simulation="{library}" delay=10e-12)',
        "alogic [" + " ".join(inputs) + "]\n+ [" + " ".join(outputs) + "] logic",
        "",
        "* pump and preset follower",
        f"bpump 0 vctrl i = {parameters['pump_current']:.6g}*(v(up)-v(dn))/{vdd:g}*v(cp_en)/{vdd:g}",
        follower("vctrl"),
        follower("nz"),
        "",
        "* loop filter",
        "nlpf vctrl nz 0 lpf_model",
        f".model lpf_model filter r={parameters['filter_r']:.6g} c1={parameters['filter_c1']:.6g} c2={parameters['filter_c2']:.6g}",
        "",
        "* sampler, held difference and ring cycles since the sample",
        "* Both holds track through a 0.2 ps time constant during a 20 ps aperture before the",
        "* reference edge. Gear integration keeps these stiff nodes from ringing. The held node",
        "* keeps alpha of the level that previous stored before the aperture.",
        f"btarget target 0 v = {parameters['held_gain']:.6g}*sin(2*pi*v(ph))/(2*pi*1e9*v(tune))",
        f"bsample 0 held i = {1e-12 / track:.6g}*({1 - alpha:.6g}*v(target)+{alpha:.6g}*v(previous)-v(held))"
        f"*v(samp)/{vdd:g}",
        "chold held 0 1p",
        f"bprevious 0 previous i = {1e-12 / track:.6g}*(v(held)-v(previous))*(1-v(samp)/{vdd:g})",
        "cprevious previous 0 1p",
        f"bcycles 0 cycles i = 1e-3*v(tune)-{1e-12 / track:.6g}*v(cycles)*v(samp)/{vdd:g}",
        "ccycles cycles 0 1p",
        "",
        "* gated transconductor with its offset charge spread over the gate",
        f"bgm 0 vctrl i = (-{gm:.6g}*pow({parameters['gain_step']:.6g}, {code}-7.5)"
        f"*max(-{parameters['held_limit']:g}, min({parameters['held_limit']:g}, v(held)))"
        f"+{parameters['offset_charge']:.6g}*1e9*v(tune)/{cycles})"
        f"*0.5*(1-tanh((v(cycles)-{cycles})/0.01))*(1-v(samp)/{vdd:g})*v(ss_en)/{vdd:g}",
        "",
        "* window flags",
        f"binside inside 0 v = {parameters['window']:g}-abs(v(held))",
        f"blowside lowside 0 v = {parameters['vlow']:g}-v(vctrl)",
        f"bhighside highside 0 v = v(vctrl)-{parameters['vhigh']:g}",
        "",
        "* fast counter of ring cycles in the window",
        "* The count is presented only while the window is closed, which is when the logic reads",
        "* it, so the bits do not toggle at the ring rate.",
        f"bcount 0 count i = 1e-3*v(tune)*v(window)/{vdd:g}-{1e-12 / track:.6g}*v(count)*v(clear)/{vdd:g}",
        "ccount count 0 1p",
    ]
    for bit in range(12):
        lines.append(f"bbit{bit} bit{bit} 0 v = {vdd:g}*(floor(v(count)/{1 << bit})"
                     f"-2*floor(v(count)/{2 << bit}))*(1-v(window)/{vdd:g})")
    lines += [
        "",
        "* time with the lock flag high, in microseconds",
        f"block_held 0 lock_held i = v(lock)/{vdd:g}",
        "clock_held lock_held 0 1e-6",
        "",
        "* recorded codes",
        "bband_code band_code 0 v = " + "+".join(f"{1 << b}*v(band{b})/{vdd:g}" for b in range(3)),
        f"bgain_code gain_code 0 v = {code}",
        "",
        "* cold start with C1 and vctrl at 0 V",
        ".ic v(vctrl)=0 v(nz)=0 v(ph)=0.25 v(held)=0 v(previous)=0 v(cycles)=10 v(count)=0 v(lock_held)=0",
        ".options method=gear maxord=2",
        f".tran {parameters['output_step']:.6g} {parameters['stop_time']:.6g} 0 {parameters['max_step']:.6g}",
        "",
        ".control",
        f"pre_osdi {ROOT / 'build' / 'osdi' / 'ring.osdi'}",
        f"pre_osdi {ROOT / 'build' / 'osdi' / 'filter.osdi'}",
        "set num_threads=1",
        f"stop when v(lock_held) > {LOCK_HELD_US:g}",
        "run",
        "let run_end = time[length(time) - 1]",
        f"print run_end > {folder / RUN_END}",
        "linearize " + " ".join(VECTORS),
        f"wrdata {folder / WAVEFORMS} " + " ".join(VECTORS),
        ".endc",
        "",
        ".end",
    ]
    deck = folder / DECK
    deck.write_text("\n".join(lines) + "\n")
    return deck


def lock_details(stamps, waves, ratio, reference_frequency, first_edge, vdd,
                 band=SETTLE_BAND, cycles=CHECK_CYCLES, lock_point=0.0):
    """Lock time and its details from the waveforms of a cold start.

    The lock time is the later of the last rise of the lock flag and the last
    entry of the phase error into lock_point +-band, both counted from power-up.
    """
    stamps = np.asarray(stamps, dtype=float)
    for name in ("ph", "tune", "lock"):
        if name not in waves:
            raise ValueError(f"no {name} waveform")
        if len(waves[name]) != len(stamps):
            raise ValueError(f"{name} has {len(waves[name])} samples against {len(stamps)}")
    if len(stamps) < 2 or np.any(np.diff(stamps) <= 0):
        raise ValueError("time is not increasing")
    period = 1 / reference_frequency

    # phase error of the ring at each reference edge
    reference = first_edge + period * np.arange(int((stamps[-1] - first_edge) / period) + 1)
    if len(reference) < cycles + 2:
        raise ValueError(f"only {len(reference)} reference edges")
    phase = np.interp(reference, stamps, waves["ph"])
    frequency = np.interp(reference, stamps, waves["tune"]) * 1e9
    error = (phase - np.round(phase)) / frequency

    # last entry into the band
    outside = np.nonzero(np.abs(error - lock_point) > band)[0]
    if len(outside) == 0:
        settled = reference[0]
    elif outside[-1] + 1 >= len(reference):
        settled = math.inf
    else:
        settled = reference[outside[-1] + 1]

    # last rise of the lock flag, which must still be high at the end
    rises = edges.crossings(stamps, waves["lock"], vdd / 2, "rise")
    if waves["lock"][-1] < vdd / 2 or len(rises) == 0:
        flag = math.inf
    else:
        flag = float(rises[-1])

    # mean frequency over the last cycles
    span = phase[-1] - phase[-cycles - 1]
    period_ppm = (span / (cycles * period) / (ratio * reference_frequency) - 1) * 1e6
    final_error = error[-cycles:]
    locked = int(math.isfinite(flag) and abs(period_ppm) <= PERIOD_LIMIT_PPM
                 and np.all(np.abs(final_error - lock_point) <= band))

    return {
        "lock_time_us": max(flag, settled) * 1e6 if locked else math.inf,
        "lock_flag_us": flag * 1e6,
        "settle_10ps_us": settled * 1e6,
        "locked": locked,
        "period_error_ppm": period_ppm,
        "final_error_ps": float(np.mean(final_error)) * 1e12,
        "trajectory": np.column_stack([reference, error * 1e12]),
    }


def final_codes(stamps, waves, vdd):
    """Band, gain code, vctrl, FLL start and handover time at the end of the run."""
    handover = edges.crossings(stamps, waves["ss_en"], vdd / 2, "rise")
    pump = edges.crossings(stamps, waves["cp_en"], vdd / 2, "rise")
    return {
        "band": int(round(waves["band_code"][-1])),
        "gain_code": int(round(waves["gain_code"][-1])),
        "vctrl_final_v": float(waves["vctrl"][-1]),
        "fll_start_us": float(pump[-1]) * 1e6 if len(pump) else math.inf,
        "handover_us": float(handover[-1]) * 1e6 if len(handover) else math.inf,
    }


def predicted_lock_point(parameters, ratio, gain_code, gate_cycles=2):
    """Phase error in seconds at which the detector's offset charge is cancelled."""
    frequency = ratio * parameters["reference_frequency"]
    gm = parameters["transconductance"] * ratio / 18 * parameters["gain_step"] ** (gain_code - 7.5)
    return parameters["offset_charge"] * frequency / (gm * gate_cycles * parameters["held_gain"])


def read_run_end(path):
    """Last time point of a run, from the line that print wrote."""
    found = re.search(r"^\s*run_end\s*=\s*(\S+)", Path(path).read_text(), re.M)
    try:
        value = float(found.group(1))
    except (AttributeError, ValueError):
        raise ColdStartError(f"{path}: no run end") from None
    if not math.isfinite(value) or value <= 0:
        raise ColdStartError(f"{path}: run end {value}")
    return value


def simulate(deck, folder, log=print):
    """Run one deck and return its waveforms and CPU seconds."""
    folder = Path(folder)
    waveforms = folder / WAVEFORMS
    for path in (waveforms, folder / RUN_END):
        if path.exists():
            path.unlink()
    logfile = folder / "ngspice.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    log(f"# running {deck}")
    try:
        with open(logfile, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                       stderr=subprocess.STDOUT)
            code = None
            for _ in range(RUN_SECONDS // PROGRESS_SECONDS):
                try:
                    code = process.wait(timeout=PROGRESS_SECONDS)
                    break
                except subprocess.TimeoutExpired:
                    reached = re.findall(r"Reference value\s*:\s*(\S+)", logfile.read_text(errors="replace"))
                    if reached:
                        log(f"# simulated {float(reached[-1]) * 1e6:.2f} us")
            if code is None:
                process.kill()
                process.wait()
                raise ColdStartError(f"ngspice ran over {RUN_SECONDS} s on {deck}")
    except FileNotFoundError:
        raise ColdStartError("ngspice not found") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = logfile.read_text(errors="replace")
    if (code != 0 or re.search(r"^\s*error", text, re.I | re.M) or not waveforms.exists()
            or not (folder / RUN_END).exists()):
        raise ColdStartError(f"ngspice failed on {deck} (see {logfile})")
    log(f"# ngspice finished in {time.monotonic() - started:.1f} s, {cpu:.1f} CPU s")
    stamps, values = edges.read_waveforms(waveforms)
    if values.shape[1] != len(VECTORS):
        raise ColdStartError(f"{waveforms} holds {values.shape[1]} vectors, expected {len(VECTORS)}")

    # An early stop leaves linearize's grid padded with zeros up to the planned stop.
    run_end = read_run_end(folder / RUN_END)
    kept = stamps <= run_end
    if not np.any(kept):
        raise ColdStartError(f"{deck} ended at {run_end:.3e} s, before its first sample")
    if run_end < stamps[-1]:
        log(f"# run ended at {run_end * 1e6:.2f} us, {LOCK_HELD_US:g} us after the lock flag rose")
    return stamps[kept], dict(zip(VECTORS, values[kept].T)), cpu


def plot(folder, stamps, waves, details, ratio):
    """Save vctrl, codes and phase error of one run as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 8))
    axes[0].plot(stamps * 1e6, waves["vctrl"], label="vctrl")
    axes[0].plot(stamps * 1e6, waves["nz"], label="nz")
    axes[0].set_ylabel("V")
    axes[0].legend()
    axes[1].plot(stamps * 1e6, waves["band_code"], label="band")
    axes[1].plot(stamps * 1e6, waves["gain_code"], label="gain code")
    axes[1].plot(stamps * 1e6, waves["lock"], label="lock")
    axes[1].legend()
    trajectory = details["trajectory"]
    axes[2].plot(trajectory[:, 0] * 1e6, np.clip(trajectory[:, 1], -100, 100), ".", markersize=2)
    axes[2].axhline(10, color="grey")
    axes[2].axhline(-10, color="grey")
    axes[2].set_ylabel("phase error, ps")
    axes[2].set_xlabel("us")
    axes[0].set_title(f"Cold start, N = {ratio}, lock time {details['lock_time_us']:.2f} us")
    figure.tight_layout()
    figure.savefig(Path(folder) / "cold_start.png", dpi=100)
    plt.close(figure)


def cold_start(folder, parameters, ratio, log=print, library=None):
    """Run a cold start at one ratio and return the lock time and its details."""
    check_parameters(parameters)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    behavioural.compile_models(log)
    if library is None:
        library = cosim.build_library(folder / "cosim", log)

    # write and run the deck
    deck = write_deck(folder, parameters, ratio, library)
    stamps, waves, cpu = simulate(deck, folder, log)

    # lock time about the point where the offset charge is cancelled
    codes = final_codes(stamps, waves, parameters["vdd"])
    lock_point = predicted_lock_point(parameters, ratio, codes["gain_code"])
    details = lock_details(stamps, waves, ratio, parameters["reference_frequency"], 10e-9,
                           parameters["vdd"], lock_point=lock_point)
    details.update(codes)
    details["lock_point_ps"] = lock_point * 1e12
    details["cpu_seconds"] = cpu
    np.savetxt(folder / "phase_error.csv", details["trajectory"], delimiter=",", comments="",
               fmt=("%.6e", "%.4f"), header="reference_edge_s,phase_error_ps")
    plot(folder, stamps, waves, details, ratio)
    log(f"# N = {ratio}: lock flag {details['lock_flag_us']:.2f} us, within 10 ps from "
        f"{details['settle_10ps_us']:.2f} us, band {details['band']}, gain code {details['gain_code']}")
    return details


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "cold_start"))
    parser.add_argument("--ratio", type=int, action="append", choices=list(RATIOS),
                        help="N to run, repeatable (default 18, 16 and 20)")
    arguments = parser.parse_args()
    ratios = arguments.ratio or [18, 16, 20]
    run_dir = Path(arguments.run_dir)

    # build the logic once for every ratio
    try:
        library = cosim.build_library(run_dir / "cosim")
    except cosim.BuildError as error:
        print(f"# cold start failed: {error}")
        return 1

    failed = 0
    worst = 0.0
    for ratio in ratios:
        print(f"# cold start at N = {ratio}", flush=True)
        try:
            details = cold_start(run_dir / f"n{ratio}", copy.deepcopy(TT_PARAMETERS), ratio,
                                 library=library)
        except (ColdStartError, ValueError) as error:
            print(f"# cold start at N = {ratio} failed: {error}", flush=True)
            failed += 1
            continue
        for name, value in details.items():
            if name != "trajectory":
                print(f"{name}_n{ratio} = {value:.6g}", flush=True)
        worst = max(worst, details["lock_time_us"])

    # worst lock time over the ratios that ran
    if failed:
        return 1
    print(f"lock_time_us = {worst:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
