# Reports of the logic flow

import re
from pathlib import Path


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise ReportError(f"no {what} count found")
    return int(counts[-1])


def route_violations(drc_report, route_log):
    """Detailed-routing violations left in the routed block.

    The router's own last count must agree with the entries of its report,
    because an empty report is also what a router that never finished leaves.
    """
    listed = read_text(drc_report).count("violation type:")
    counted = last_count(read_text(route_log), r"Number of violations = (\d+)",
                         "detailed-routing violation")
    if listed != counted:
        raise ReportError(f"{drc_report} lists {listed} violations, the log counts {counted}")
    return counted


def antenna_violations(antenna_report, route_log):
    """Nets that break the antenna rule after the last antenna check."""
    listed = read_text(antenna_report).strip()
    counted = last_count(read_text(route_log), r"Found (\d+) net violations",
                         "antenna net violation")
    if counted == 0 and listed:
        raise ReportError(f"{antenna_report} lists violations, the log counts none")
    return counted


TIMING_LINE = re.compile(
    r"^(setup|hold)_slack\s+(\S+)\s+(\S+)\s+=\s+(\S+)\s*$", flags=re.MULTILINE)


def worst_slacks(timing_report, corners=("slow", "fast"), duties=("0.45", "0.55")):
    """Worst setup and hold slack in ns over every corner and duty cycle."""
    found = {}
    for check, corner, duty, value in TIMING_LINE.findall(read_text(timing_report)):
        try:
            slack = float(value)
        except ValueError as error:
            raise ReportError(f"unreadable slack '{value}'") from error
        if slack != slack or abs(slack) > 1e6:
            raise ReportError(f"{check} slack at {corner} {duty} is unconstrained ({value})")
        found[(check, corner, duty)] = slack

    worst = {}
    for check in ("setup", "hold"):
        missing = [(corner, duty) for corner in corners for duty in duties
                   if (check, corner, duty) not in found]
        if missing:
            raise ReportError(f"no {check} slack for {missing}")
        worst[check] = min(found[(check, corner, duty)] for corner in corners for duty in duties)
    return worst["setup"], worst["hold"], found


LOAD_LINE = re.compile(
    r"^input_load\s+(\S+)\s+(\S+)\s+pins_ff\s+=\s+(\S+)\s+wire_ff\s+=\s+(\S+)",
    flags=re.MULTILINE)


def input_loads(timing_report):
    """Pin and wire capacitance in fF on each port, by corner."""
    loads = {}
    for port, corner, pins, wire in LOAD_LINE.findall(read_text(timing_report)):
        try:
            loads[(port, corner)] = (float(pins), float(wire))
        except ValueError as error:
            raise ReportError(f"unreadable load on {port}") from error
    if not loads:
        raise ReportError("no input load found")
    return loads
