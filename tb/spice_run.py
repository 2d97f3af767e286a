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
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path


def run(folder, name, text):
    """Write FOLDER/NAME.sp holding text, run ngspice on it in folder, write NAME.log, and return the process."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"ngspice did not start: {error}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done


# ----------------------------------------------------------------------------
# Sessions side by side
# ----------------------------------------------------------------------------
def session_jobs(sessions, variable="KLARO_JOBS"):
    """How many of a bench's sessions run at once: the variable's count if set, else one a core, never more than sessions."""
    text = os.environ.get(variable, "").strip() if variable else ""
    if not text:
        return max(1, min(sessions, os.cpu_count() or 1))
    if not text.isdigit() or int(text) < 1:
        raise RuntimeError(f"{variable} must be a positive whole number, got {text!r}")
    return max(1, min(sessions, int(text)))


def side_by_side(tasks, report=None, variable="KLARO_JOBS"):
    """{name: result} of tasks, a list of (name, function), at most session_jobs() at a time in the order given.

    variable names the environment variable that holds the count, or is None
    for one session a core.

    report(name, result) is called as each task ends. The first task that
    fails stops the tasks not yet started, and once the running ones have
    ended it is raised as an error that names its session.
    """
    names = [name for name, _ in tasks]
    if len(set(names)) != len(names):
        raise RuntimeError(f"sessions named twice: {sorted({name for name in names if names.count(name) > 1})}")
    failed = threading.Event()

    def guarded(function):
        # A worker that frees up after a failure must not start the next session.
        if failed.is_set():
            return SKIPPED
        try:
            return function()
        except BaseException:
            failed.set()
            raise

    results = {}
    with ThreadPoolExecutor(session_jobs(len(tasks), variable)) as pool:
        futures = {pool.submit(guarded, function): name for name, function in tasks}
        for future in as_completed(futures):
            name = futures[future]
            try:
                result = future.result()
            except (RuntimeError, KeyError, ValueError, ZeroDivisionError, OSError) as error:
                pool.shutdown(wait=True, cancel_futures=True)
                raise RuntimeError(f"session {name} failed: {error}") from None
            if result is SKIPPED:
                continue
            results[name] = result
            if report is not None:
                report(name, result)
    return {name: results[name] for name in names}


SKIPPED = object()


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
