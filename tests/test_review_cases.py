"""Review cases"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted(str(path.parent.relative_to(ROOT / "tests" / "cases"))
               for folder in ("review", "review2", "review3", "review4", "review5", "review15")
               for path in (ROOT / "tests" / "cases" / folder).glob("*/run.sh"))

# Findings still open, each with its pending row
MISSES = {
    "review3/hvt_fault_leakage": "the hvt fault's arcs entry is caught through delays and slews only; "
                                 "its leakage moves 0.9 % (gap:fault:mux2_1_hvt_leakage)",
    "review4/drawn_delay": "the drawn mux2_1's S rise, X rise arc is 1.85 times the kit cell's on the study's "
                           "own bench, past its 1.5 bound (gap:mux2_1:drawn_delay)",
    "review5/supply_pins_by_name": "signoff's routed LVS passes alu8_sel with its supply rails joined only by "
                                   "pins of one name (gap:routed:supply_pins_by_name)",
}


def test_every_review_case_is_run():
    assert CASES == ["review/bin_edge", "review/conb_settle", "review/edge_contact", "review/outside_root",
                     "review/plain_pfet", "review/row_stack", "review15/antenna_run_record",
                     "review15/lvs_cut_fault", "review15/pending_ratio_unheld", "review15/unrouted_net_refused",
                     "review2/diffusion_estimate", "review2/refused_tie",
                     "review2/router_notch", "review3/energy_tail", "review3/hidden_power",
                     "review3/hvt_fault_leakage", "review3/spec_extract_clash", "review4/design_review_rows",
                     "review4/doc_leak_table", "review4/drawn_delay", "review4/hvt_gap_figures",
                     "review4/negative_bound", "review4/supply_range", "review5/block_bad_settings",
                     "review5/block_outside_root", "review5/block_run_record", "review5/merge_unread_lef",
                     "review5/supply_pins_by_name", "review5/unwired_block_checks"]


def run_case(case):
    environment = dict(os.environ, BIN=str(Path(sys.executable).parent))
    result = subprocess.run(["bash", str(ROOT / "tests" / "cases" / case / "run.sh")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0, f"review case {case} exited {result.returncode}"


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
