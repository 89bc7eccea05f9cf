"""Generated pages"""

from pathlib import Path

from calm import template_doc

ROOT = Path(__file__).resolve().parents[1]


def test_template_page_matches_generator():
    committed = (ROOT / "doc" / "template.rst").read_text()
    assert committed == template_doc.text(), "doc/template.rst is stale: run python -m calm.template_doc"


def test_pulldown_page_names_its_command():
    first = (ROOT / "doc" / "pulldown_length.rst").read_text().splitlines()[0]
    assert "python -m calm.study.pulldown" in first


def test_review_names_real_tests():
    import re

    # Read the last column of each table, which names what covers the finding
    covering = [line.split("|")[-2] for line in (ROOT / "doc" / "design_review.rst").read_text().splitlines()
                if line.startswith("|")]
    named = set(re.findall(r"``(test_\w+)``", " ".join(covering)))
    defined = set()
    for path in (ROOT / "tests").glob("test_*.py"):
        defined |= set(re.findall(r"^def (test_\w+)", path.read_text(), re.M))
    missing = sorted(named - defined)
    print(f"{len(named)} tests named in the design review")
    assert not missing, f"doc/design_review.rst names tests that do not exist: {', '.join(missing)}"
