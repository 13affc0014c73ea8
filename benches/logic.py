"""PLL logic testbench runner"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quietsample.cosim import RTL, BuildError, build_library  # noqa: E402

RESET_BENCH = "tests/logic/reset_tb.sv"
LOOP_BENCH = "tests/logic/loop_tb.sv"

COLD_STARTS = [
    ["+case=cold_start", f"+corner={corner}", f"+n={n}"]
    for corner in ("tt", "ss_hot", "ff_cold")
    for n in range(16, 21)
]
MISSING_REFERENCE = [
    ["+case=missing_reference", f"+corner={corner}", f"+n={n}"]
    for corner in ("tt", "ss_hot", "ff_cold")
    for n in (16, 18, 20)
]
CASES = COLD_STARTS + MISSING_REFERENCE + [
    ["+case=" + name]
    for name in (
        "unreachable_band",
        "gain_clamp_low",
        "gain_clamp_high",
        "kvco_rejected",
        "gap_vmid_window",
        "gap_vcal_window",
        "phase_noise_18ps",
        "inwin_lows_7_of_16",
        "inwin_lows_8_of_16",
        "lock_needs_60_of_64",
        "divider_miscount",
        "cycle_slip",
        "reference_late_at_power_up",
        "late_reference",
        "n_rewritten",
        "vmid_at_70_percent",
        "slow_kvco_2",
        "slow_kvco_5",
        "slow_kvco_8",
        "slow_kvco_11",
        "reference_stop_fll",
        "divider_19_21",
        "fll_random_periods",
        "reference_stop_flag",
    )
]
CASE_SECONDS = 120

# din nodes from bit 31 down, and the expected dout from bit 29 down at three times
COSIM_INPUTS = ["ref", "zero", "rst", "zero", "zero", "zero", "zero"] + ["zero"] * 12 \
    + ["regen", "zero", "zero", "zero", "zero", "addr0"] + ["zero"] * 7
COSIM_EXPECTED = {
    "40n": "100" "010" "01" "0111" "1000" "001" "000" "00000000",
    "90n": "100" "010" "01" "0111" "1000" "001" "000" "00001001",
    "240n": "100" "010" "01" "0111" "1000" "001" "000" "00100000",
}


def log(message):
    print(f"[logic] {message}", file=sys.stderr, flush=True)


def compile_bench(bench, output):
    command = ["iverilog", "-g2012", "-o", str(output)] + RTL + [bench]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    errors = [line for line in result.stderr.splitlines() if "sorry:" not in line]
    if result.returncode != 0 or not output.exists():
        for line in errors:
            log(line)
        raise RuntimeError(f"iverilog failed on {bench}")


def simulate(image, arguments):
    result = subprocess.run(
        ["vvp", "-n", str(image)] + arguments,
        cwd=ROOT, capture_output=True, text=True, timeout=CASE_SECONDS,
    )
    return result.returncode, result.stdout


def run_reset(work):
    image = work / "reset.vvp"
    log("compiling the reset testbench")
    compile_bench(RESET_BENCH, image)
    code, text = simulate(image, [])
    for line in text.splitlines():
        if "$finish" not in line and "unknown_outputs" not in line:
            log("  " + line)
    found = re.search(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if code != 0 or not found:
        raise RuntimeError("the reset testbench printed no count")
    return int(found.group(1))


def run_loop(work):
    image = work / "loop.vvp"
    log("compiling the loop testbench")
    compile_bench(LOOP_BENCH, image)
    failures = 0
    missing = 0
    for index, arguments in enumerate(CASES, start=1):
        label = " ".join(argument.split("=", 1)[1] for argument in arguments)
        try:
            code, text = simulate(image, arguments)
        except subprocess.TimeoutExpired:
            code, text = -1, ""
        for line in text.splitlines():
            if not line.startswith("case ") and "$finish" not in line:
                log("  " + line)
        found = re.search(r"^result \S+ (pass|fail)$", text, re.MULTILINE)
        if code != 0 or not found:
            missing += 1
            failures += 1
            log(f"case {index}/{len(CASES) + 1} {label}: did not run")
        else:
            if found.group(1) != "pass":
                failures += 1
            log(f"case {index}/{len(CASES) + 1} {label}: {found.group(1)}")
    return failures, missing


def cosim_deck():
    digital = {name: "d" + name for name in ("ref", "zero", "rst", "regen", "addr0")}
    outputs = [f"q{bit}" for bit in range(29, -1, -1)]
    levels = [f"o{bit}" for bit in range(29, -1, -1)]
    lines = [
        "Co-simulation bit order check",
        ".model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)",
        ".model dac dac_bridge(out_low=0 out_high=1.8 t_rise=1e-12 t_fall=1e-12)",
        '.model dut d_cosim simulation="./pll_logic_cosim.so"',
        "vref ref 0 pulse(0 1.8 10n 0.1n 0.1n 10n 20n)",
        "vrst rst 0 pwl(0 1.8 5n 1.8 5.1n 0 100n 0 100.1n 1.8)",
        "vregen regen 0 pwl(0 0 50n 0 50.1n 1.8)",
        "vaddr addr0 0 pwl(0 0 150n 0 150.1n 1.8)",
        "vzero zero 0 0",
        "aadc [" + " ".join(digital) + "] [" + " ".join(digital.values()) + "] adc",
        "adut [ " + " ".join(digital[name] for name in COSIM_INPUTS) + " ] [ " + " ".join(outputs) + " ] dut",
        "adac [ " + " ".join(outputs) + " ] [ " + " ".join(levels) + " ] dac",
        ".control",
        "set num_threads=1",
        "tran 0.1n 250n",
    ]
    for moment in COSIM_EXPECTED:
        for bit in range(29, -1, -1):
            lines.append(f"meas tran o{bit}_{moment} find v(o{bit}) at={moment}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_cosim(work):
    folder = work / "cosim"
    try:
        build_library(folder, log)
    except BuildError as error:
        log(str(error))
        return False
    (folder / "order.sp").write_text(cosim_deck())
    run = subprocess.run(
        ["ngspice", "-b", "order.sp"], cwd=folder, capture_output=True, text=True,
        timeout=CASE_SECONDS,
    )
    passed = run.returncode == 0
    for moment, expected in COSIM_EXPECTED.items():
        bits = ""
        for bit in range(29, -1, -1):
            found = re.search(rf"^o{bit}_{moment}\s*=\s*(\S+)", run.stdout, re.MULTILINE)
            if not found:
                bits += "?"
            else:
                bits += "1" if float(found.group(1)) > 0.9 else "0"
        log(f"  dout at {moment}: {bits}, expected {expected}")
        passed = passed and bits == expected
    return passed


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    # run the reset test first, as it is the shortest
    try:
        unknown = run_reset(work)
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        log(f"reset test could not run: {error}")
        return 1
    print(f"unknown_outputs = {unknown}", flush=True)

    # run every loop case and count the failed ones
    try:
        failures, missing = run_loop(work)
    except (RuntimeError, OSError) as error:
        log(f"loop testbench could not run: {error}")
        return 1

    # check the co-simulation vectors' bit order in ngspice
    try:
        cosim_passed = run_cosim(work)
    except (OSError, subprocess.TimeoutExpired) as error:
        log(f"co-simulation check could not run: {error}")
        cosim_passed = False
        missing += 1
    log(f"case {len(CASES) + 1}/{len(CASES) + 1} cosim_bit_order: {'pass' if cosim_passed else 'fail'}")
    if not cosim_passed:
        failures += 1

    print(f"failures = {failures}", flush=True)

    # report the bench's own CPU time, simulators included
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_seconds = {seconds:.1f}", flush=True)
    if missing:
        log(f"{missing} cases did not run")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
