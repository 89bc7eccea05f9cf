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


def test_readme_antenna_table_matches_the_views():
    import re

    from calm.pdk import kit_file

    kit = kit_file("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    readme = (ROOT / "README.md").read_text().split("## Antenna areas", 1)[1].split("\n## ", 1)[0]
    rows = [line.split("|")[1:-1] for line in readme.splitlines() if re.match(r"\| (inv|mux|einvp|conb)", line)]
    assert len(rows) == 9, "the antenna table has lost a row"

    def figures(text, macro, pin):
        body = re.search(rf"^MACRO {macro}$(.*?)^END {macro}$", text, re.M | re.S).group(1)
        pin_body = re.search(rf"^  PIN {re.escape(pin)}$(.*?)^  END {re.escape(pin)}$", body, re.M | re.S).group(1)
        found = {kind: float(value) for kind, value in re.findall(r"ANTENNA(GATE|DIFF)AREA (\S+) ;", pin_body)}
        return found.get("GATE"), found.get("DIFF")

    def close(found, written):
        if found is None or not written:
            return found is None and not written
        return abs(found - float(written)) <= 5.1e-5

    for cell, pins, gate, diff, theirs in ([field.strip() for field in row] for row in rows):
        lef = (ROOT / "lef" / f"calm_sc12t__{cell}.lef").read_text()
        for pin in pins.split(", "):
            ours = figures(lef, f"calm_sc12t__{cell}", pin)
            print(f"{cell} {pin}: README {gate or '-'} {diff or '-'}, LEF {ours}, kit {theirs}")
            assert close(ours[0], gate) and close(ours[1], diff), (cell, pin)
            kit_gate, kit_diff = figures(kit, f"sky130_fd_sc_hd__{cell}", pin)
            kind, _, value = theirs.partition(" ")
            assert kind in ("gate", "diffusion", "none"), theirs
            assert close(kit_gate, value if kind == "gate" else "") and close(kit_diff, value if kind == "diffusion" else "")
