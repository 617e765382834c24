"""Failures in an ngspice batch log, shared by every bench and characterisation that runs ngspice.

A line that starts with 'error' or 'fatal', or that reports a time step too small or an aborted
simulation, fails the run. One kind of error is not a failure: an expression out of range (a varactor's
cosh, say) while ngspice searches for an operating point, inside a gmin or source stepping or in the
plain Newton steps that it leaves for one, where a stepping then completes, after any that failed. ngspice rejects that
iterate as it rejects one that does not converge, takes a smaller step, and the operating point it
completes with holds no trace of it. The same error anywhere else, or in a search whose steppings all
fail or never complete, still fails the run."""
import re

STARTED = re.compile(r"^note: starting (dynamic gmin|spice3 gmin|true gmin|gmin|source) stepping", re.I)
COMPLETED = re.compile(r"^note: (dynamic gmin|spice3 gmin|true gmin|gmin|source) stepping completed", re.I)
OUT_OF_RANGE = re.compile(r"^error: \S+ out of range for \w+", re.I)
CONTINUED = re.compile(r"^in line ", re.I)


def failing(line):
    lowered = line.lower()
    return (lowered.startswith(("error", "fatal")) or "timestep too small" in lowered
            or "simulation(s) aborted" in lowered)


def failures(text):
    """The lines of an ngspice log that fail its run, in order; rejected iterates of an operating point
    search that completes are left out."""
    found, held, stepping, waiting = [], [], False, []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or CONTINUED.match(stripped):
            continue

        # an out-of-range error of the plain newton steps counts only if a stepping follows at once
        if waiting and not STARTED.match(stripped):
            found += waiting
            waiting = []

        # a stepping that fails hands over to the next, so its rejected iterates wait for one that completes
        if STARTED.match(stripped):
            held, stepping, waiting = held + waiting, True, []
        elif COMPLETED.match(stripped):
            held, stepping = [], False
        elif OUT_OF_RANGE.match(stripped):
            (held if stepping else waiting).append(stripped)
        elif failing(stripped):
            found += held + [stripped]
            held, stepping = [], False
    return found + held + waiting
