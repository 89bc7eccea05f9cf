"""ngspice batch runner"""

import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

GMIN = 1e-15
LEAKAGE_TOLERANCE = 0.05

VOIDING_MESSAGES = (
    "error",
    "could not find a valid modelname",
    "no such vector",
    "is not available",
    "failed",
    "timestep too small",
    "not parsed",
)

RESULT_LINE = re.compile(r"^\s*([^\s=]+)\s*=(.*)$")

# Watchdog allowance for a deck. One transient at one grid point of a cell takes well under
# a second on a loaded core, so 30 s per analysis leaves a wide margin on a 2-core machine
# that runs the review cases side by side, and the floor covers loading the kit's models.
FLOOR_S = 120
ANALYSIS_S = 30
ANALYSIS = re.compile(r"^\s*\.?(tran|op|dc|ac|noise|tf|sens|pz|disto)\b", re.IGNORECASE)
BLOCKS = ("foreach", "repeat", "while", "dowhile", "if")


class SpiceError(RuntimeError):
    pass


def _with_one_thread(text):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            lines.insert(index + 1, "set num_threads=1")
            return "\n".join(lines) + "\n"
    raise SpiceError("deck has no .control block, so it cannot be held to one thread")


def _keep_logs(workdir, stdout, stderr):
    (workdir / "ngspice.out").write_text(stdout)
    (workdir / "ngspice.err").write_text(stderr)


def parse_output(text):
    """Return every 'name = number' line, refusing a run with any voiding line."""
    voided = [line.strip() for line in text.splitlines()
              if any(message in line.lower() for message in VOIDING_MESSAGES)]
    if voided:
        raise SpiceError("ngspice run is void:\n  " + "\n  ".join(voided[:20]))

    results = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        try:
            value = float(rest.split()[0])
        except (ValueError, IndexError):
            raise SpiceError(f"garbled ngspice result line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"non-finite ngspice result: {line.strip()!r}")
        if name in results and results[name] != value:
            raise SpiceError(f"ngspice printed '{name}' twice with different values")
        results[name] = value
    return results


def _times(words):
    """How often a control block runs its body, or None where the deck does not say."""
    if words[0] == "foreach":
        return len(words) - 2
    if words[0] == "repeat":
        return int(words[1]) if len(words) > 1 and words[1].isdecimal() else None
    if words[0] == "if":
        return 1
    return None


def analyses(text):
    """Analyses a deck runs, with foreach and repeat loops counted out.

    A while, dowhile or endless repeat loop around an analysis is refused,
    because the deck does not say how often it runs.
    """
    counts, blocks = [0], []
    for line in text.splitlines():
        words = line.lower().split()
        head = words[0] if words else ""
        if head in BLOCKS:
            blocks.append((_times(words), line.strip()))
            counts.append(0)
        elif head == "end" and blocks:
            times, opening = blocks.pop()
            inner = counts.pop()
            if inner and times is None:
                raise SpiceError(f"deck runs analyses in '{opening}', which it does not count: give a time limit")
            counts[-1] += inner * (times or 0)
        elif ANALYSIS.match(line):
            counts[-1] += 1
    if blocks:
        raise SpiceError(f"deck leaves '{blocks[-1][1]}' without an end")
    return counts[0]


def time_limit(text):
    """Seconds allowed for a deck, growing with its analyses, and how they were reckoned."""
    count = analyses(text)
    return FLOOR_S + ANALYSIS_S * count, f"{FLOOR_S:g} s and {ANALYSIS_S:g} s for each of {count} analyses"


def run_deck(text, workdir, timeout_s=None):
    """Run one deck with `ngspice -b` in its own folder and return its printed results."""
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    if timeout_s is None:
        timeout_s, reckoned = time_limit(text)
    else:
        reckoned = "given by the caller"

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if any(workdir.iterdir()):
        raise SpiceError(f"run folder {workdir} is not empty: every run needs its own folder")

    deck = workdir / "deck.spice"
    deck.write_text(_with_one_thread(text))

    # Skip .spiceinit files so a user's own settings cannot change the figures
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.Popen(
            [program, "-b", "-n", deck.name], cwd=workdir, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    except OSError as error:
        raise SpiceError(f"ngspice could not start: {error}") from None
    try:
        stdout, stderr = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        _keep_logs(workdir, *process.communicate())
        log = workdir / "ngspice.out"
        raise SpiceError(f"ngspice timed out after {timeout_s:g} s ({reckoned}), see {log}") from None

    _keep_logs(workdir, stdout, stderr)

    output = stdout + "\n" + stderr
    results = parse_output(output)
    if process.returncode != 0:
        tail = "\n  ".join(output.strip().splitlines()[-10:])
        raise SpiceError(f"ngspice exited with status {process.returncode}:\n  {tail}")
    return results


def leakage_checked(value_at_1e15, value_at_1e16):
    """Return the gmin 1e-15 figure once it is shown not to depend on gmin."""
    reference = float(value_at_1e15)
    other = float(value_at_1e16)
    limit = LEAKAGE_TOLERANCE * abs(reference)
    if not abs(other - reference) < limit:
        raise SpiceError(
            f"leakage depends on gmin: {reference:.4g} at 1e-15 S against {other:.4g} at 1e-16 S "
            f"(limit {LEAKAGE_TOLERANCE:.0%})")
    return reference
