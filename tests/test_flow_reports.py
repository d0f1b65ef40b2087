# Reports of the logic flow

from pathlib import Path

import pytest

from coarsemash.flow_reports import (ReportError, antenna_violations, input_loads,
                                     route_violations, worst_slacks)

CASES = Path(__file__).resolve().parent / "cases" / "ncf_flow"


def test_clean_route_counts_zero():
    print("clean routing and antenna reports")
    assert route_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0
    assert antenna_violations(CASES / "antennas_clean.log", CASES / "route_clean.log") == 0


def test_dirty_route_counts_each_violation():
    print("two routing violations and one antenna net")
    assert route_violations(CASES / "route_drc_two.rpt", CASES / "route_dirty.log") == 2
    assert antenna_violations(CASES / "antennas_one.log", CASES / "route_dirty.log") == 1


def test_report_and_log_must_agree():
    print("an empty DRC report beside a log that counts two")
    with pytest.raises(ReportError):
        route_violations(CASES / "route_drc_clean.rpt", CASES / "route_dirty.log")
    with pytest.raises(ReportError):
        antenna_violations(CASES / "antennas_one.log", CASES / "route_clean.log")


def test_missing_or_garbled_reports_fail(tmp_path):
    print("missing reports and a log with no count")
    with pytest.raises(ReportError):
        route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log")
    with pytest.raises(ReportError):
        antenna_violations(tmp_path / "drt_antennas.log", CASES / "route_clean.log")
    garbled = tmp_path / "5_2_route.log"
    garbled.write_text("[ERROR DRT-0073] No access point for _0815_/A.\n")
    with pytest.raises(ReportError):
        route_violations(CASES / "route_drc_clean.rpt", garbled)
    with pytest.raises(ReportError):
        antenna_violations(CASES / "antennas_clean.log", garbled)


def test_worst_slack_over_corners_and_duty_cycles(tmp_path):
    print("worst setup and hold slack of the routed block")
    setup, hold, slacks = worst_slacks(CASES / "timing.rpt")
    assert setup == pytest.approx(1.6692) and hold == pytest.approx(0.0567)
    assert len(slacks) == 8

    # a negative slack at one duty cycle only must win
    text = (CASES / "timing.rpt").read_text()
    late = tmp_path / "late.rpt"
    late.write_text(text.replace("hold_slack fast 0.55 = 0.0567", "hold_slack fast 0.55 = -0.1200"))
    assert worst_slacks(late)[1] == pytest.approx(-0.12)


def test_incomplete_timing_fails(tmp_path):
    print("a missing duty cycle and an unconstrained slack")
    lines = (CASES / "timing.rpt").read_text().splitlines()
    short = tmp_path / "short.rpt"
    short.write_text("\n".join(line for line in lines if " 0.55 " not in line))
    with pytest.raises(ReportError):
        worst_slacks(short)
    open_path = tmp_path / "open.rpt"
    open_path.write_text("\n".join(lines).replace("setup_slack slow 0.45 = 1.6692",
                                                  "setup_slack slow 0.45 = 1e+30"))
    with pytest.raises(ReportError):
        worst_slacks(open_path)
    with pytest.raises(ReportError):
        worst_slacks(tmp_path / "none.rpt")


def test_input_loads():
    print("pin and wire load on d1 and d2")
    loads = input_loads(CASES / "timing.rpt")
    assert loads[("d2[5]", "slow")] == pytest.approx((2.150, 2.567))
    assert loads[("d1[0]", "fast")][0] == pytest.approx(2.468)
    assert len(loads) == 20


def test_missing_loads_fail(tmp_path):
    print("a timing report without loads")
    bare = tmp_path / "bare.rpt"
    bare.write_text("setup_slack slow 0.45 = 1.0\n")
    with pytest.raises(ReportError):
        input_loads(bare)
