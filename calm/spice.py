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


def run_deck(text, workdir, timeout_s=600):
    """Run one deck with `ngspice -b` in its own folder and return its printed results."""
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")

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
        raise SpiceError(f"ngspice timed out after {timeout_s} s in {workdir}") from None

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
