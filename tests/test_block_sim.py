"""alu8_sel Icarus check tests"""

import os
import re
import subprocess
import sys
import time
import types
from pathlib import Path

import pytest

from calm import cli
from calm.block import netlist, sim
from calm.block.sim import SimError, verdict

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "alu8_sel_opcode.patch"
INSTANCE = re.compile(r"^\s*calm_sc12t__(\w+) \w+ \(", re.MULTILINE)
RESULTS = re.compile(r"expected R ([01xz]{8}) got R ([01xz]{8})$")


def generated(folder, old=None, new=None):
    """A fresh alu8_sel netlist in a folder, with one text replaced."""
    text = netlist.generate().text()
    if old is not None:
        assert text.count(old) == 1, f"'{old}' is not once in the netlist"
        text = text.replace(old, new)
        print(f"netlist edit: {old} -> {new}")
    path = folder / "alu8_sel.v"
    path.write_text(text)
    return path


def results(message):
    """Expected and got R of a FAIL line, bit 7 first."""
    found = RESULTS.search(message)
    assert found, f"no results in '{message}'"
    return found.groups()


def failure(path, folder, **options):
    with pytest.raises(SimError) as caught:
        sim.run(path, folder / "sim", **options)
    print(f"sim error: {caught.value}")
    return str(caught.value)


def test_committed_netlist_is_a_fresh_generation():
    assert netlist.COMMITTED.read_text() == netlist.generate().text(), "run make block-netlist"


def test_netlist_uses_every_row_cell_and_leaves_the_tap_to_openroad():
    counts = {}
    for cell in INSTANCE.findall(netlist.generate().text()):
        counts[cell] = counts.get(cell, 0) + 1
    print(f"instances: {counts}")
    assert counts == {"conb_1": 2, "mux2_1": 37, "inv_1": 64, "einvp_1": 64}


def test_sim_passes_on_generated_netlist(tmp_path):
    assert sim.run(generated(tmp_path), tmp_path / "sim") == 2048


def test_opcode_fault_fails_naming_the_opcode(tmp_path):
    copy = tmp_path / "flow" / "alu8_sel.v"
    copy.parent.mkdir()
    copy.write_text(netlist.COMMITTED.read_text())
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], check=True)
    message = failure(copy, tmp_path)
    assert re.match(r"FAIL op 01[01] (AND|OR) ", message)
    assert "expected R" in message and "got R" in message


def test_two_enabled_drivers_give_x(tmp_path):
    path = generated(tmp_path, "drv_and0 (.A(and_n0), .TE(en_and)", "drv_and0 (.A(and_n0), .TE(one_dec)")
    message = failure(path, tmp_path)
    assert message.startswith("FAIL op ")
    expected, got = results(message)
    assert got == expected[:7] + "x"


def test_never_enabled_drivers_give_z(tmp_path):
    path = generated(tmp_path, "drv_sum3 (.A(sum_n3), .TE(en_sum)", "drv_sum3 (.A(sum_n3), .TE(zero_dec)")
    message = failure(path, tmp_path)
    assert message.startswith("FAIL op 000 SUM ")
    expected, got = results(message)
    assert got == expected[:4] + "z" + expected[5:]


def test_compile_error_is_quoted(tmp_path):
    path = generated(tmp_path, "wire one_dec;", "wire one_dec")
    message = failure(path, tmp_path)
    assert message.startswith("iverilog failed: ") and "alu8_sel.v:" in message and "error" in message


def test_implicit_net_warning_fails(tmp_path):
    path = generated(tmp_path, "drv_sum0 (.A(sum_n0)", "drv_sum0 (.A(sum_m0)")
    message = failure(path, tmp_path)
    assert "iverilog warned" in message and "sum_m0" in message


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert "iverilog is not on PATH" in failure(generated(tmp_path), tmp_path)


def test_missing_vvp_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").symlink_to(sim.shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tools))
    assert "vvp is not on PATH" in failure(generated(tmp_path), tmp_path)


def test_time_out_fails(tmp_path):
    assert "timed out" in failure(generated(tmp_path), tmp_path, timeout=0.001)


def test_time_out_names_the_tool_its_limit_and_log(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("iverilog", "vvp"):
        (tools / tool).write_text("#!/bin/sh\necho started\nexec sleep 30\n")
        (tools / tool).chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(sim, "FLOOR_S", 0.5)
    monkeypatch.setattr(sim, "VECTOR_S", 0.0005)
    started = time.monotonic()
    message = failure(generated(tmp_path), tmp_path)
    log = tmp_path / "sim" / "iverilog.log"
    assert message == f"iverilog timed out after 1.524 s (0.5 s and 0.5 ms for each of 2048 vectors), see {log}"
    assert log.read_text() == "started\n"
    assert time.monotonic() - started < 20


def test_time_limit_grows_with_the_vectors():
    print(sim.time_limit(256), sim.time_limit())
    assert sim.time_limit(256)[0] == sim.FLOOR_S + 256 * sim.VECTOR_S
    assert sim.time_limit()[0] == sim.FLOOR_S + sim.VECTORS * sim.VECTOR_S
    assert sim.time_limit()[1].endswith(f"for each of {sim.VECTORS} vectors")


def test_missing_netlist_fails(tmp_path):
    assert "no netlist" in failure(tmp_path / "absent.v", tmp_path)


@pytest.mark.parametrize("output, returncode, quoted", [
    ("", 0, "no PASS or FAIL line"),
    ("alu8_sel_tb.v:70: $finish called at 0 (1ps)\n", 0, "no PASS or FAIL line"),
    ("PASS 2047 vectors\n", 0, "compared 2047 vectors, expected 2048"),
    ("PASS 2049 vectors\n", 0, "compared 2049 vectors, expected 2048"),
    ("PASS vectors\n", 0, "unreadable PASS lines"),
    ("PASS 2048 vectors\nPASS 2048 vectors\n", 0, "unreadable PASS lines"),
    ("PASS 2048 vectors\n", 1, "vvp exited 1 after 2048 vectors"),
    ("FAIL op 010 AND vector 2: expected R 00000001 got R 00000011\nFATAL: tb.v:60:\n", 1,
     "FAIL op 010 AND vector 2: expected R 00000001 got R 00000011"),
    ("PASS 2048 vectors\nFAIL op 111 LT vector 7: expected R 0 got R 1\n", 0, "FAIL op 111 LT"),
])
def test_garbled_vvp_output_fails(output, returncode, quoted):
    with pytest.raises(SimError, match=re.escape(quoted)):
        verdict(output, returncode)


def test_vvp_output_passes():
    assert verdict("PASS 2048 vectors\nalu8_sel_tb.v:70: $finish called at 20480000 (1ps)\n") == 2048


def test_cli_sim_only_passes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["block", "alu8_sel", "--sim-only"]) == 0
    assert (tmp_path / "build" / "block" / "alu8_sel" / "alu8_sel.v").read_text() == netlist.generate().text()


def test_cli_reports_a_failed_check(tmp_path, monkeypatch, capsys):
    path = generated(tmp_path, "drv_sum3 (.A(sum_n3), .TE(en_sum)", "drv_sum3 (.A(sum_n3), .TE(zero_dec)")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["block", "alu8_sel", "--sim-only", "--netlist", str(path)]) == 1
    assert capsys.readouterr().err.startswith("calm block: FAIL op 000 SUM ")


@pytest.mark.parametrize("arguments, message", [
    (["block", "nokit", "--sim-only"], "no block 'nokit': CALM has alu8_sel"),
    (["block", "alu8_sel", "--sim-only", "--netlist", "absent.v"], "no netlist absent.v"),
])
def test_cli_usage_errors(arguments, message, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(arguments) == 2
    assert message in capsys.readouterr().err


def test_cli_runs_the_flow_after_the_check(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(cli.flow, "run", lambda path, folder: calls.append((path, folder)))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["block", "alu8_sel", "--no-signoff"]) == 0
    folder = Path("build") / "block" / "alu8_sel"
    assert calls == [(folder / "alu8_sel.v", folder)]


def test_cli_reports_a_failed_flow(tmp_path, monkeypatch, capsys):
    def fail(path, folder):
        raise cli.flow.FlowError("the detailed router left 3 violations")
    monkeypatch.setattr(cli.flow, "run", fail)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["block", "alu8_sel"]) == 1
    assert "calm block: the detailed router left 3 violations" in capsys.readouterr().err
