"""Monitor counter testbench"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from quietsample import counting, edges  # noqa: E402
from quietsample.transistor_loop import kit_cell_include  # noqa: E402

BITS = 16
REF_PERIOD = 20e-9
WINDOW_CYCLES = 1
FIRST_EDGE = 0
READ_MARGIN = 2e-9
LOW_GHZ = 0.7
# 1.25 x the ring's highest frequency in the first-cut tuning bench at each corner
TOP_GHZ = {"tt": 1.85, "ss_hot": 1.52, "ff_cold": 2.30}
# windows after the carry window, the low deck's first one after a clear
TOP_WINDOWS = 2
LOW_WINDOWS = 1
STEPS_PER_CYCLE = 25
SKEW = 30e-12
CARRY_STARTS = {"top": 0xFFE8, "low": 0x7FF8}
CARRY_CYCLES = 1
SELECT_CODES = {"sut": 1, "ring": 2, "ring_a": 3, "ring_b": 4, "hit": 5}

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = os.environ.get("SIGNOFF_DIR", ".")
JOBS = max(1, int(os.environ.get("JOBS", "1")))


def log(message):
    print(f"[counter {CORNER}] {message}", file=sys.stderr, flush=True)


def window_plan(windows, carry, clear):
    """Reference edges (by index) of each window.

    The first window carries a preset count. With clear, the next one counts from a clear,
    and every later one adds to the count that it finds.
    """
    plan = [{"clear": None, "open": FIRST_EDGE, "close": FIRST_EDGE + CARRY_CYCLES, "start": carry}]
    edge = plan[0]["close"] + 1
    for k in range(windows):
        cleared = clear and k == 0
        opening = edge + 1 if cleared else edge
        plan.append({"clear": edge if cleared else None, "open": opening, "close": opening + WINDOW_CYCLES})
        edge = opening + WINDOW_CYCLES + 1
    return plan, plan[-1]["close"]


def ref_edge(index):
    return 5e-9 + index * REF_PERIOD


def logic_pwl(name, highs):
    """PWL for a flip-flop D input, changing half a reference cycle before each edge."""
    if not highs:
        return f"v{name} {name}_d 0 0"
    points = [(0.0, 0.0)]
    for first, last in highs:
        rise = ref_edge(first) - REF_PERIOD / 2
        fall = ref_edge(last) - REF_PERIOD / 2
        if rise < 0:
            # D is high from the start for the first edge, while the reset still holds the flip-flop
            points = [(0.0, VDD)]
        else:
            points += [(rise, 0.0), (rise + 100e-12, VDD)]
        points += [(fall, VDD), (fall + 100e-12, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"v{name} {name}_d 0 pwl({text})"


def clock_source(name, node, f_ghz, delay):
    period = 1e-9 / f_ghz
    edge = min(100e-12, 0.2 * period)
    high = period / 2 - edge
    return [
        f"v{name} {name}_src 0 pulse(0 {VDD} {delay:.6e} {edge:.6e} {edge:.6e} {high:.6e} {period:.6e})",
        f"x{name}buf {name}_src 0 0 vdd vdd {node} sky130_fd_sc_hd__clkbuf_4",
    ]


def deck_text(name, f_ghz, windows, selected, carry, clear):
    plan, last_close = window_plan(windows, carry, clear)
    stop = ref_edge(last_close) + REF_PERIOD / 2 + READ_MARGIN
    step = 1e-9 / f_ghz / STEPS_PER_CYCLE
    code = SELECT_CODES[selected]
    counts = " ".join(f"count{k}" for k in range(BITS))
    lines = [
        f"Monitor counter run {name}",
        f".include {HEADER}",
        f".include {NETLIST}",
        kit_cell_include(),
        f"vsup vdd 0 {VDD}",
        f"vcnt vdd_count 0 {VDD}",
        f"vsel vdd_select 0 {VDD}",
    ]

    # reference and reset as the logic sees them
    lines += clock_source("ref", "ref", 0.05, 5e-9 - 0.3e-9)
    lines.append(f"vrst rst_n 0 pwl(0 0 2n 0 2.1n {VDD})")

    # window and clear from reference-domain flip-flops
    lines.append(logic_pwl("window", [(p["open"], p["close"]) for p in plan]))
    lines.append("xwindow ref window_d rst_n 0 0 vdd vdd window sky130_fd_sc_hd__dfrtp_1")
    lines.append(logic_pwl("clear", [(p["clear"], p["clear"] + 1) for p in plan if p["clear"] is not None]))
    lines.append("xclear ref clear_d rst_n 0 0 vdd vdd clear sky130_fd_sc_hd__dfrtp_1")

    # counted clock and a second clock on an unselected input
    lines += clock_source("fast", "fast", f_ghz, 1.37e-9)
    lines += clock_source("slow", "slow", LOW_GHZ, 0.91e-9)
    inputs = {"sut": "0", "ring": "0", "ring_a": "0", "ring_b": "0", "hit": "0"}
    inputs[selected] = "fast"
    other = "ring" if selected == "sut" else "sut"
    inputs[other] = "slow"
    select_bits = [f"{VDD * ((code >> k) & 1):g}" for k in range(3)]
    lines += [f"vcsel{k} csel{k} 0 {select_bits[k]}" for k in range(3)]
    lines.append(
        f"xsel vdd_select 0 {inputs['hit']} {inputs['ring']} {inputs['ring_a']} {inputs['ring_b']} "
        f"{inputs['sut']} csel0 csel1 csel2 window clk mon_count_sel"
    )
    lines.append(f"xcount vdd_count 0 clk clear {counts} mon_counter")

    # load each count pin with its wire and a kit flip-flop's D input (1.68 fF in the tt Liberty)
    lines += [f"cload{k} count{k} 0 6.7f" for k in range(BITS)]

    # preset the count for the carry window
    lines += preset_lines(carry)

    saved = ["v(fast)", "v(window)", "v(clear)", "v(clk)", "v(xsel.sync_ck)"]
    saved += [f"v(count{k})" for k in range(BITS)]
    saved += ["i(vcnt)", "i(vsel)"]
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"wrdata {name}.dat {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", plan


def preset_lines(value):
    """Initial state of every bit for a count of value, with clk idle low."""
    lines = []
    for k in range(BITS):
        bit = (value >> k) & 1
        high = VDD if bit else 0.0
        low = 0.0 if bit else VDD
        node = f"xcount.xbit{k}"
        clock_high = k > 0 and not ((value >> (k - 1)) & 1)

        # dynamic bits hold a and b, static bits hold both latches
        if k < 2:
            a_level = 0.0 if clock_high else low
            b_level = low if clock_high else VDD
            lines.append(f".ic v({node}.q)={high:g} v({node}.a)={a_level:g} v({node}.b)={b_level:g}")
            continue
        master = high if clock_high else low
        lines.append(
            f".ic v({node}.q)={high:g} v({node}.s)={low:g} v({node}.sfb)={low:g} "
            f"v({node}.m)={master:g} v({node}.mb)={VDD - master:g}"
        )

    # start the retiming flip-flops closed, as two clock cycles with the window low leave them
    for flop, output in (("xsel.xsync1", "xsel.sync1"), ("xsel.xsync2", "xsel.enable")):
        lines.append(f".ic v({output})=0 v({flop}.s)={VDD:g} v({flop}.sfb)={VDD:g} "
                     f"v({flop}.m)=0 v({flop}.mb)={VDD:g}")
    return lines


def run_deck(name, f_ghz, windows, selected, carry, clear):
    text, plan = deck_text(name, f_ghz, windows, selected, carry, clear)
    path = os.path.join(RUN_DIR, name + ".sp")
    with open(path, "w") as deck:
        deck.write(text)
    # read the run's own CPU time, because the two decks may run at once
    with open(os.path.join(RUN_DIR, name + ".log"), "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=RUN_DIR, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    data_path = os.path.join(RUN_DIR, name + ".dat")
    if process.returncode != 0 or not os.path.exists(data_path):
        log(f"ngspice failed on {name}, see {name}.log")
        sys.exit(1)
    with open(data_path) as data:
        heads = data.readline().split()
    table = np.loadtxt(data_path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(heads):
        log(f"{name}.dat does not match its header")
        sys.exit(1)
    run = {head: table[:, k] for k, head in enumerate(heads)}
    log(f"{name}: {run['time'][-1] * 1e9:.0f} ns simulated")
    return run, plan, usage.ru_utime


def crossing_times(run, node, direction):
    return edges.crossings(run["time"], run[node], VDD / 2, direction)


def reading_at(run, instant):
    index = int(np.searchsorted(run["time"], instant))
    levels = [run[f"v(count{k})"][index] for k in range(BITS)]
    return counting.read_count(levels, VDD)


def window_edges(run, plan, name):
    """Opening, closing and sampling edges, or None where one is missing."""
    opens = crossing_times(run, "v(window)", "rise")
    closes = crossing_times(run, "v(window)", "fall")
    clears = crossing_times(run, "v(clear)", "fall")
    samples = crossing_times(run, "v(xsel.sync_ck)", "rise")
    cleared = sum(1 for window in plan if window["clear"] is not None)
    if len(opens) != len(plan) or len(closes) != len(plan) or len(clears) != cleared:
        log(f"{name}: {len(opens)} window openings, {len(closes)} closings and {len(clears)} clears "
            f"for {len(plan)} windows and {cleared} clears")
        return None
    return opens, closes, clears, samples


def period_near(samples, instant):
    """Mean period of the selected clock over the 20 sample edges after instant."""
    later = samples[samples > instant][:21]
    if len(later) < 2:
        raise ValueError("too few clock edges after the window opens")
    return float(np.mean(np.diff(later)))


def check_carry(run, opened, closed, samples, start, name):
    """Wrong result of a preset count carried through a power of two, the ripple time and the
    count read after the window."""
    allowed = counting.expected_counts(period_near(samples, opened), opened, closed, SKEW)

    # read before the window and after it
    try:
        before = reading_at(run, opened)
        after = reading_at(run, closed + REF_PERIOD / 2)
    except ValueError as error:
        log(f"{name} carry: unreadable count ({error})")
        return 1, float("nan"), None
    added = (after - before) % (1 << BITS)

    # time from the clock edge that flips the top bit until it crosses mid-supply
    clock_edges = crossing_times(run, "v(clk)", "rise")
    top_bit = crossing_times(run, f"v(count{BITS - 1})", "rise" if start < 1 << (BITS - 1) else "fall")
    top_bit = top_bit[(top_bit > opened) & (top_bit < closed + REF_PERIOD / 2)]
    settle = float("nan")
    if len(top_bit) == 1:
        settle = float(top_bit[0] - clock_edges[clock_edges < top_bit[0]][-1])

    wrong = before != start or added not in allowed or len(top_bit) != 1
    log(f"{name} carry: preset {start:#06x}, read {before:#06x} before and {after:#06x} after, "
        f"{added} counted, expected {sorted(allowed)}, top bit {settle * 1e9:.2f} ns after its clock edge"
        + (", WRONG" if wrong else ""))
    return int(wrong), settle, after


def check_run(run, plan, name):
    """Wrong counts over the windows of one run, the largest count and the ripple time."""
    found = window_edges(run, plan, name)
    if found is None:
        return len(plan), 0, float("nan")
    opens, closes, clears, samples = found
    errors, settle, previous = check_carry(run, opens[0], closes[0], samples, plan[0]["start"], name)
    largest = 0
    period = float(np.median(np.diff(samples)))

    clears = list(clears)
    for k in range(1, len(plan)):
        opened, closed = opens[k], closes[k]
        read_time = closed + REF_PERIOD / 2
        allowed = counting.expected_counts(period_near(samples, opened), opened, closed, SKEW)

        # count the pulses since the clear, or since the last reading
        if plan[k]["clear"] is not None:
            since, base = clears.pop(0), 0
        else:
            since, base = closes[k - 1] + REF_PERIOD / 2, previous
        span = (run["time"] >= since) & (run["time"] <= read_time)
        full, partial = counting.full_pulses(run["time"][span], run["v(clk)"][span], VDD)

        try:
            value = reading_at(run, read_time)
        except ValueError as error:
            log(f"{name} window {k}: unreadable count ({error})")
            errors += 1
            previous = None
            continue
        previous = value
        if base is None:
            log(f"{name} window {k}: no reading before it to add to")
            errors += 1
            continue

        added = (value - base) % (1 << BITS)
        phase = ((opened - samples[samples < opened][-1]) / period) % 1
        wrong = added not in allowed or full != added or partial > 0
        log(f"{name} window {k}: opens {phase:.2f} of a cycle after a sample, count {value} from "
            f"{base}, pulses {full} (runts {partial}), expected {sorted(allowed)} added"
            + (", WRONG" if wrong else ""))
        errors += int(wrong)
        largest = max(largest, added)
    return errors, largest, settle


def supply_current(run, node, first, last):
    span = (run["time"] >= first) & (run["time"] <= last)
    charge = np.trapezoid(-run[node][span], run["time"][span])
    return charge / (last - first)


def main():
    top_ghz = float(os.environ.get("SIGNOFF_F_TEST_GHZ", TOP_GHZ.get(CORNER, 1.85)))
    window_time = (WINDOW_CYCLES + 1) * REF_PERIOD

    # move the clock by a third of a cycle from window to window
    shifted_ghz = top_ghz + 1 / 3 / window_time / 1e9
    low_ghz = LOW_GHZ + 1 / 3 / window_time / 1e9
    log(f"carry from {CARRY_STARTS['top']:#06x}, then {TOP_WINDOWS} windows of {WINDOW_CYCLES} "
        f"reference cycle on sut at {shifted_ghz:.4f} GHz")
    log(f"carry from {CARRY_STARTS['low']:#06x}, a clear, then {LOW_WINDOWS} window on ring at {low_ghz:.4f} GHz")
    log(f"{min(JOBS, 2)} deck(s) at once")
    with ThreadPoolExecutor(min(JOBS, 2)) as pool:
        top_run = pool.submit(run_deck, "top", shifted_ghz, TOP_WINDOWS, "sut", CARRY_STARTS["top"], False)
        low_run = pool.submit(run_deck, "low", low_ghz, LOW_WINDOWS, "ring", CARRY_STARTS["low"], True)
        top, plan, cpu_top = top_run.result()
        low, low_plan, cpu_low = low_run.result()
    errors_top, largest, settle_top = check_run(top, plan, "top")

    # supply current while counting and while idle
    opens = crossing_times(top, "v(window)", "rise")
    closes = crossing_times(top, "v(window)", "fall")
    counting_ua = supply_current(top, "i(vcnt)", opens[1] + 2e-9, closes[1]) * 1e6
    select_ua = supply_current(top, "i(vsel)", opens[1] + 2e-9, closes[1]) * 1e6
    idle_na = supply_current(top, "i(vcnt)", closes[1] + 5e-9, closes[1] + 10e-9) * 1e9

    errors_low, _, settle_low = check_run(low, low_plan, "low")

    print(f"count_errors = {errors_top + errors_low}")
    print(f"f_test_ghz = {shifted_ghz:.4g}")
    print(f"largest_count = {largest}")
    print(f"counter_current_ua = {counting_ua:.4g}")
    print(f"select_current_ua = {select_ua:.4g}")
    print(f"counter_idle_na = {idle_na:.4g}")
    settle = max(settle_top, settle_low) if np.isfinite([settle_top, settle_low]).all() else float("nan")
    print(f"ripple_settle_ns = {settle * 1e9:.4g}")
    print(f"cpu_s = {cpu_top + cpu_low:.4g}")


if __name__ == "__main__":
    main()
