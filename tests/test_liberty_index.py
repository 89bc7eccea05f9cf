"""Load index of three-state outputs"""

import pytest

from calm.char import liberty
from calm.char.decks import LOADS_PF
from calm.char.liberty import LibertyError, library_text, output_loads
from test_char import SLEWS, TT, cell_result, timing_group

OWN_PF = 0.0031


def numbers_of(text):
    return [float(item) for item in text.split(",")]


def einvp(capacitance=OWN_PF):
    timing = [timing_group("A", "Z", sense="negative_unate"),
              timing_group("TE", "Z", kind="three_state_enable"),
              timing_group("TE", "Z", kind="three_state_disable", sense="negative_unate")]
    result = cell_result("units__einvp_1", ["A", "TE"], {"Z": "!A"}, timing, "!TE")
    result["pins"]["Z"]["capacitance"] = capacitance
    result["power"] = [{"output": "Z", "pin": "A", "when": "TE", "rise_power": SLEWS, "fall_power": SLEWS}]
    return result


def z_pin(result):
    library = liberty.read(library_text("units", TT, [result], "unit test"))
    return library.find("cell", result["cell"])[0].find("pin", "Z")[0]


def test_three_state_tables_hold_the_pin_in_their_load():
    pin = z_pin(einvp())
    tables = [table for group in pin.find("timing") + pin.find("internal_power") for table in group.groups
              if "index_2" in table.complex]
    print(f"{len(tables)} tables on Z")
    assert len(tables) == 12
    for table in tables:
        index = numbers_of(table.complex["index_2"][0][0])
        assert index == pytest.approx([load + OWN_PF for load in LOADS_PF], rel=1e-5), table.kind


def test_other_outputs_keep_the_bench_loads():
    result = cell_result("units__inv_1", ["A"], {"Y": "!A"}, [timing_group("A", "Y", sense="negative_unate")])
    library = liberty.read(library_text("units", TT, [result], "unit test"))
    pin = library.find("cell", "units__inv_1")[0].find("pin", "Y")[0]
    for table in pin.find("timing")[0].groups:
        assert numbers_of(table.complex["index_2"][0][0]) == pytest.approx(LOADS_PF, rel=1e-5)
    assert output_loads({"direction": "output", "function": "!A"}) == LOADS_PF


def test_three_state_max_capacitance_counts_the_pin():
    pin = z_pin(einvp())
    print(pin.attributes["max_capacitance"])
    assert float(pin.attributes["max_capacitance"]) == pytest.approx(LOADS_PF[-1] + OWN_PF, rel=1e-5)


@pytest.mark.parametrize("capacitance", [None, 0.0, -OWN_PF, float("nan")])
def test_three_state_output_needs_its_capacitance(capacitance):
    info = {"direction": "output", "function": "!A", "three_state": "!TE", "capacitance": capacitance}
    if capacitance is None:
        del info["capacitance"]
    with pytest.raises(LibertyError, match="no capacitance to index its tables by"):
        output_loads(info)
