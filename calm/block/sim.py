"""alu8_sel Icarus check"""

import re
import shutil
import subprocess
from pathlib import Path

from .netlist import NAME

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "flow" / f"{NAME}_model.v"
BENCH = ROOT / "flow" / f"{NAME}_tb.v"
RUN = Path("build") / "block" / NAME / "sim"
VECTORS = 8 * 256
PASS = re.compile(r"PASS (\d+) vectors")

# Watchdog for each of iverilog and vvp. Together they check alu8_sel's 2,048 vectors in
# under a second, so 50 ms per vector over a 60 s floor keeps a wide margin on a loaded
# 2-core machine.
FLOOR_S = 60
VECTOR_S = 0.05


class SimError(Exception):
    pass


def cell_models():
    models = sorted((ROOT / "verilog").glob("calm_sc12t__*.v"))
    if not models:
        raise SimError(f"no cell models calm_sc12t__*.v in {ROOT / 'verilog'}")
    return models


def first_line(text, word):
    """The first line naming a word, else the first line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if word in line.lower():
            return line
    return lines[0] if lines else "no message"


def verdict(output, returncode=0, expected=VECTORS):
    """The vector count of a passing vvp run, from its output and exit code."""
    failures = [line.strip() for line in output.splitlines() if line.startswith("FAIL")]
    if failures:
        raise SimError(failures[0])
    passes = [PASS.fullmatch(line.strip()) for line in output.splitlines() if line.startswith("PASS")]
    if not passes:
        raise SimError(f"no PASS or FAIL line in the vvp output (exit {returncode})")
    if len(passes) > 1 or passes[0] is None:
        raise SimError(f"unreadable PASS lines in the vvp output: {output.strip()[:200]}")
    count = int(passes[0].group(1))
    if count != expected:
        raise SimError(f"vvp compared {count} vectors, expected {expected}")
    if returncode != 0:
        raise SimError(f"vvp exited {returncode} after {count} vectors")
    return count


def time_limit(vectors=VECTORS):
    """Seconds allowed for each tool, growing with the vectors, and how they were reckoned."""
    return FLOOR_S + VECTOR_S * vectors, f"{FLOOR_S:g} s and {VECTOR_S * 1000:g} ms for each of {vectors} vectors"


def call(command, folder, limit):
    seconds, reckoned = limit
    print(f"calm block: {' '.join(str(part) for part in command)}", flush=True)
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired as error:
        # Keep what the tool printed before it was stopped, which may arrive as bytes
        log = Path(folder) / f"{Path(command[0]).name}.log"
        parts = [part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                 for part in (error.stdout, error.stderr)]
        log.write_text("".join(parts))
        raise SimError(f"{command[0]} timed out after {seconds:g} s ({reckoned}), see {log}") from None


def run(netlist, folder=RUN, timeout=None):
    """Compare a netlist of alu8_sel with its behavioural model, returning the vector count."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise SimError(f"no netlist {netlist}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{NAME}.vvp"
    limit = time_limit() if timeout is None else (timeout, "given by the caller")

    # Compile with the cells' specify delays and every warning as a failure.
    # The netlist has no timescale and no delays of its own, so it inherits
    # the cell models' timescale without harm.
    sources = [*cell_models(), netlist, MODEL, BENCH]
    command = ["iverilog", "-g2012", "-gspecify", "-Wall", "-Wno-timescale", "-s", f"{NAME}_tb",
               "-o", image.name, *sources]
    compiled = call(command, folder, limit)
    messages = compiled.stdout + compiled.stderr
    if compiled.returncode != 0:
        raise SimError(f"iverilog failed: {first_line(messages, 'error')}")
    if messages.strip():
        raise SimError(f"iverilog warned: {first_line(messages, 'warning')}")

    # Run the testbench
    simulated = call(["vvp", "-n", image.name], folder, limit)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    count = verdict(simulated.stdout + simulated.stderr, simulated.returncode)
    print(f"calm block: {NAME} matched its model on {count} vectors", flush=True)
    return count
