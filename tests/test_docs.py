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
