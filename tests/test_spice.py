"""ngspice runner tests"""

import math
import os
import stat
import time
from pathlib import Path

import pytest

from calm import pdk, spice
from calm.spice import GMIN, SpiceError, analyses, leakage_checked, parse_output, run_deck, time_limit

CASES = Path(__file__).parent / "cases" / "spice"


def case(name, **values):
    text = (CASES / name).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    return text


def fake_ngspice(folder, body):
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return folder


# gmin check

@pytest.mark.parametrize("at_1e15, at_1e16", [
    (100.0, 104.99),
    (100.0, 95.01),
    (100.0, 104.0),
    (104.0, 100.0),
])
def test_leakage_within_five_percent_is_kept(at_1e15, at_1e16):
    print(f"gmin check {at_1e15} against {at_1e16}")
    assert leakage_checked(at_1e15, at_1e16) == at_1e15


@pytest.mark.parametrize("at_1e15, at_1e16", [
    (100.0, 105.01),
    (100.0, 94.99),
    (100.0, 105.0),
    (100.0, 106.0),
    (106.0, 100.0),
    (100.0, 200.0),
    (200.0, 100.0),
    (0.0, 0.0),
    (math.nan, 100.0),
    (100.0, math.nan),
])
def test_leakage_that_moves_with_gmin_is_refused(at_1e15, at_1e16):
    print(f"gmin check {at_1e15} against {at_1e16}")
    with pytest.raises(SpiceError, match="depends on gmin"):
        leakage_checked(at_1e15, at_1e16)


def test_gmin_is_the_project_value():
    assert GMIN == 1e-15


# Output parsing

def test_parse_output_reads_results():
    text = "Circuit: * probe\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" \
           "leak = 2.25e-13\nfall_0              =  4.59e-11 targ=  1.96e-10 trig=  1.50e-10\n"
    assert parse_output(text) == {"leak": 2.25e-13, "fall_0": 4.59e-11}


@pytest.mark.parametrize("line", ["leak = 2.2x5e-13", "leak = nan", "leak = inf", "leak = "])
def test_parse_output_refuses_garbled_line(line):
    print(f"parsing {line!r}")
    with pytest.raises(SpiceError):
        parse_output(f"other = 1.0\n{line}\n")


@pytest.mark.parametrize("line", [
    "Error: circuit not parsed.",
    "could not find a valid modelname",
    "Warning from checkvalid: vector leak is not available or has zero length.",
    "Error: no such vector leak",
    " meas tran fall_0 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-25: trouble with node y",
])
def test_parse_output_voids_run(line):
    print(f"parsing {line!r}")
    with pytest.raises(SpiceError, match="void"):
        parse_output(f"leak = 1.0e-12\n{line}\n")


def test_parse_output_refuses_two_values_for_one_name():
    with pytest.raises(SpiceError, match="twice"):
        parse_output("leak = 1.0e-12\nleak = 2.0e-12\n")


# Runs without kit models

def test_run_deck_returns_printed_results(tmp_path):
    results = run_deck(case("results.spice"), tmp_path / "run")
    print(f"results {results}")
    assert results["current"] == pytest.approx(1.8e-6)
    assert results["power"] == pytest.approx(3.24e-6)
    deck = (tmp_path / "run" / "deck.spice").read_text()
    assert "set num_threads=1" in deck


def test_run_deck_refuses_garbled_result(tmp_path):
    with pytest.raises(SpiceError, match="garbled"):
        run_deck(case("garbled_result.spice"), tmp_path / "run")


def test_run_deck_refuses_failed_measure(tmp_path):
    with pytest.raises(SpiceError, match="failed"):
        run_deck(case("swapped_edge.spice"), tmp_path / "run")


def test_run_deck_times_out_without_results(tmp_path):
    started = time.monotonic()
    with pytest.raises(SpiceError, match="timed out"):
        run_deck(case("endless.spice"), tmp_path / "run", timeout_s=2)
    print(f"time-out took {time.monotonic() - started:.1f} s")
    assert time.monotonic() - started < 20


def test_run_deck_needs_its_own_folder(tmp_path):
    folder = tmp_path / "run"
    run_deck(case("results.spice"), folder)
    with pytest.raises(SpiceError, match="not empty"):
        run_deck(case("results.spice"), folder)


def test_run_deck_needs_a_control_block(tmp_path):
    with pytest.raises(SpiceError, match="control"):
        run_deck("* no control\nR1 a 0 1k\n.end\n", tmp_path / "run")


def test_run_deck_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="not on PATH"):
        run_deck(case("results.spice"), tmp_path / "run")


def test_run_deck_refuses_non_zero_exit(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path / "bin", "echo 'leak = 1.0e-12'\nexit 3")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SpiceError, match="status 3"):
        run_deck(case("results.spice"), tmp_path / "run")


def test_run_deck_kills_a_hung_program(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path / "bin", "echo 'leak = 1.0e-12'\nsleep 60 &\nwait")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    started = time.monotonic()
    with pytest.raises(SpiceError, match="timed out"):
        run_deck(case("results.spice"), tmp_path / "run", timeout_s=1)
    assert time.monotonic() - started < 20


# Watchdog

def control(*lines):
    return "* watchdog deck\nR1 a 0 1k\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"


@pytest.mark.parametrize("lines, count", [
    ([], 0),
    (["op"], 1),
    (["tran 1p 1n", "alter R1 = 2k", "tran 1p 1n", "op"], 3),
    (["foreach value 1 2 3", "  alter R1 = $value", "  op", "end"], 3),
    (["repeat 4", "  op", "  tran 1p 1n", "end"], 8),
    (["foreach value 1 2", "  repeat 3", "    op", "  end", "  ac lin 1 1meg 1meg", "end", "op"], 9),
    (["if 1", "  op", "end"], 1),
    (["while count >= 0", "  let count = count + 1", "end"], 0),
    (["* op in a comment", "meas tran d trig v(a) val=0.5 rise=1 targ v(a) val=0.5 fall=1", "option gmin=1e-15"], 0),
])
def test_analyses_are_counted(lines, count):
    print(f"{lines}: {count} analyses")
    assert analyses(control(*lines)) == count


def test_time_limit_grows_with_the_analyses():
    one, reckoned_one = time_limit(control("tran 1p 1n"))
    many, reckoned_many = time_limit(control(*["tran 1p 1n"] * 49))
    print(reckoned_one, "|", reckoned_many)
    assert one == spice.FLOOR_S + spice.ANALYSIS_S
    assert many == spice.FLOOR_S + 49 * spice.ANALYSIS_S
    assert reckoned_many.endswith("for each of 49 analyses")


@pytest.mark.parametrize("lines, message", [
    (["while count >= 0", "  op", "end"], "in 'while count >= 0', which it does not count"),
    (["dowhile count < 3", "  tran 1p 1n", "end"], "in 'dowhile count < 3'"),
    (["repeat", "  op", "end"], "in 'repeat'"),
    (["foreach value 1 2", "  op"], "leaves 'foreach value 1 2' without an end"),
])
def test_time_limit_refuses_a_deck_it_cannot_count(lines, message):
    with pytest.raises(SpiceError, match=message):
        time_limit(control(*lines))


def test_run_deck_time_out_names_its_limit_and_log(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path / "bin", "sleep 30")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "FLOOR_S", 0.5)
    monkeypatch.setattr(spice, "ANALYSIS_S", 0.25)
    started = time.monotonic()
    with pytest.raises(SpiceError) as error:
        run_deck(control("op", "tran 1p 1n"), tmp_path / "run")
    print(error.value)
    assert str(error.value) == (f"ngspice timed out after 1 s (0.5 s and 0.25 s for each of 2 analyses),"
                                f" see {tmp_path / 'run' / 'ngspice.out'}")
    assert (tmp_path / "run" / "ngspice.out").is_file()
    assert time.monotonic() - started < 20


# Runs with kit models

def test_run_deck_refuses_length_without_model_bin(tmp_path):
    text = case("invalid_length.spice", SPICE_LIB=pdk.spice_lib())
    with pytest.raises(SpiceError, match="could not find a valid modelname"):
        run_deck(text, tmp_path / "run")
