"""PLL logic testbench runner"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [
    "rtl/pll_sync.sv",
    "rtl/pll_divider_domain.sv",
    "rtl/pll_lock_detect.sv",
    "rtl/pll_sequencer.sv",
    "rtl/pll_registers.sv",
    "rtl/pll_logic.sv",
]
RESET_BENCH = "tests/logic/reset_tb.sv"
LOOP_BENCH = "tests/logic/loop_tb.sv"

COLD_STARTS = [
    ["+case=cold_start", f"+corner={corner}", f"+n={n}"]
    for corner in ("tt", "ss_hot", "ff_cold")
    for n in range(16, 21)
]
CASES = COLD_STARTS + [
    ["+case=" + name]
    for name in (
        "unreachable_band",
        "gain_clamp_low",
        "gain_clamp_high",
        "kvco_rejected",
        "gap_vmid_window",
        "gap_vcal_window",
        "phase_noise_12ps",
        "cycle_slip",
        "late_reference",
        "missing_reference",
        "n_rewritten",
        "vmid_at_70_percent",
        "slow_kvco_2",
        "slow_kvco_5",
        "slow_kvco_8",
        "slow_kvco_11",
        "reference_stop_fll",
    )
]
CASE_SECONDS = 120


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
            log(f"case {index}/{len(CASES)} {label}: did not run")
        else:
            if found.group(1) != "pass":
                failures += 1
            log(f"case {index}/{len(CASES)} {label}: {found.group(1)}")
    return failures, missing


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
    print(f"failures = {failures}", flush=True)
    if missing:
        log(f"{missing} cases did not run")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
