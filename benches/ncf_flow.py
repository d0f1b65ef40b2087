#!/usr/bin/env python3
# Noise-cancellation logic through the stock flow

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from coarsemash.flow_reports import (ReportError, antenna_violations, input_loads,  # noqa: E402
                                     route_violations, worst_slacks)

PLATFORM = "ihp-sg13g2"
DESIGN = "ncf"
DESIGN_DIR = ROOT / "flow" / DESIGN
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / PLATFORM / DESIGN / "base"
REPORTS = WORK / "reports" / PLATFORM / DESIGN / "base"
LOGS = WORK / "logs" / PLATFORM / DESIGN / "base"
STEP_LINE = re.compile(r"^(\d_\d_\w+)\s+(\d+)\s+(\d+)\s")
ROUTE_LINE = re.compile(r"Number of violations = (\d+)")


def say(text):
    """Progress line; it holds no ' = ', so signoff reads no figure from it."""
    print(text.replace(" = ", ": "), flush=True)


def fail(text):
    say(f"ncf_flow: {text}")
    sys.exit(1)


def core_count():
    cores = os.environ.get("NUM_CORES")
    return int(cores) if cores else len(os.sched_getaffinity(0))


def run_flow(flow_home, cores, log_path):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN_DIR / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}", "finish"]
    say(f"flow: {' '.join(command[3:])} on {cores} cores, log in {log_path.relative_to(ROOT)}")
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            step = STEP_LINE.match(line)
            route = ROUTE_LINE.search(line)
            if step:
                say(f"flow: {step.group(1)} done in {step.group(2)} s")
            elif route:
                say(f"flow: routing pass leaves {route.group(1)} violations")
        status = process.wait()
    say(f"flow: finished with status {status} after {time.monotonic() - start:.0f} s")
    if status:
        for line in log_path.read_text(errors="replace").splitlines()[-30:]:
            say(f"  {line}")
        fail("the flow failed")


def run_timing(flow_home, log_path, report_path):
    platform = Path(flow_home) / "platforms" / PLATFORM / "lib"
    env = dict(os.environ,
               RESULTS_DIR=str(RESULTS),
               NCF_TIMING_REPORT=str(report_path),
               NCF_SDC=str(DESIGN_DIR / "constraint.sdc"),
               SLOW_LIB_FILES=str(platform / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FAST_LIB_FILES=str(platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    report_path.unlink(missing_ok=True)
    say("timing: routed block at slow and fast, duty cycles of 45 and 55 %")
    with open(log_path, "w") as log:
        status = subprocess.run(["openroad", "-no_init", "-exit", str(DESIGN_DIR / "timing.tcl")],
                                stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    text = log_path.read_text(errors="replace")
    if status or re.search(r"^\[ERROR|^Error", text, flags=re.MULTILINE):
        for line in text.splitlines()[-20:]:
            say(f"  {line}")
        fail("the timing run failed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="read the results of the last flow run instead of running it again")
    options = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at the flow")
    for tool in ("yosys", "openroad", "make"):
        if not shutil.which(tool):
            fail(f"{tool} not found")

    # run the flow from a clean folder
    if not options.reuse:
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        run_flow(flow_home, core_count(), WORK / "flow.log")

    # time the routed block
    timing_report = WORK / "ncf_timing.rpt"
    run_timing(flow_home, WORK / "ncf_timing.log", timing_report)

    # read the reports
    try:
        routing = route_violations(REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.log")
        antenna = antenna_violations(REPORTS / "drt_antennas.log", LOGS / "5_2_route.log")
        setup, hold, slacks = worst_slacks(timing_report)
        loads = input_loads(timing_report)
    except ReportError as error:
        fail(f"unreadable report: {error}")

    say(f"routing: {routing} detailed-routing violations, {antenna} antenna violations")
    for (check, corner, duty), slack in sorted(slacks.items()):
        say(f"timing: {check} slack {slack:.3f} ns at {corner}, duty {float(duty) * 100:.0f} %")
    for corner in ("slow", "fast"):
        worst = max((pins + wire, port) for (port, at), (pins, wire) in loads.items() if at == corner)
        pins = max(pins for (port, at), (pins, wire) in loads.items() if at == corner)
        say(f"load: d1 and d2 at {corner}, at most {pins:.2f} fF of pins, "
            f"{worst[0]:.2f} fF with wire on {worst[1]}")

    print(f"violations = {routing + antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
