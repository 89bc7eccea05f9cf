"""Pull-down length study"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from calm import models, pdk
from calm.spice import GMIN, SpiceError, leakage_checked, run_deck

DEVICE = "sky130_fd_pr__nfet_01v8"
PULLUP = "sky130_fd_pr__pfet_01v8_hvt"
TEMPERATURES = (25, 125)
SWEEP_START_NM = 150
SWEEP_STOP_NM = 500
SWEEP_STEP_NM = 10
REFERENCE_LENGTH = 0.15
DELAY_MARGIN = 0.10
CHECK_GMIN = 1e-16
COMMAND = "python -m calm.study.pulldown"

ROOT = Path(__file__).resolve().parents[2]
CSV_PATH = ROOT / "calm" / "data" / "pulldown.csv"
RUN_FOLDER = ROOT / "build" / "study" / "pulldown"
TOML_PATH = ROOT / "calm" / "data" / "pulldown.toml"
DOC_PATH = ROOT / "doc" / "pulldown_length.rst"

RULE = (
    f"the length with the lowest input-low leakage at 125 C among the lengths whose fall delay "
    f"is at most {1 + DELAY_MARGIN:.2f} times the L = {REFERENCE_LENGTH:.2f} um delay at both "
    f"25 C and 125 C, ties going to the shorter length")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    corner: str = "tt"
    supply_v: float = 1.8
    pullup_w_um: float = 1.0
    pullup_l_um: float = 0.15
    pulldown_w_um: float = 0.65
    load_ff: float = 4.0
    ramp_ps: float = 100.0
    ramp_start_ps: float = 100.0
    stop_ps: float = 1000.0
    step_ps: float = 1.0


@dataclass(frozen=True)
class Point:
    length_um: float
    temp_c: int
    leak_low_pw: float
    leak_high_pw: float
    fall_ps: float


# Read model bins

def fitted_lengths(lib_path, width_um, low_um, high_um, corner="tt", device=DEVICE):
    """Return the bin edges in [low_um, high_um] of the bins that hold width_um."""
    try:
        bins = models.device_bins(device, corner, lib_path)
    except models.ModelError as error:
        raise StudyError(str(error)) from None
    # Take the lower width bin where the width sits on an edge, as ngspice does
    holding = [entry for entry in bins if entry.holds_width(width_um)]
    lowest = min((entry.wmin_um for entry in holding), default=None)
    edges = set()
    for entry in holding:
        if entry.wmin_um == lowest:
            edges.update((entry.lmin_um, entry.lmax_um))
    if not edges:
        raise StudyError(f"no bin of {device} holds W = {width_um} um")
    return sorted(edge for edge in edges if low_um - 1e-9 <= edge <= high_um + 1e-9)


def sweep_lengths(fitted):
    grid = {round(nm / 1000, 4) for nm in range(SWEEP_START_NM, SWEEP_STOP_NM + 1, SWEEP_STEP_NM)}
    return sorted(grid | set(fitted))


# Build the bench

def inverter(name, output, gate, supply, bench, length):
    return [
        f"X{name}p {output} {gate} {supply} {supply} {PULLUP} "
        f"w={bench.pullup_w_um} l={bench.pullup_l_um}",
        f"X{name}n {output} {gate} 0 0 {DEVICE} w={bench.pulldown_w_um} l={length}",
    ]


def bench_deck(lengths, temp_c, bench=Bench(), spice_lib=None, waves=False):
    """Deck for one ngspice session that steps through lengths with alterparam and reset."""
    spice_lib = spice_lib or pdk.spice_lib()
    vdd = bench.supply_v
    half = vdd / 2
    ramp_end = bench.ramp_start_ps + bench.ramp_ps
    lines = [
        "* pull-down length bench",
        f".lib {spice_lib} {bench.corner}",
        f".param lpd={lengths[0]}",
        f".temp {temp_c}",
        f".option gmin={GMIN}",
        "",
        "* input low, nfet off",
        f"Vpwr_low vpwr_low 0 {vdd}",
        *inverter("low", "y_low", "0", "vpwr_low", bench, "{lpd}"),
        "",
        "* input high, pfet off",
        f"Vpwr_high vpwr_high 0 {vdd}",
        f"Va_high a_high 0 {vdd}",
        *inverter("high", "y_high", "a_high", "vpwr_high", bench, "{lpd}"),
        "",
        "* falling output into a fixed load and one copy of the inverter",
        f"Vpwr_dut vpwr_dut 0 {vdd}",
        f"Va_dut a_dut 0 pwl(0 0 {bench.ramp_start_ps}p 0 {ramp_end}p {vdd})",
        *inverter("dut", "y_dut", "a_dut", "vpwr_dut", bench, "{lpd}"),
        *inverter("load", "y_load", "y_dut", "vpwr_dut", bench, "{lpd}"),
        f"Cload y_dut 0 {bench.load_ff}f",
        "",
        ".control",
    ]
    for index, length in enumerate(lengths):
        lines += [
            f"alterparam lpd={length}",
            "reset",
        ]
        for tag, gmin in (("15", GMIN), ("16", CHECK_GMIN)):
            lines += [
                f"option gmin={gmin}",
                "op",
                f"let low{tag}_{index} = -i(Vpwr_low)*{vdd}",
                f"let high{tag}_{index} = -i(Vpwr_high)*{vdd}",
                f"print low{tag}_{index} high{tag}_{index}",
            ]
        lines += [
            f"option gmin={GMIN}",
            f"tran {bench.step_ps}p {bench.stop_ps}p 0 {bench.step_ps}p",
            f"meas tran fall_{index} trig v(a_dut) val={half} rise=1 "
            f"targ v(y_dut) val={half} fall=1",
        ]
        if waves:
            lines.append(f"wrdata wave_{index}.txt v(y_dut)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _result(results, name):
    if name not in results:
        raise SpiceError(f"ngspice printed no value for '{name}'")
    return results[name]


def session_points(results, lengths, temp_c):
    points = []
    for index, length in enumerate(lengths):
        low = leakage_checked(_result(results, f"low15_{index}"), _result(results, f"low16_{index}"))
        high = leakage_checked(_result(results, f"high15_{index}"), _result(results, f"high16_{index}"))
        fall = _result(results, f"fall_{index}")
        if low <= 0 or high <= 0:
            raise StudyError(f"L = {length} um, {temp_c} C: leakage is not positive "
                             f"({low:.3g} W, {high:.3g} W)")
        if fall <= 0:
            raise StudyError(f"L = {length} um, {temp_c} C: fall delay {fall:.3g} s is not positive")
        points.append(Point(length, temp_c, low * 1e12, high * 1e12, fall * 1e12))
    return points


def run_session(lengths, temp_c, workdir, bench=Bench(), waves=False, timeout_s=None):
    text = bench_deck(lengths, temp_c, bench, waves=waves)
    try:
        results = run_deck(text, workdir, timeout_s=timeout_s)
        return session_points(results, lengths, temp_c)
    except SpiceError as error:
        raise SpiceError(f"session in {workdir} ({temp_c} C, L = {lengths}): {error}") from None


# Read the fall delay a second way

def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"waveform file {path} is missing")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time_s, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise StudyError(f"{path}:{number}: unreadable wrdata line {line!r}") from None
        times.append(time_s)
        values.append(value)
    if len(times) < 2:
        raise StudyError(f"{path}: fewer than two samples")
    return times, values


def falling_crossing(times, values, level):
    """Time at which a waveform that starts above level first falls through it."""
    if not values[0] > level:
        raise StudyError(f"waveform starts at {values[0]:.3g} V, not above {level:.3g} V, "
                         "so it has no falling edge through that level")
    for index in range(1, len(values)):
        if values[index] <= level:
            earlier, later = values[index - 1], values[index]
            fraction = (earlier - level) / (earlier - later)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise StudyError(f"waveform never falls through {level:.3g} V")


def fall_from_wave(path, bench=Bench()):
    times, values = read_wave(path)
    input_crossing = (bench.ramp_start_ps + bench.ramp_ps / 2) * 1e-12
    output_crossing = falling_crossing(times, values, bench.supply_v / 2)
    return (output_crossing - input_crossing) * 1e12


# Choose the length

def choose_length(points, reference=REFERENCE_LENGTH, margin=DELAY_MARGIN,
                  temperatures=TEMPERATURES, leakage_temp=125):
    """Pick the length by the rule in RULE and return it."""
    table = {}
    for point in points:
        figures = (point.leak_low_pw, point.fall_ps)
        if not all(math.isfinite(value) for value in figures):
            raise StudyError(f"L = {point.length_um} um, {point.temp_c} C has a non-finite figure")
        if point.fall_ps <= 0:
            raise StudyError(f"L = {point.length_um} um, {point.temp_c} C has a fall delay "
                             f"of {point.fall_ps} ps")
        table[(point.length_um, point.temp_c)] = point

    lengths = sorted({point.length_um for point in points})
    for length in lengths:
        for temp in temperatures:
            if (length, temp) not in table:
                raise StudyError(f"no figures for L = {length} um at {temp} C")
    if reference not in lengths:
        raise StudyError(f"the reference length {reference} um is not in the sweep")

    candidates = []
    for length in lengths:
        limits = [table[(reference, temp)].fall_ps * (1 + margin) for temp in temperatures]
        delays = [table[(length, temp)].fall_ps for temp in temperatures]
        if all(delay <= limit for delay, limit in zip(delays, limits)):
            candidates.append((table[(length, leakage_temp)].leak_low_pw, length))
    return min(candidates)[1]


# Write the outputs

CSV_HEADER = ["length_um", "temp_c", "fitted", "leak_input_low_pw", "leak_input_high_pw",
              "fall_delay_ps"]


def write_csv(points, path, fitted):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by {COMMAND}, rerun it instead of editing this file\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_HEADER)
        for point in sorted(points, key=lambda point: (point.length_um, point.temp_c)):
            writer.writerow([f"{point.length_um:.2f}", point.temp_c,
                             "yes" if point.length_um in fitted else "no",
                             f"{point.leak_low_pw:.4g}", f"{point.leak_high_pw:.4g}",
                             f"{point.fall_ps:.2f}"])


def read_points(path):
    """Points from a CSV that write_csv wrote."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"study results {path} are missing: run {COMMAND}")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not rows or next(csv.reader(rows[:1])) != CSV_HEADER:
        raise StudyError(f"{path}: the header is not {','.join(CSV_HEADER)}")
    points = []
    for number, row in enumerate(csv.reader(rows[1:]), 2):
        try:
            length, temp, fitted, low, high, fall = row
            points.append(Point(float(length), int(temp), float(low), float(high), float(fall)))
        except ValueError:
            raise StudyError(f"{path}: unreadable row {number}: {','.join(row)}") from None
        if any((point.length_um, point.temp_c) == (points[-1].length_um, points[-1].temp_c)
               for point in points[:-1]):
            raise StudyError(f"{path}: row {number} gives L = {length} um at {temp} C twice")
    if not points:
        raise StudyError(f"{path} holds no points")
    return points


def write_toml(length, path, bench=Bench()):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(
        f"# Generated by {COMMAND}, rerun it instead of editing this file\n"
        f'device = "{DEVICE}"\n'
        f'corner = "{bench.corner}"\n'
        f"length_um = {length:.2f}\n"
        f'rule = "{RULE}"\n')


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    border = "  ".join("=" * width for width in widths)
    lines = [border, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(),
             border]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    lines.append(border)
    return lines


def _paragraph(text):
    # Hold literals and "L = 0.18" together, because a break inside them reads badly
    text = re.sub(r"``[^`]+``", lambda match: match.group(0).replace(" ", "\0"), text)
    text = text.replace(" = ", "\0=\0")
    filled = textwrap.fill(text, width=96, break_long_words=False, break_on_hyphens=False)
    return filled.replace("\0", " ")


def write_doc(points, length, fitted, jobs, wall_s, version, path, bench=Bench()):
    table = {(point.length_um, point.temp_c): point for point in points}
    lengths = sorted({point.length_um for point in points})
    chosen_cold, chosen_hot = table[(length, 25)], table[(length, 125)]
    first_cold, first_hot = table[(REFERENCE_LENGTH, 25)], table[(REFERENCE_LENGTH, 125)]
    fitted_text = ", ".join(f"{edge:.2f}" for edge in fitted)
    high_hot = [table[(sweep_length, 125)].leak_high_pw for sweep_length in lengths]
    high_spread = (max(high_hot) - min(high_hot)) / min(high_hot)
    if high_spread < 0.001:
        high_text = "that figure is the same at every length to within 0.1 %"
    else:
        high_text = f"that figure varies by {high_spread * 100:.1f} % over the sweep"

    rows = []
    for sweep_length in lengths:
        cold, hot = table[(sweep_length, 25)], table[(sweep_length, 125)]
        rows.append([
            f"{sweep_length:.2f}" + (" *" if sweep_length in fitted else ""),
            f"{cold.leak_low_pw:.3f}", f"{cold.leak_high_pw:.2f}",
            f"{hot.leak_low_pw:.1f}", f"{hot.leak_high_pw:.1f}",
            f"{cold.fall_ps:.1f}", f"{hot.fall_ps:.1f}",
        ])

    summary = (
        f"At 125 C with the input low, an inverter with this pull-down leaks "
        f"{chosen_hot.leak_low_pw:.1f} pW against {first_hot.leak_low_pw:.1f} pW at "
        f"L = {REFERENCE_LENGTH:.2f} um. At 25 C the same figures are {chosen_cold.leak_low_pw:.3f} pW "
        f"and {first_cold.leak_low_pw:.3f} pW, and the fall delay is {chosen_cold.fall_ps:.1f} ps "
        f"against {first_cold.fall_ps:.1f} ps.")
    if length in fitted:
        evaluated = models.bin_of(DEVICE, bench.pulldown_w_um, length, bench.corner)
        summary += (
            f" The chosen length is one of the lengths the kit's models were fitted at. It lies on "
            f"a bin edge, and ngspice evaluates it in the lower bin (L = {evaluated.lmin_um:.2f} to "
            f"{evaluated.lmax_um:.2f} um), so a simulator that takes the upper bin at an edge "
            f"will give a slightly different figure.")

    lines = [
        f".. Generated by {COMMAND} --jobs {jobs}. Rerun that command instead of editing this page.",
        "",
        "Pull-down length",
        "================",
        "",
        _paragraph(
            f"Every pull-down in the library is a ``{DEVICE}`` drawn at L = {length:.2f} um. "
            f"The template reads this length from ``calm/data/pulldown.toml``, which "
            f"``{COMMAND}`` writes together with this page."),
        "",
        _paragraph(summary),
        "",
        "Bench",
        "-----",
        "",
        _paragraph(
            f"The bench is an inverter at the {bench.corner} corner and {bench.supply_v} V, "
            f"simulated at 25 C and 125 C with ngspice on the kit's combined model library."),
        "",
        *_table(["Item", "Value"], [
            ["Pull-up", f"``{PULLUP}``, W = {bench.pullup_w_um} um, L = {bench.pullup_l_um} um"],
            ["Pull-down", f"``{DEVICE}``, W = {bench.pulldown_w_um} um, L swept"],
            ["Sweep", f"L = {SWEEP_START_NM / 1000:.2f} to {SWEEP_STOP_NM / 1000:.2f} um "
                      f"in {SWEEP_STEP_NM / 1000:.2f} um steps, and every fitted length"],
            ["Leakage", f"VPWR current times {bench.supply_v} V at the DC operating point"],
            ["gmin", f"{GMIN:g} S, checked against {CHECK_GMIN:g} S"],
            ["Input ramp", f"straight, 0 to {bench.supply_v} V in {bench.ramp_ps:g} ps"],
            ["Load", f"{bench.load_ff:g} fF and the input of one copy of the same inverter"],
            ["Fall delay", "input rising through 50 % to output falling through 50 %"],
        ]),
        "",
        _paragraph(
            "Diffusion areas are left at zero, as in the kit's own inv_1 netlist. They do not "
            "depend on L, so they cannot change the choice. The input is driven from its own "
            "source, so gate current is not counted as supply leakage. A leakage figure is kept "
            f"only if it moves by less than 5 % when gmin is lowered to {CHECK_GMIN:g} S, and a "
            "length that no model bin holds stops the run."),
        "",
        "Rule",
        "----",
        "",
        _paragraph(f"The pull-down length is {RULE}."),
        "",
        _paragraph(
            "With the input low, the off pull-down carries the leakage, so this is the figure "
            "that the pull-down length controls, and it is largest at 125 C. With the input high "
            f"the off pull-up carries it, and at 125 C {high_text}."),
        "",
        "Results",
        "-------",
        "",
        _paragraph(
            f"Lengths marked * are the lengths the kit's models were fitted at ({fitted_text} um). "
            "They are the edges of the model bins, and leakage can turn there because each bin "
            "has its own parameters. Low and high name the input state."),
        "",
        *_table(["L (um)", "Low 25 C (pW)", "High 25 C (pW)", "Low 125 C (pW)",
                 "High 125 C (pW)", "Fall 25 C (ps)", "Fall 125 C (ps)"], rows),
        "",
        "Run",
        "---",
        "",
        _paragraph(
            f"You can rerun the study with ``{COMMAND} --jobs N``, which runs N ngspice sessions "
            f"at a time, one thread each. Each session steps through its lengths with "
            f"``alterparam`` and ``reset``. The last run used {jobs} jobs and {version}, took "
            f"{wall_s:.0f} s of wall time, and wrote every point to ``calm/data/pulldown.csv``, "
            f"from which a unit test checks the choice."),
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# Run the study

def ngspice_version():
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    output = subprocess.run([program, "-v"], capture_output=True, text=True, timeout=60).stdout
    match = re.search(r"ngspice-\S+", output)
    if not match:
        raise StudyError("could not read the ngspice version")
    return match.group(0)


def plan_sessions(lengths, temperatures, jobs):
    chunks = max(1, jobs // len(temperatures))
    return [(temp, lengths[start::chunks]) for temp in temperatures for start in range(chunks)
            if lengths[start::chunks]]


def run_study(jobs, run_folder=RUN_FOLDER, bench=Bench()):
    fitted = fitted_lengths(pdk.spice_lib(), bench.pulldown_w_um,
                            SWEEP_START_NM / 1000, SWEEP_STOP_NM / 1000, bench.corner)
    lengths = sweep_lengths(fitted)
    print(f"pulldown: fitted lengths {', '.join(f'{edge:.2f}' for edge in fitted)} um")
    print(f"pulldown: {len(lengths)} lengths at {', '.join(f'{temp} C' for temp in TEMPERATURES)}")

    # Clear the previous run so every session starts in an empty folder
    if run_folder.exists():
        shutil.rmtree(run_folder)

    sessions = plan_sessions(lengths, TEMPERATURES, jobs)

    def work(number, temp, chunk):
        started = time.monotonic()
        points = run_session(chunk, temp, run_folder / f"session_{number}_{temp}C", bench)
        print(f"pulldown: session {number} ({temp} C, {len(chunk)} lengths) "
              f"done in {time.monotonic() - started:.1f} s", flush=True)
        return points

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(work, number, temp, chunk)
                   for number, (temp, chunk) in enumerate(sessions)]
        points = [point for future in futures for point in future.result()]
    return points, fitted


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Pull-down length study")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice sessions at a time")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    try:
        version = ngspice_version()
        points, fitted = run_study(arguments.jobs)
        length = choose_length(points)
    except (SpiceError, StudyError, pdk.PdkError) as error:
        print(f"pulldown: {error}", file=sys.stderr)
        return 1
    wall_s = time.monotonic() - started

    write_csv(points, CSV_PATH, fitted)
    write_toml(length, TOML_PATH)
    write_doc(points, length, fitted, arguments.jobs, wall_s, version, DOC_PATH)
    print(f"pulldown: chosen L = {length:.2f} um in {wall_s:.0f} s")
    print(f"pulldown: wrote {CSV_PATH.relative_to(ROOT)}, {TOML_PATH.relative_to(ROOT)}, "
          f"{DOC_PATH.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
