# ============================================================================
# spice_run.py  one ngspice batch run with its log
# ============================================================================
"""Write a deck into a folder, run ngspice -b on it there and keep its log.

The caller judges the run by the returned process. Note that ngspice writes
its "Error:" lines to stderr and its figures to stdout, so a parser must read
both.

Inside a sign-off run, benches share sessions: several benches simulate the
same deck at the same corner (the coarse conversions of the agree bench are
those of the conv bench at tt, and the conversion time at a corner's own
temperature is the conv bench's conversion at 0 mV). The first bench to reach
a deck runs it, and every other bench that reaches the same deck waits for
that run and takes its log, writing both into its own folder with a line that
names the run it took. Two decks are the same when their text is, with their
includes written out and comments left out, so any difference of netlist,
corner, temperature, input or option gives a run of its own.
"""

import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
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

    Where the session is taken from another bench's run, the files that the
    deck writes with wrdata are copied from that run's folder.
    """
    folder = Path(folder)
    store = session_store()
    if store is None:
        return simulate(folder, name, text, first)
    entry = store / session_key(text, folder)
    store.mkdir(parents=True, exist_ok=True)
    try:
        entry.mkdir()
    except FileExistsError:
        return taken(entry, folder, name, text)
    (entry / "owner.json").write_text(json.dumps({"pid": os.getpid(), "deck": str(folder / f"{name}.sp")}))
    try:
        done = simulate(folder, name, text, first)
    except BaseException as error:
        publish(entry, {"error": f"{type(error).__name__}: {error}"})
        raise
    publish(entry, {"deck": str(folder / f"{name}.sp"), "returncode": done.returncode,
                    "stdout": done.stdout, "stderr": done.stderr})
    return done


def simulate(folder, name, text, first=False):
    """Write the deck, run ngspice on it in folder, and keep its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              preexec_fn=ahead if first else None)
    except OSError as error:
        raise RuntimeError(f"ngspice did not start: {error}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done


# ----------------------------------------------------------------------------
# Sessions shared among the benches of one sign-off run
# ----------------------------------------------------------------------------
WAIT_S = 1.0
CLAIM_S = 60.0


def session_store():
    """The folder where one sign-off run's benches meet, or None outside a sign-off run.

    signoff runs a bench in RUN/spec/BENCH/CASE and empties RUN at the start
    of every run, so a store in RUN/sessions never holds another run's logs.
    """
    found = os.environ.get("SIGNOFF_DIR", "").strip()
    if not found:
        return None
    case = Path(found).resolve()
    if case.parents[1].name != "spec":
        return None
    return case.parents[2] / "sessions"


def expanded(text, base, seen=()):
    """The deck's lines with each .include written out and comments and blank lines left out.

    A relative include is read from base, the folder of the file that names it.
    """
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        found = re.match(r"\.include\s+(\S+)\s*$", stripped, re.I)
        if found:
            path = (base / found[1].strip("'\"")).resolve()
            if path in seen:
                raise RuntimeError(f"{path} includes itself")
            try:
                included = path.read_text()
            except OSError as error:
                raise RuntimeError(f"cannot read the included {path}: {error}") from None
            lines += expanded(included, path.parent, (*seen, path))
            continue
        lines.append(stripped)
    return lines


def session_key(text, folder):
    """The key of a deck: equal for decks that simulate the same, apart from comments and file names.

    The title line of a deck is a comment to ngspice whatever it says, so it
    is left out.
    """
    body = text.split("\n", 1)[1] if "\n" in text else ""
    return hashlib.sha256("\n".join(expanded(body, Path(folder).resolve())).encode()).hexdigest()[:24]


def publish(entry, result):
    """Write a finished session's result where the waiting benches read it, in one step."""
    partial = entry / "result.json.part"
    partial.write_text(json.dumps(result))
    partial.replace(entry / "result.json")


def owner_alive(entry):
    """True while the process that claimed the session may still write its result."""
    try:
        owner = json.loads((entry / "owner.json").read_text())
    except (OSError, ValueError):
        # claimed a moment ago, the owner's file not written yet
        return time.time() - entry.stat().st_mtime < CLAIM_S
    try:
        os.kill(int(owner["pid"]), 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def written(text):
    """Names of the files that a deck writes into its folder with wrdata."""
    return re.findall(r"(?im)^\s*wrdata\s+(\S+)", text)


def taken(entry, folder, name, text):
    """Wait for the bench that runs the same deck, and take its log and output files."""
    result_file = entry / "result.json"
    while not result_file.is_file():
        if not owner_alive(entry):
            if result_file.is_file():
                break
            raise RuntimeError(f"the run of the same deck ended without a result ({entry})")
        time.sleep(WAIT_S)
    result = json.loads(result_file.read_text())
    if "error" in result:
        raise RuntimeError(f"the run of the same deck failed: {result['error']}")
    source = Path(result["deck"])
    for output in written(text):
        try:
            shutil.copyfile(source.parent / output, folder / output)
        except OSError as error:
            raise RuntimeError(f"the run of the same deck left no {output}: {error}") from None
    (folder / f"{name}.sp").write_text(text)
    note = f"* taken from the run of the same deck {source}\n"
    (folder / f"{name}.log").write_text(note + result["stdout"] + result["stderr"])
    return subprocess.CompletedProcess(["ngspice", "-b", str(source)], result["returncode"],
                                       result["stdout"], result["stderr"])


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
