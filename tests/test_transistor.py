# Solver counts of the transistor runs

import pytest

from coarsemash.transistor import solver_counts, solver_summary

RUSAGE = """Transient iterations = 11810
Transient timepoints = 3110
Accepted timepoints = 2535
Rejected timepoints = 575
"""


def test_counts_read_from_rusage_print():
    print("iterations and time points come back as printed")
    counts = solver_counts("Doing analysis at TEMP = 27\n" + RUSAGE + "Matrix load time = 47.7\n")
    assert counts == {"iterations": 11810, "accepted": 2535, "rejected": 575}


def test_summary_per_cycle_and_point(tmp_path):
    print("per-cycle and per-point figures of a 30-cycle run")
    log = tmp_path / "run.log"
    log.write_text(RUSAGE)
    summary = solver_summary(log, 30)
    assert "84.5 accepted and 19.2 rejected a cycle" in summary
    assert "3.80 Newton iterations a point" in summary


@pytest.mark.parametrize("text", ["", RUSAGE.replace("Rejected timepoints = 575\n", ""), RUSAGE + RUSAGE,
                                  RUSAGE.replace("= 575", "= n/a")])
def test_missing_or_repeated_counts_raise(text):
    print("a missing, repeated or garbled count fails")
    with pytest.raises(ValueError):
        solver_counts(text)
