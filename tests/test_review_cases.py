"""Review cases"""

import os
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted(str(path.parent.relative_to(ROOT / "tests" / "cases"))
               for folder in ("review", "review2", "review3", "review4", "review5", "review15", "review16", "review21")
               for path in (ROOT / "tests" / "cases" / folder).glob("*/run.sh"))

# Findings still open, each with its pending row
MISSES = {
    "review3/hvt_fault_leakage": "the hvt fault's arcs entry is caught through delays and slews only; "
                                 "its leakage moves 0.9 % (gap:fault:mux2_1_hvt_leakage)",
    "review4/drawn_delay": "the drawn mux2_1's S rise, X rise arc is 1.87 times the kit cell's on the study's "
                           "own bench, past its 1.5 bound (gap:mux2_1:drawn_delay)",
    "review5/supply_pins_by_name": "signoff's routed LVS passes alu8_sel with its supply rails joined only by "
                                   "pins of one name (gap:routed:supply_pins_by_name)",
    "review16/study_diffusion_apart": "the leakage study gives an einvp_1 candidate that draws only apart the one "
                                      "island's diffusion, up to 47.6 % off signoff extract (gap:study:drawn_diffusion)",
    "review21/einvp_bus": "a disabled einvp_1 loads the bus by its A level and the edge, which Z's one capacitance "
                          "cannot say, so OpenSTA reads the bus -10.5 % to +41.6 % off (gap:paths:einvp_bus)",
}

# Watchdog for each case. The slowest case takes about 80 s, on 8 cores or on 2 with the cases
# side by side, so 900 s leaves a margin of ten times and still stops a hung case well inside
# the CI budget.
CASE_LIMIT_S = 900


def test_every_review_case_is_run():
    assert CASES == ["review/bin_edge", "review/conb_settle", "review/edge_contact", "review/outside_root",
                     "review/plain_pfet", "review/row_stack", "review15/antenna_run_record",
                     "review15/lvs_cut_fault", "review15/pending_ratio_unheld", "review15/unrouted_net_refused",
                     "review16/built_order_diffusion", "review16/einvp_enable_order",
                     "review16/einvp_sizing_draws", "review16/jumper_reason", "review16/study_diffusion_apart",
                     "review2/diffusion_estimate", "review2/refused_tie",
                     "review2/router_notch", "review21/einvp_bus", "review21/einvp_power",
                     "review21/readme_times", "review21/whole_paths_doc", "review3/energy_tail", "review3/hidden_power",
                     "review3/hvt_fault_leakage", "review3/spec_extract_clash", "review4/design_review_rows",
                     "review4/doc_leak_table", "review4/drawn_delay", "review4/hvt_gap_figures",
                     "review4/negative_bound", "review4/supply_range", "review5/block_bad_settings",
                     "review5/block_outside_root", "review5/block_run_record", "review5/merge_unread_lef",
                     "review5/supply_pins_by_name", "review5/unwired_block_checks"]


def copy_project(folder, root=ROOT):
    """Copy the checkout without its build, and link its venv and history, which cases read."""
    shutil.copytree(root, folder, symlinks=True,
                    ignore=lambda where, names: [name for name in names
                                                 if Path(where) == root and name in (".git", ".venv", "build")])
    for name in (".venv", ".git"):
        if (root / name).exists():
            (folder / name).symlink_to(root / name)


def case_environment(copy):
    """The venv's tools, with the copy's own package ahead of the editable install."""
    return dict(os.environ, BIN=str(Path(sys.executable).parent), PYTHONPATH=str(copy))


def run_script(name, script, copy, limit_s=CASE_LIMIT_S):
    """Run a case's script in its copy and return its exit code, stopping all it started past the limit."""
    process = subprocess.Popen(["bash", str(script)], cwd=copy, env=case_environment(copy),
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=limit_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        try:
            output, _ = process.communicate(timeout=10)
        except subprocess.TimeoutExpired:
            output = "(no output: a tool the case started still holds it)"
        print(output)
        pytest.fail(f"review case {name} ran past {limit_s:g} s, the limit for every case, and was stopped;"
                    f" its output up to then is in the captured stdout", pytrace=False)
    print(output)
    return process.returncode


def run_case(case):
    # Run each case in its own copy, so that cases can run side by side without sharing build/
    with tempfile.TemporaryDirectory(prefix=f"review_{case.replace('/', '_')}.") as folder:
        copy = Path(folder) / "project"
        copy_project(copy)
        print(f"review case {case} in {copy}, CALM_JOBS={os.environ.get('CALM_JOBS', 'unset')}")
        code = run_script(case, copy / "tests" / "cases" / case / "run.sh", copy)
    assert code == 0, f"review case {case} exited {code}"


def test_a_case_copy_leaves_out_the_build(tmp_path):
    root = tmp_path / "checkout"
    for path in ("calm/spice.py", "build/gds/cell.gds", ".venv/bin/python", ".git/HEAD", "tests/build/keep.txt"):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(path)
    copy = tmp_path / "copy"
    copy_project(copy, root)
    assert (copy / "calm" / "spice.py").read_text() == "calm/spice.py"
    assert (copy / "tests" / "build" / "keep.txt").is_file()
    assert not (copy / "build").exists()
    for name in (".venv", ".git"):
        assert (copy / name).is_symlink() and (copy / name).resolve() == (root / name).resolve()


def test_a_case_imports_its_own_copy(tmp_path, capsys):
    copy = tmp_path / "project"
    copy_project(copy)
    (copy / "where").mkdir()
    (copy / "where" / "where.py").write_text("import calm\nprint(calm.__file__)\n")
    script = copy / "where" / "run.sh"
    script.write_text('"$BIN/python" where/where.py\n')
    assert run_script("where", script, copy) == 0
    found = capsys.readouterr().out.strip()
    print(found)
    assert Path(found) == copy / "calm" / "__init__.py"


def test_a_case_past_its_limit_is_stopped(tmp_path, capsys):
    script = tmp_path / "hang.sh"
    script.write_text("echo started\nsleep 30 &\nwait\n")
    with pytest.raises(pytest.fail.Exception) as error:
        run_script("review9/hang", script, tmp_path, limit_s=0.5)
    assert str(error.value) == ("review case review9/hang ran past 0.5 s, the limit for every case, and was"
                                " stopped; its output up to then is in the captured stdout")
    assert capsys.readouterr().out == "started\n\n"


@pytest.mark.parametrize("case", [case for case in CASES if case not in MISSES])
def test_review_finding_stays_fixed(case):
    run_case(case)


@pytest.mark.miss
@pytest.mark.parametrize("case", sorted(MISSES))
def test_review_finding_still_open(case):
    # Fail only on a crash or an undecided case, which exits 2
    with pytest.raises(AssertionError, match=r"exited 1\n"):
        run_case(case)
    pytest.xfail(MISSES[case])
