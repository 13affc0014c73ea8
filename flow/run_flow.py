"""PLL logic through the OpenROAD flow"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quietsample.flow_report import (  # noqa: E402
    AREA_KEY, COUNT_KEY, ROUTE_KEY, ReportError, corner_power, metric, slack_figures)

WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "corner_slack.tcl"
PLATFORM_PATH = Path("sky130hd") / "pll_logic" / "base"
LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise ReportError(f"{name} is not set")
    return Path(value)


def require(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path


def read_text(path):
    return require(path).read_text()


def run_logged(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = "".join(open(log).readlines()[-20:])
        raise ReportError(f"{command[0]} exited {result.returncode}, see {log}\n{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    options = parser.parse_args()
    flow_home = environment_path("FLOW_HOME")
    pdk_root = environment_path("PDK_ROOT")
    env = dict(os.environ, LOGIC_ROOT=str(ROOT), TMPDIR="/tmp", NUM_CORES="1")

    if not options.reports_only:
        # start from an empty work folder
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(WORK / folder, ignore_errors=True)
        WORK.mkdir(parents=True, exist_ok=True)

        # run the stock flow on one thread
        started = time.monotonic()
        print("flow: synthesis to final report", flush=True)
        run_logged(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                    f"WORK_HOME={WORK}", "NUM_CORES=1"], WORK / "make.log", env)
        print(f"flow: done after {(time.monotonic() - started) / 60:.1f} minutes", flush=True)

    logs = WORK / "logs" / PLATFORM_PATH
    reports = WORK / "reports" / PLATFORM_PATH
    results = WORK / "results" / PLATFORM_PATH

    # time each corner on the routed block
    print("flow: timing each corner", flush=True)
    timing_env = dict(env,
                      SLOW_LIB=str(pdk_root / LIBERTY / SLOW_LIB),
                      FAST_LIB=str(pdk_root / LIBERTY / FAST_LIB),
                      FINAL_ODB=str(results / "6_final.odb"),
                      FINAL_SDC=str(results / "6_final.sdc"),
                      FINAL_SPEF=str(results / "6_final.spef"))
    for name in ("FINAL_ODB", "FINAL_SDC", "FINAL_SPEF"):
        require(Path(timing_env[name]))
    timing_log = WORK / "corner_slack.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_SCRIPT)],
               timing_log, timing_env)
    slacks = slack_figures(timing_log.read_text(), str(timing_log))

    # collect the figures
    route = logs / "5_2_route.json"
    final = logs / "6_report.json"
    figures = {"route_violations": metric(read_text(route), ROUTE_KEY, str(route))}
    figures.update(slacks)
    final_text = read_text(final)
    figures["area_um2"] = metric(final_text, AREA_KEY, str(final))
    figures["cell_count"] = metric(final_text, COUNT_KEY, str(final))
    power = corner_power(read_text(reports / "6_finish.rpt"), str(reports / "6_finish.rpt"))
    figures["power_slow_mw"] = power["slow"]
    figures["power_fast_mw"] = power["fast"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
