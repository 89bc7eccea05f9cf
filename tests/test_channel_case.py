"""Channel track case through signoff's DRC and LVS"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "channel_tracks"


def test_contacts_on_all_three_tracks_pass_drc_and_lvs():
    # Draw the case cell and the tap cell
    spec = importlib.util.spec_from_file_location("channel_case", CASE / "draw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    out = ROOT / "build" / "cases" / "channel_tracks"
    shutil.rmtree(out, ignore_errors=True)
    module.main(out)

    # Run signoff's DRC and LVS on it alone
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "run", str(CASE.relative_to(ROOT) / "case.toml"), "--only", "drc,lvs"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    lines = result.stdout.splitlines()
    for check in ("drc", "lvs"):
        assert any(line.startswith(f"PASS  {check} ") for line in lines), result.stdout + result.stderr
    assert lines[-1].startswith("SIGNOFF PARTIAL"), lines[-1]
