"""Review cases"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted(str(path.parent.relative_to(ROOT / "tests" / "cases"))
               for folder in ("review", "review2") for path in (ROOT / "tests" / "cases" / folder).glob("*/run.sh"))


def test_every_review_case_is_run():
    assert CASES == ["review/bin_edge", "review/conb_settle", "review/edge_contact", "review/outside_root",
                     "review/plain_pfet", "review/row_stack", "review2/diffusion_estimate", "review2/refused_tie",
                     "review2/router_notch"]


@pytest.mark.parametrize("case", CASES)
def test_review_finding_stays_fixed(case):
    environment = dict(os.environ, BIN=str(Path(sys.executable).parent))
    result = subprocess.run(["bash", str(ROOT / "tests" / "cases" / case / "run.sh")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0, f"review case {case} exited {result.returncode}"
