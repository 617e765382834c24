"""Failures read from ngspice batch logs."""
from benches import ngspice_log

DONE = "No. of Data Rows : 801\nngspice-45 done\n"
RECOVERED = ("Note: Starting dynamic gmin stepping\n"
             "Error: 1013.09 out of range for cosh\n"
             "    in line b.xvco.xvfn.bcg\n\n"
             "Note: Dynamic gmin stepping completed\n")


def test_clean_log_has_no_failure():
    assert ngspice_log.failures(DONE + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == []


def test_out_of_range_in_a_completed_stepping_is_a_rejected_iterate():
    # as the oscillator characterisation at tt with low passives printed it, once for each point
    assert ngspice_log.failures(DONE + RECOVERED * 8) == []
    source = RECOVERED.replace("dynamic gmin", "source").replace("Dynamic gmin", "Source")
    assert ngspice_log.failures(DONE + source) == []


def test_out_of_range_in_the_newton_steps_before_a_completed_stepping_is_a_rejected_iterate():
    # as the pump's transient with the oscillator printed it at tt, from plain newton steps
    text = ("Using SPARSE 1.3 as Direct Linear Solver\nError: 779.107 out of range for cosh\n"
            "    in line b.xvco.xvdn.bcg\n\nNote: Starting dynamic gmin stepping\n"
            "Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n")
    assert ngspice_log.failures(text) == []


def test_out_of_range_outside_an_operating_point_search_fails():
    text = DONE + "Error: 11939.3 out of range for cosh\n    in line b.xvco.xvfn.bcg\n\nInitial Transient Solution\n" + RECOVERED
    assert ngspice_log.failures(text) == ["Error: 11939.3 out of range for cosh"]
    assert ngspice_log.failures(DONE + "Error: 11939.3 out of range for cosh\n") == ["Error: 11939.3 out of range for cosh"]
    before_failed = ("Error: 50.1 out of range for cosh\nNote: Starting dynamic gmin stepping\n"
                     "Warning: Dynamic gmin stepping failed\n")
    assert ngspice_log.failures(before_failed) == ["Error: 50.1 out of range for cosh"]


def test_out_of_range_before_steppings_that_fail_and_one_that_completes_is_a_rejected_iterate():
    # as the loop bench's oscillator point printed it at tt, whose operating point source stepping found
    text = ("Initial Transient Solution\nError: 764.514 out of range for cosh\n    in line b.xloop.xvco.xvfn.bcg\n\n"
            "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
            "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert ngspice_log.failures(text) == []
    inside = ("Note: Starting dynamic gmin stepping\nError: 928.633 out of range for cosh\n"
              "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
              "Note: Source stepping completed\n")
    assert ngspice_log.failures(inside) == []


def test_out_of_range_in_steppings_that_all_fail_or_never_end_fails():
    failed = ("Error: 928.633 out of range for cosh\nNote: Starting dynamic gmin stepping\n"
              "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
              "Warning: Source stepping failed\n")
    assert ngspice_log.failures(failed) == ["Error: 928.633 out of range for cosh"]
    assert ngspice_log.failures("Note: Starting dynamic gmin stepping\nError: 1e3 out of range for cosh\n") == \
        ["Error: 1e3 out of range for cosh"]
    then_aborted = failed + "Error: no convergence in the operating point\n"
    assert ngspice_log.failures(then_aborted) == ["Error: 928.633 out of range for cosh",
                                                   "Error: no convergence in the operating point"]


def test_other_errors_fail_inside_a_stepping_too():
    text = "Note: Starting dynamic gmin stepping\nError: singular matrix\nNote: Dynamic gmin stepping completed\n"
    assert ngspice_log.failures(text) == ["Error: singular matrix"]
    assert ngspice_log.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n") == \
        ["doAnalyses: TRAN:  Timestep too small; time = 1e-9"]
    assert ngspice_log.failures("tran simulation(s) aborted\n") == ["tran simulation(s) aborted"]
    assert ngspice_log.failures("fatal error in model\n") == ["fatal error in model"]
