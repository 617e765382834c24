"""Failures in an ngspice batch log, shared by every bench and characterisation that runs ngspice.

A line that starts with 'error' or 'fatal', or that reports a time step too small or an aborted
simulation, fails the run. One kind of error is not a failure: an expression out of range (a varactor's
cosh, say) inside a gmin or source stepping that ngspice then completes. ngspice rejects that Newton
iterate as it rejects one that does not converge, takes a smaller step, and the operating point it
completes with holds no trace of it. The same error inside a stepping that fails or never completes,
or outside any stepping, still fails the run."""
import re

STARTED = re.compile(r"^note: starting (dynamic gmin|spice3 gmin|true gmin|gmin|source) stepping", re.I)
COMPLETED = re.compile(r"^note: (dynamic gmin|spice3 gmin|true gmin|gmin|source) stepping completed", re.I)
OUT_OF_RANGE = re.compile(r"^error: \S+ out of range for \w+", re.I)


def failing(line):
    lowered = line.strip().lower()
    return (lowered.startswith(("error", "fatal")) or "timestep too small" in lowered
            or "simulation(s) aborted" in lowered)


def failures(text):
    """The lines of an ngspice log that fail its run, in order; rejected iterates of a completed
    stepping are left out."""
    found, held, stepping = [], [], None
    for line in text.splitlines():
        stripped = line.strip()
        if STARTED.match(stripped):
            found += held
            held, stepping = [], stripped
        elif COMPLETED.match(stripped):
            held, stepping = [], None
        elif stepping and OUT_OF_RANGE.match(stripped):
            held.append(stripped)
        elif failing(stripped):
            found += held + [stripped]
            held, stepping = [], None
    return found + held
