"""README build and test times against the run they describe"""

import re
import subprocess
import sys
from pathlib import Path

root = Path(sys.argv[1]).resolve()
WORDS = {"six": 6, "seven": 7, "eight": 8, "nine": 9, "ten": 10, "eleven": 11, "twelve": 12, "thirteen": 13}


class Unjudged(Exception):
    pass


def collected(*arguments):
    """The count pytest selects, as the stage of scripts/test.sh selects it."""
    ran = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--collect-only",
                          *arguments], cwd=root, capture_output=True, text=True)
    found = re.search(r"^(\d+)(?:/\d+)? tests? collected", ran.stdout, re.M)
    if not found:
        raise Unjudged(f"pytest collected nothing for {' '.join(arguments)}: {ran.stdout[-300:]}{ran.stderr[-300:]}")
    return int(found.group(1))


def count(said):
    if said is None:
        return None
    return WORDS.get(said.lower()) if not said[0].isdigit() else int(said.replace(",", ""))


def main():
    readme = (root / "README.md").read_text()
    script = (root / "scripts" / "test.sh").read_text()
    config = (root / "signoff" / "calm.toml").read_text()

    # Read the stage rows of the README's table
    start = readme.find("## Build and test times")
    if start < 0:
        raise Unjudged("the README has no Build and test times section")
    section = readme[start:].splitlines()
    cells = [line.split("|")[1].strip() for line in section if line.startswith("| ") and " s |" in line]
    if not cells:
        raise Unjudged("the times table has no rows")
    print(f"README table: {len(cells)} rows")

    def row(name):
        return next((cell for cell in cells if cell.replace("`", "").startswith(name)), None)

    faults = []

    # Compare each count the table states with what the scripts run now
    unit = collected("-k", "not review_finding")
    review = collected("-k", "review_finding_stays_fixed", "tests/test_review_cases.py")
    planted = len(re.findall(r"^\[\[fault\]\]", config, re.M))
    for name, now, pattern in (("unit tests", unit, r"(\d[\d,]*) tests"), ("review cases", review, r"(\d+) cases"),
                               ("signoff run", planted, r"the (\w+) planted faults")):
        found = re.search(pattern, row(name) or "")
        said = found.group(1) if found else None
        print(f"  {name}: the README says {said or 'no count'}, the scripts run {now} now")
        if said is not None and count(said) != now:
            faults.append(f"{name}: README {said}, now {now}")

    # Check that the review cases' wording follows the script
    body = script[script.find("review_cases()"):script.find('stage "review cases"')]
    parallel = "xargs -P" in body
    review_row = row("review cases") or ""
    print(f"  review cases: scripts/test.sh runs them {'side by side' if parallel else 'one after another'}; "
          f"the README row says '{review_row}'")
    if parallel and "one after another" in review_row:
        faults.append("review cases: the README says one after another, the script runs them side by side")

    # Check that the table has a 2-core and an 8-core run
    header = next((line for line in section if line.startswith("| Stage")), "")
    print(f"  table header: '{header}'")
    faults += [f"no {cores} column" for cores in ("8 cores", "2 cores") if cores not in header]

    # Check that every stage of the script has a row
    stages = re.findall(r'^stage "([^"]+)"', script, re.M)
    missing = [stage for stage in stages if row(stage) is None]
    print(f"  stages of scripts/test.sh: {', '.join(stages)}")
    if missing:
        faults.append(f"stages without a row: {', '.join(missing)}")

    print("faults: " + ("; ".join(faults) if faults else "none"))
    return 1 if faults else 0


# Read a crash as no verdict, never as the fault
try:
    code = main()
except Exception as error:
    print(f"cannot judge: {error!r}")
    code = 2
sys.exit(code)
