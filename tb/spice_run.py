# ============================================================================
# spice_run.py  one ngspice batch run with its log
# ============================================================================
"""Write a deck into a folder, run ngspice -b on it there and keep its log.

The caller judges the run by the returned process. Note that ngspice writes
its "Error:" lines to stderr and its figures to stdout, so a parser must read
both.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path


def ahead():
    """Raise the priority of the process about to run, where the system allows it."""
    try:
        os.nice(-5)
    except OSError:
        pass


def run(folder, name, text, first=False):
    """Run FOLDER/NAME.sp holding text, write NAME.log, and return the completed process.

    first raises the session's priority a little. The fine sessions are the
    longest single runs of CI and start late in signoff's row order, so they
    would otherwise end alone on an otherwise idle machine.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              preexec_fn=ahead if first else None)
    except OSError as error:
        raise RuntimeError(f"ngspice did not start: {error}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done


ITERATION_LIMIT = "too many iterations without convergence"
STOP_MET = re.compile(r"\d+\s*: condition met: stop\b", re.I)
PAUSED = re.compile(r"(\w+ )?simulation interrupted", re.I)


def check_log(text, returncode):
    """Fail on a non-zero exit, an ngspice error line, a failed measure, a stalled step or an iteration limit."""
    if returncode != 0:
        raise RuntimeError(f"ngspice exited with {returncode}")
    found = re.search(r"(?im)^\s*(error|fatal).*$|^.*(failed!|timestep too small|can not be reused).*$", text)
    if found:
        raise RuntimeError(f"ngspice reported an error or a failed measure: {found[0].strip()}")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if ITERATION_LIMIT in line.lower() and not at_stop(lines, index):
            raise RuntimeError(f"ngspice reported an iteration limit: {line}")


def at_stop(lines, index):
    """True if lines[index] is the doAnalyses line of a pause that a stop condition caused."""
    # ngspice keeps the message of the operating point's failed Newton solve,
    # which gmin stepping then rescued, and prints it in place of "pause
    # requested" at the first pause. Only there, between the met stop and the
    # interrupted simulation, is the line harmless.
    return (lines[index].lower() == f"doanalyses: {ITERATION_LIMIT}"
            and 0 < index < len(lines) - 1
            and STOP_MET.match(lines[index - 1]) is not None
            and PAUSED.fullmatch(lines[index + 1]) is not None)


def children_cpu_s():
    """User and system CPU seconds of the finished child processes, ngspice's among them."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def command_bench(name, main):
    """Run a command bench's main, then print its children's CPU time. A failed step exits 1."""
    try:
        status = main()
    except (RuntimeError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {children_cpu_s():.2f}")
    sys.exit(status)
