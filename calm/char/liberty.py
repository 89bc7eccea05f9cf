"""Liberty writer and reader"""

import re

from .decks import DISABLE_SHARE, LOADS_PF, PULL_OHMS, SLEWS_NS

TIME_UNIT = "1ns"
LEAKAGE_UNIT = "1nW"
MAX_TRANSITION_NS = 1.5
DELAY_TEMPLATE = "delay_7x7"
ENERGY_TEMPLATE = "energy_7x7"
INPUT_ENERGY_TEMPLATE = "energy_7"
SUPPLIES = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
            ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))


class LibertyError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def _index(values):
    return ", ".join(number(value) for value in values)


def _table(name, template, table, indent, loads=LOADS_PF):
    pad = " " * indent
    rows = [f'"{_index(row)}"' for row in table]
    joined = (", \\\n" + pad + "       ").join(rows)
    return [f"{pad}{name} (\"{template}\") {{",
            f'{pad}  index_1 ("{_index(SLEWS_NS)}");',
            f'{pad}  index_2 ("{_index(loads)}");',
            f"{pad}  values ({joined});",
            f"{pad}}}"]


def _row(name, template, row, indent):
    pad = " " * indent
    return [f"{pad}{name} (\"{template}\") {{",
            f'{pad}  index_1 ("{_index(SLEWS_NS)}");',
            f'{pad}  values ("{_index(row)}");',
            f"{pad}}}"]


def _header(name, corner, voltage_maps):
    vdd = number(corner.vdd)
    lines = [
        f"library ({name}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        f'  time_unit : "{TIME_UNIT}";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        f'  leakage_power_unit : "{LEAKAGE_UNIT}";',
        '  pulling_resistance_unit : "1kohm";',
        "  capacitive_load_unit (1, pf);",
        f"  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp_c)};",
        f"  nom_voltage : {vdd};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp_c)};",
        f"    voltage : {vdd};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_max_transition : 1.5;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
        "  default_fanout_load : 1;",
    ]
    for supply, level in voltage_maps:
        lines.append(f"  voltage_map ({supply}, {number(level)});")
    for template, variable in ((DELAY_TEMPLATE, "lu_table_template"), (ENERGY_TEMPLATE, "power_lut_template")):
        lines += [f"  {variable} ({template}) {{",
                  "    variable_1 : input_net_transition;" if variable == "lu_table_template"
                  else "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{_index(SLEWS_NS)}");',
                  f'    index_2 ("{_index(LOADS_PF)}");',
                  "  }"]
    lines += [f"  power_lut_template ({INPUT_ENERGY_TEMPLATE}) {{",
              "    variable_1 : input_transition_time;",
              f'    index_1 ("{_index(SLEWS_NS)}");',
              "  }"]
    return lines


def output_loads(info):
    """Load index of an output's tables.

    A three-state output's tables are indexed by the whole load on its net,
    its own off-state capacitance included, because OpenSTA adds that pin
    capacitance to the net before it looks a table up. The benches load the
    output with LOADS_PF alone, its own diffusion being in the netlist.
    """
    if "three_state" not in info:
        return LOADS_PF
    own = info.get("capacitance")
    if own is None or not own > 0:
        raise LibertyError(f"three-state output has no capacitance to index its tables by ({own})")
    return tuple(load + own for load in LOADS_PF)


def max_capacitance(groups, pin, loads=LOADS_PF):
    """The greatest table load at which every output slew of the pin stays within max_transition."""
    tables = [group[name] for group in groups if group["output"] == pin
              for name in ("rise_transition", "fall_transition") if name in group]
    if not tables:
        raise LibertyError(f"pin {pin}: no transition table to bound its load")
    allowed = None
    for column, load in enumerate(loads):
        if all(row[column] <= MAX_TRANSITION_NS for table in tables for row in table):
            allowed = load
        else:
            break
    if allowed is None:
        raise LibertyError(f"pin {pin}: slew exceeds {MAX_TRANSITION_NS} ns even at the least load")
    return allowed


def _pg_pins(supplies):
    lines = []
    for name, kind, bias in SUPPLIES:
        if name not in supplies:
            continue
        lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};", f"      pg_type : {kind};"]
        if bias and bias in supplies:
            lines.append(f"      related_bias_pin : {bias};")
        elif not bias:
            lines.append("      physical_connection : device_layer;")
        lines.append("    }")
    return lines


def _cell(result):
    name = result["cell"]
    lines = [f"  cell ({name}) {{", f"    area : {number(result['area_um2'])};"]
    if result.get("physical_only"):
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    leakage = result.get("leakage", [])
    if leakage:
        mean = sum(entry["value_nw"] for entry in leakage) / len(leakage)
        lines.append(f"    cell_leakage_power : {number(mean)};")
        for entry in leakage:
            lines.append("    leakage_power () {")
            if entry.get("bound"):
                lines.append("      /* upper bound: the figure moves with gmin */")
            if entry["when"]:
                lines.append(f'      when : "{entry["when"]}";')
            lines += [f"      value : {number(entry['value_nw'])};", "    }"]
    lines += _pg_pins(result.get("supplies", [name for name, _, _ in SUPPLIES]))
    for pin, info in result["pins"].items():
        lines += [f"    pin ({pin}) {{", f"      direction : {info['direction']};",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        if info["direction"] == "input":
            lines += [f"      capacitance : {number(info['capacitance'])};",
                      f"      rise_capacitance : {number(info['rise'])};",
                      f"      fall_capacitance : {number(info['fall'])};",
                      f"      max_transition : {number(MAX_TRANSITION_NS)};"]
            for group in result.get("input_power", []):
                if group["pin"] != pin:
                    continue
                lines.append("      internal_power () {")
                if group["when"]:
                    lines.append(f'        when : "{group["when"]}";')
                lines += _row("rise_power", INPUT_ENERGY_TEMPLATE, group["rise_power"], 8)
                lines += _row("fall_power", INPUT_ENERGY_TEMPLATE, group["fall_power"], 8)
                lines.append("      }")
        else:
            loads = output_loads(info)
            lines.append(f'      function : "{info["function"]}";')
            if "three_state" in info:
                lines += [f'      three_state : "{info["three_state"]}";',
                          f"      capacitance : {number(info['capacitance'])};"]
            if result.get("timing"):
                lines += [f"      max_capacitance : {number(max_capacitance(result['timing'], pin, loads))};",
                          f"      max_transition : {number(MAX_TRANSITION_NS)};"]
            for group in result.get("power", []):
                if group["output"] != pin:
                    continue
                lines.append("      internal_power () {")
                lines.append(f"        related_pin : {group['pin']};")
                if group["when"]:
                    lines.append(f'        when : "{group["when"]}";')
                lines += _table("rise_power", ENERGY_TEMPLATE, group["rise_power"], 8, loads)
                lines += _table("fall_power", ENERGY_TEMPLATE, group["fall_power"], 8, loads)
                lines.append("      }")
            for group in result.get("timing", []):
                if group["output"] != pin:
                    continue
                lines += ["      timing () {", f"        related_pin : {group['pin']};",
                          f"        timing_type : {group['type']};",
                          f"        timing_sense : {group['sense']};"]
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    if table in group:
                        lines += _table(table, DELAY_TEMPLATE, group[table], 8, loads)
                    else:
                        lines += [f"        {table} (scalar) {{", '          values ("0");', "        }"]
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(name, corner, results, run):
    """The Liberty of a library at one corner, from the cells' characterisation results."""
    if not results:
        raise LibertyError(f"{name}: no characterised cell")
    voltage_maps = [("VPWR", corner.vdd), ("VGND", 0), ("VPB", corner.vdd), ("VNB", 0)]
    lines = [f"/* {name} */", "/* Generated by calm char from the extracted netlists; do not edit. */",
             f"/* {run} */",
             f"/* Disable arcs: from the enable pin's 50 % point until the output has moved {DISABLE_SHARE:.0%} of VDD */",
             f"/* toward a {PULL_OHMS / 1e3:g} kOhm resistor to the far rail; 0 to Z is cell_rise, 1 to Z cell_fall. */"]
    lines += _header(name, corner, voltage_maps)
    for result in results:
        lines += _cell(result)
    lines += ["}", ""]
    return "\n".join(lines)


# Read back

LEXEME = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _lexemes(text):
    position = 0
    found = []
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"Liberty: cannot read at '{text[position:position + 30]}'")
            break
        position = match.end()
        comment, string, symbol, continuation, word = match.groups()
        if comment or continuation:
            continue
        found.append(string[1:-1] if string else symbol or word)
    return found


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or name in group.names)]


def read(text):
    """Groups, simple attributes and complex attributes of a Liberty file."""
    lexemes = _lexemes(text)
    position = 0

    def take():
        nonlocal position
        if position >= len(lexemes):
            raise LibertyError("Liberty: ends inside a group")
        position += 1
        return lexemes[position - 1]

    def arguments():
        values = []
        while True:
            lexeme = take()
            if lexeme == ")":
                return values
            if lexeme != ",":
                values.append(lexeme)

    def body(group):
        while True:
            name = take()
            if name == "}":
                return group
            following = take()
            if following == ":":
                value = take()
                if take() != ";":
                    raise LibertyError(f"Liberty: '{name} : {value}' has no ';'")
                group.attributes[name] = value
            elif following == "(":
                values = arguments()
                after = take()
                if after == "{":
                    group.groups.append(body(Group(name, values)))
                elif after == ";":
                    group.complex.setdefault(name, []).append(values)
                else:
                    raise LibertyError(f"Liberty: unexpected '{after}' after {name}(...)")
            else:
                raise LibertyError(f"Liberty: unexpected '{following}' after '{name}'")

    if take() != "library" or take() != "(":
        raise LibertyError("Liberty: the file does not begin with library (NAME)")
    names = arguments()
    if take() != "{":
        raise LibertyError("Liberty: library has no body")
    library = body(Group("library", names))
    if position != len(lexemes):
        raise LibertyError("Liberty: text after the library group")
    return library


def values(group):
    """A table's values as rows of floats."""
    rows = group.complex.get("values")
    if not rows or len(rows) != 1:
        raise LibertyError(f"table {group.kind} has no single values attribute")
    try:
        return [[float(item) for item in row.split(",")] for row in rows[0]]
    except ValueError:
        raise LibertyError(f"table {group.kind} has a value that is not a number") from None
