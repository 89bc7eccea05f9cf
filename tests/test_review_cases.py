"""Review cases"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted(path.parent.name for path in (ROOT / "tests" / "cases" / "review").glob("*/run.sh"))


def test_every_review_case_is_run():
    assert CASES == ["bin_edge", "conb_settle", "edge_contact", "outside_root", "plain_pfet", "row_stack"]


@pytest.mark.parametrize("case", CASES)
def test_review_finding_stays_fixed(case):
    environment = dict(os.environ, BIN=str(Path(sys.executable).parent))
    result = subprocess.run(["bash", str(ROOT / "tests" / "cases" / "review" / case / "run.sh")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0, f"review case {case} exited {result.returncode}"
