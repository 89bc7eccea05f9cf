"""Block antenna check"""

import shutil
import subprocess
from pathlib import Path

import pytest

from calm.block import antennas
from calm.block.antennas import AntennaReportError
from calm.pdk import kit_file

ROOT = Path(__file__).resolve().parents[1]
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# Two instances of a one-input cell, one net to each input and one from the first output
LEF = """MACRO case_inv
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.267000 ;
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.696300 ;
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.437250 ;
  END Y
END case_inv
"""

DEF = """VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
    - u0 case_inv + PLACED ( 0 0 ) N ;
    - u1 case_inv + PLACED ( 2000 0 ) N ;
END COMPONENTS
NETS 3 ;
    - a ( PIN a ) ( u0 A ) + USE SIGNAL
      + ROUTED met1 ( 100 200 ) ( 900 * ) ;
    - n ( u0 Y ) ( u1 A ) ( u1 B ) + USE SIGNAL
      + ROUTED met1 ( 300 200 ) ( 2100 * ) ;
    - y ( PIN y ) ( u1 Y ) + USE SIGNAL ;
END NETS
END DESIGN
"""

REPORT = """Net: a
  Pin:   u0/A (case_inv)
    Layer: mcon
      Partial area ratio:    0.11
      Required ratio:    3.00 (Gate area) 
      Cumulative area ratio:    0.11
      Required ratio:    0.00 (Cumulative area) 

    Layer: met1
      Partial area ratio:  105.08
      Required ratio:    0.00 (Gate area) 
      Partial area ratio:  @A@
      Required ratio:  400.00 (Side area) @FLAG@
      Cumulative area ratio:  525.51
      Required ratio:    0.00 (Cumulative side area) 


Net: n
  Pin:   u1/A (case_inv)
    Layer: met1
      Partial area ratio:  @N@
      Required ratio: 2609.00 (Side area) 

Net: y
"""

LOG = "[INFO ANT-0002] Found @COUNT@ net violations.\n[INFO ANT-0001] Found @COUNT@ pin violations.\n"


def report(a="173.87", n="13.10", flag=""):
    return REPORT.replace("@A@", a).replace("@N@", n).replace("@FLAG@", flag)


def log(count=0):
    return LOG.replace("@COUNT@", str(count))


def check(report_text=None, log_text=None, def_text=DEF, lefs=(LEF,), pending=""):
    return antennas.check(report() if report_text is None else report_text,
                          log() if log_text is None else log_text, def_text, list(lefs), pending)


# Report reading

def test_report_reads_ratios_and_limits():
    nets = antennas.read_report(report())
    assert sorted(nets) == ["a", "n", "y"]
    assert sorted(nets["a"]) == ["u0/A"] and nets["y"] == {}
    side = [entry for entry in nets["a"]["u0/A"] if entry.kind == "Side area"]
    assert [(entry.layer, entry.ratio, entry.required, entry.violated) for entry in side] == \
        [("met1", 173.87, 400.0, False)]


@pytest.mark.parametrize("old, new, message", [
    ("      Partial area ratio:    0.11", "      Partial area ratio:    n/a", "unread antenna report line"),
    ("Net: y", "Net: a", "net a is reported twice"),
    ("  Pin:   u1/A (case_inv)", "  Pin:   u1/A (case_inv)\n  Pin:   u1/A (case_inv)", "u1/A is reported twice"),
    ("      Required ratio: 2609.00 (Side area) \n", "", "unread antenna report line"),
    ("(Side area) @FLAG@", "(Diff area) @FLAG@", "unread antenna report line"),
])
def test_report_refuses_a_garbled_line(old, new, message):
    with pytest.raises(AntennaReportError, match=message):
        antennas.read_report(report().replace(old.replace("@FLAG@", ""), new.replace("@FLAG@", "")))


def test_report_refuses_a_truncated_entry():
    with pytest.raises(AntennaReportError, match="ends inside an entry"):
        antennas.read_report(report().split("      Required ratio: 2609.00")[0])


@pytest.mark.parametrize("ratio, flag, good", [
    ("400.01", "", False),
    ("400.01", "(VIOLATED)", True),
    ("399.99", "(VIOLATED)", False),
    ("399.99", "", True),
    ("400.00", "", True),
    ("400.00", "(VIOLATED)", True),
])
def test_report_flags_agree_with_the_ratios(ratio, flag, good):
    if good:
        antennas.read_report(report(a=ratio, flag=flag))
    else:
        with pytest.raises(AntennaReportError, match="marked violated"):
            antennas.read_report(report(a=ratio, flag=flag))


def test_worst_takes_the_entry_nearest_its_limit_in_either_order():
    # 173.87 of 400 is nearer its limit than 1000 of 2609, and 100 of 400 is not
    first = antennas.worst(antennas.read_report(report(n="1000.00")))
    assert (first.pin, first.ratio) == ("u0/A", 173.87)
    second = antennas.worst(antennas.read_report(report(a="100.00", n="1000.00")))
    assert (second.pin, second.ratio) == ("u1/A", 1000.0)


# Report against the log, DEF, LEFs and pending list

def test_check_passes_a_clean_report():
    nets = check()
    assert sum(len(pins) for pins in nets.values()) == 2


def test_check_fails_an_unlisted_violation():
    with pytest.raises(AntennaReportError, match="1 nets break .* first a: Side area ratio 525.51 on met1 against"
                                                 " 400.00 at u0/A; .* gap:antenna:NET"):
        check(report(a="525.51", flag="(VIOLATED)"), log(1))


def test_check_passes_a_listed_violation_and_fails_a_stale_row():
    pending = "gap:antenna:a   met1 side area ratio 525.51 against 400; needs a diode\n"
    check(report(a="525.51", flag="(VIOLATED)"), log(1), pending=pending)
    with pytest.raises(AntennaReportError, match="no longer fail: a"):
        check(pending=pending)


@pytest.mark.parametrize("text, message", [
    (log(1), "the log finds 1 net violations, the report 0"),
    ("", "holds 0 antenna summaries"),
    (log(0) + log(0), "holds 2 antenna summaries"),
])
def test_check_holds_the_report_to_the_log(text, message):
    with pytest.raises(AntennaReportError, match=message):
        check(log_text=text)


@pytest.mark.parametrize("change, message", [
    ({"report_text": report().replace("Net: y\n", "")}, "does not name the DEF's nets .*missing \\['y'\\]"),
    ({"report_text": report() + "Net: z\n"}, "unknown \\['z'\\]"),
    ({"report_text": report().split("Net: n")[0] + "Net: n\nNet: y\n"}, "net n: the report judges gates \\[\\]"),
    ({"def_text": DEF.replace("( u1 A ) ( u1 B )", "( u1 B )")}, "net n: the report judges gates \\['u1/A'\\]"),
    ({"lefs": (LEF.replace("    ANTENNAGATEAREA 0.267000 ;\n", ""),)}, "input A has no antenna area"),
    ({"lefs": (LEF.replace("ANTENNAGATEAREA 0.267000", "ANTENNADIFFAREA 0.1"),)}, "no cell LEF gives a gate area"),
    ({"lefs": ()}, "no cell LEF gives a gate area"),
    ({"def_text": DEF.replace("u1 case_inv", "u1 other_inv")}, "other_inv has no LEF"),
    ({"def_text": DEF.replace("    - u1 case_inv + PLACED ( 2000 0 ) N ;\n", "").replace("COMPONENTS 2", "COMPONENTS 1")},
     "reaches u1, which the DEF"),
    ({"def_text": DEF.replace("    - u1 case_inv + PLACED ( 2000 0 ) N ;\n", "")}, "declares 2 components but lists 1"),
    ({"def_text": DEF.replace("NETS 3", "NETS 4")}, "declares 4 nets but lists 3"),
    ({"def_text": DEF.replace("END NETS", "END NET")}, "no NETS section"),
    ({"def_text": DEF.replace("COMPONENTS 2 ;", "COMPONENTS 2")}, "no COMPONENTS section"),
])
def test_check_refuses_a_report_that_misses_a_gate(change, message):
    with pytest.raises(AntennaReportError, match=message):
        check(**change)


def test_pending_rows_hold_the_worst_entry():
    rows = antennas.listed("gap:antenna:R[0]  met3 side area ratio 525.51 against 400.00, needs a diode\n"
                           "gap:antenna:b  via2 gate area ratio 12 against 6; needs a diode\nplan:antenna:x  no\n")
    assert rows == {"R[0]": ("met3", "Side area", 525.51, 400.0), "b": ("via2", "Gate area", 12.0, 6.0)}


@pytest.mark.parametrize("row", ["gap:antenna:R[0]  needs a diode", "gap:antenna:  met3 side area ratio 5 against 4",
                                 "gap:antenna:R[0]  met3 side area ratio against 400"])
def test_pending_rows_without_figures_fail(row):
    with pytest.raises(AntennaReportError, match="does not give its figures"):
        antennas.listed(row + "\n")


VIOLATED = dict(report_text=report(a="525.51", flag="(VIOLATED)"), log_text=log(1))


@pytest.mark.parametrize("row, good", [
    ("met1 side area ratio 525.51 against 400.00", True),
    ("met1 side area ratio 525.507 against 400", True),
    ("met1 side area ratio 530 against 400", True),
    ("met1 side area ratio 525.50 against 400", False),
    ("met2 side area ratio 525.51 against 400", False),
    ("met1 gate area ratio 525.51 against 400", False),
    ("met1 side area ratio 525.51 against 2609", False),
])
def test_pending_rows_hold_the_ratio_layer_and_limit(row, good):
    pending = f"gap:antenna:a   {row}, which needs a diode\n"
    if good:
        check(**VIOLATED, pending=pending)
    else:
        with pytest.raises(AntennaReportError, match="net a now breaks its antenna rule worst with Side area ratio"
                                                     " 525.51 on met1 against 400.00, past what"):
            check(**VIOLATED, pending=pending)


def test_unwired_net_with_one_pin_may_go_unreported():
    # Leave y on u1's output alone, as a net that drives nothing
    def_text = DEF.replace("- y ( PIN y ) ( u1 Y )", "- y ( u1 Y )")
    check(report_text=report().replace("Net: y\n", ""), def_text=def_text)
    check(def_text=def_text)

    # Expect it once it carries a wire
    wired = def_text.replace("- y ( u1 Y ) + USE SIGNAL", "- y ( u1 Y ) + USE SIGNAL + ROUTED met1 ( 0 0 ) ( 50 * )")
    with pytest.raises(AntennaReportError, match="missing \\['y'\\]"):
        check(report_text=report().replace("Net: y\n", ""), def_text=wired)


# OpenROAD against a hand calculation

HAND_DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN hand ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 250000 20000 ) ;
COMPONENTS 1 ;
- u1 calm_sc12t__inv_1 + PLACED ( 1380 8160 ) N ;
END COMPONENTS
PINS 1 ;
- a + NET a + DIRECTION INPUT + USE SIGNAL
  + PORT + LAYER met1 ( -70 -70 ) ( 70 70 ) + FIXED ( @END@ 9950 ) N ;
END PINS
NETS 1 ;
- a ( PIN a ) ( u1 A ) + USE SIGNAL
  + ROUTED met1 ( 1840 9950 ) ( @END@ * )
  NEW li1 ( 1840 9950 ) L1M1_PR ;
END NETS
END DESIGN
"""


@pytest.mark.parametrize("length_um, violated", [(150, False), (200, True)])
def test_openroad_ratios_match_a_hand_calculation(length_um, violated, tmp_path):
    assert shutil.which("openroad"), "openroad is not on PATH"
    def_text = HAND_DEF.replace("@END@", str(1840 + length_um * 1000))
    (tmp_path / "hand.def").write_text(def_text)
    lefs = [ROOT / "lef" / "calm12t.lef", ROOT / "lef" / "calm_sc12t__inv_1.lef"]
    script = [f"read_lef {kit_file(TECH_LEF)}", *[f"read_lef {path}" for path in lefs], "read_def hand.def",
              "check_antennas -verbose -report_file antenna.rpt"]
    (tmp_path / "hand.tcl").write_text("\n".join(script) + "\n")
    run = subprocess.run(["openroad", "-exit", "-no_init", "hand.tcl"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    nets = antennas.read_report((tmp_path / "antenna.rpt").read_text())

    # Wire area and side area over the gate area that the LEF gives
    gate = 0.267
    width, thickness = 0.14, 0.35
    area = (length_um + width) * width / gate
    side = 2 * (length_um + 2 * width) * thickness / gate
    found = {entry.kind: entry for entry in nets["a"]["u1/A"] if entry.layer == "met1"}
    print(f"met1 area ratio {found['Gate area'].ratio} against {area:.2f} by hand,"
          f" side {found['Side area'].ratio} against {side:.2f}")
    assert found["Gate area"].ratio == pytest.approx(area, rel=0.01)
    assert found["Side area"].ratio == pytest.approx(side, rel=0.01)
    assert found["Side area"].violated is violated

    # Judge it as the flow does
    lef_texts = [path.read_text() for path in lefs]
    if violated:
        with pytest.raises(AntennaReportError, match="first a: Side area"):
            antennas.check((tmp_path / "antenna.rpt").read_text(), run.stdout, def_text, lef_texts, "")
    else:
        antennas.check((tmp_path / "antenna.rpt").read_text(), run.stdout, def_text, lef_texts, "")


@pytest.mark.parametrize("mcon, worst", [("6.00", "mcon gate area ratio 6.00 against 3.00"),
                                         ("3.50", "met1 side area ratio 525.51 against 400.00")])
def test_pending_rows_hold_the_worst_of_two_violations_in_either_order(mcon, worst):
    # mcon at 6.00 of 3.00 is worse than met1 at 525.51 of 400, and at 3.50 of 3.00 it is not
    text = report(a="525.51", flag="(VIOLATED)").replace(
        "      Partial area ratio:    0.11\n      Required ratio:    3.00 (Gate area) \n",
        f"      Partial area ratio:    {mcon}\n      Required ratio:    3.00 (Gate area) (VIOLATED)\n")
    rows = {"mcon gate area ratio 6.00 against 3.00", "met1 side area ratio 525.51 against 400.00"}
    check(text, log(1), pending=f"gap:antenna:a  {worst}, which needs a diode\n")
    with pytest.raises(AntennaReportError, match="net a now breaks"):
        check(text, log(1), pending=f"gap:antenna:a  {(rows - {worst}).pop()}, which needs a diode\n")
