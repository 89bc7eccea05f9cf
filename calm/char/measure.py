"""Characterisation figures from ngspice results"""

import math
from dataclasses import dataclass

from ..spice import GMIN, SpiceError, leakage_checked
from .decks import LOADS_PF, SETTLED_SHARE, SLEWS_NS, current_name, grid
from .logic import when

PICO = 1e12
NANO = 1e9
CAP_POINT = (3, 3)


class MeasureError(ValueError):
    pass


def _value(results, name, where):
    if name not in results:
        raise MeasureError(f"{where}: ngspice printed no '{name}'")
    value = results[name]
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{name}' is {value}")
    return value


@dataclass(frozen=True)
class EdgeFigures:
    point: tuple
    input_rises: bool
    output_rises: bool
    delay_ns: float | None
    slew_ns: float | None
    energy_pj: float | None
    pin_pf: float | None
    kind: str = "driven"


def edge_figures(results, edge, arc, vdd, where, leakage_w=0.0, own_pf=0.0):
    """Delay, slew, internal energy and pin capacitance of one measured edge.

    leakage_w is the DC supply leakage of the state the edge ends in, which is
    taken off the supply's energy over the edge's window. own_pf is the output
    pin's own capacitance where the Liberty counts it as load, a three-state
    output's, whose C V^2 is taken off a driven rise with the load's.

    A driven edge gives all four. A disable edge, against its pull resistor,
    gives only its delay. A release edge, which turns the output off with
    nothing pulling it, and a still edge, which moves no output, give only
    their energy and pin capacitance.
    """
    where = f"{where} point {edge.point}"
    delay = slew = energy = pin = None
    if edge.kind not in ("driven", "disable", "release", "still"):
        raise MeasureError(f"{where}: unknown edge kind '{edge.kind}'")

    # A slow edge into a light load can move the output before the pin's mid-swing,
    # so a delay may be negative
    if edge.kind in ("driven", "disable"):
        delay = _value(results, f"d_{edge.tag}", where) * NANO
    if edge.kind == "driven":
        slew = _value(results, f"t_{edge.tag}", where)
        if slew <= 0:
            raise MeasureError(f"{where}: slew {slew:.3g} s is not positive")
        slew *= NANO
        target = vdd if edge.output_rises else 0.0
        level = _value(results, f"v_{edge.tag}", where)
        if abs(level - target) > SETTLED_SHARE * vdd:
            raise MeasureError(f"{where}: output at {level:.3f} V has not settled to {target:g} V")

    if edge.kind in ("driven", "release", "still"):
        # Take the supply's charge, less leakage and the load's C V^2
        window = (edge.end_ns - edge.start_ns) / NANO
        supplied = -vdd * _value(results, f"q_{edge.tag}", where)
        leakage = leakage_w * window
        charged = (edge.load_pf + own_pf) / PICO
        load = charged * vdd * vdd if edge.output_rises and edge.kind == "driven" else 0.0
        energy = (supplied - leakage - load) * PICO

        # Take the pin's charge over its swing
        charge = _value(results, f"c_{edge.tag}", where)
        pin = (-charge if edge.input_rises else charge) / vdd * PICO
        if pin <= 0:
            raise MeasureError(f"{where}: pin charge {charge:.3g} C has the wrong sign")
    return EdgeFigures(edge.point, edge.input_rises, edge.output_rises, delay, slew, energy, pin,
                       edge.kind)


def empty_table():
    return [[None] * len(LOADS_PF) for _ in SLEWS_NS]


def slowest(tables):
    """Greatest value at each grid point over the tables of several side states."""
    if not tables:
        raise MeasureError("no table to take the slowest of")
    merged = empty_table()
    for table in tables:
        for row, column in grid():
            value = table[row][column]
            if value is None:
                raise MeasureError(f"grid point ({row}, {column}) was not measured")
            if merged[row][column] is None or value > merged[row][column]:
                merged[row][column] = value
    return merged


def table_of(figures, attribute):
    table = empty_table()
    for figure in figures:
        row, column = figure.point
        if table[row][column] is not None:
            raise MeasureError(f"grid point {figure.point} measured twice")
        table[row][column] = getattr(figure, attribute)
    for row, column in grid():
        if table[row][column] is None:
            raise MeasureError(f"grid point ({row}, {column}) was not measured")
    return table


def timing_type(arc):
    return {"combinational": "combinational", "enable": "three_state_enable",
            "disable": "three_state_disable"}[arc.kind]


def timing_groups(measured):
    """Timing groups from [(arc, [EdgeFigures])], each table the slowest side state's."""
    groups = {}
    for arc, figures in measured:
        if arc.kind == "still":
            continue
        key = (arc.output, arc.pin, timing_type(arc), arc.sense)
        group = groups.setdefault(key, {"rise": [], "fall": []})
        for edge in ("rise", "fall"):
            chosen = [figure for figure in figures if figure.output_rises == (edge == "rise")
                      and figure.delay_ns is not None]
            if chosen:
                group[edge].append(chosen)
    result = []
    for (output, pin, kind, sense), group in groups.items():
        where = f"{pin} to {output} ({kind}, {sense})"
        for edge in ("rise", "fall"):
            if not group[edge]:
                raise MeasureError(f"{where}: no side state gives an output {edge}")
        entry = {"output": output, "pin": pin, "type": kind, "sense": sense,
                 "cell_rise": slowest([table_of(f, "delay_ns") for f in group["rise"]]),
                 "cell_fall": slowest([table_of(f, "delay_ns") for f in group["fall"]])}
        if kind != "three_state_disable":
            entry["rise_transition"] = slowest([table_of(f, "slew_ns") for f in group["rise"]])
            entry["fall_transition"] = slowest([table_of(f, "slew_ns") for f in group["fall"]])
        result.append(entry)
    return result


def power_groups(measured, inputs):
    """Internal energy per output, related pin and side state, with the side state as when."""
    groups = {}
    for arc, figures in measured:
        if arc.kind == "still":
            continue
        side = {pin: value for pin, value in arc.side}
        condition = when({pin: side[pin] for pin in inputs if pin in side})
        group = groups.setdefault((arc.output, arc.pin, condition), {"rise": [], "fall": []})
        for figure in figures:
            if figure.energy_pj is not None:
                group["rise" if figure.output_rises else "fall"].append(figure)
    result = []
    for (output, pin, condition), group in groups.items():
        entry = {"output": output, "pin": pin, "when": condition}
        for edge in ("rise", "fall"):
            if not group[edge]:
                raise MeasureError(f"{pin} to {output} when '{condition}': no output {edge} energy")
            entry[f"{edge}_power"] = table_of(group[edge], "energy_pj")
        result.append(entry)
    return result


def input_power_groups(measured, inputs):
    """Energy of each pin that moves no output, per side state, over the slew index."""
    result = []
    for arc, figures in measured:
        if arc.kind != "still":
            continue
        side = {pin: value for pin, value in arc.side}
        entry = {"pin": arc.pin, "when": when({pin: side[pin] for pin in inputs if pin in side})}
        for edge in ("rise", "fall"):
            row = [None] * len(SLEWS_NS)
            for figure in figures:
                if figure.input_rises != (edge == "rise"):
                    continue
                index = figure.point[0]
                if row[index] is not None:
                    raise MeasureError(f"{arc.label}: slew {index} measured twice")
                row[index] = figure.energy_pj
            if None in row:
                raise MeasureError(f"{arc.label}: no {edge} energy at slew {row.index(None)}")
            entry[f"{edge}_power"] = row
        result.append(entry)
    return result


def pin_capacitances(measured):
    """Each input's rise and fall capacitance at the middle grid point, the largest over sessions."""
    pins = {}
    for arc, figures in measured:
        for figure in figures:
            if figure.point != CAP_POINT or figure.pin_pf is None:
                continue
            edge = "rise" if figure.input_rises else "fall"
            found = pins.setdefault(arc.pin, {})
            found[edge] = max(found.get(edge, 0.0), figure.pin_pf)
    for pin, found in pins.items():
        if set(found) != {"rise", "fall"}:
            raise MeasureError(f"pin {pin}: capacitance measured on {', '.join(found)} edges only")
        found["capacitance"] = max(found["rise"], found["fall"])
    return pins


def source_powers(results, copy, tag, where):
    """Power delivered by each source of one leakage copy, by kind."""
    powers = {"supply": 0.0, "input": 0.0, "hold": 0.0}
    for number, (kind, _, volts) in enumerate(copy.sources):
        current = _value(results, current_name(copy, number, tag), where)
        powers[kind] += -volts * current
    return powers


FIGURES = (("supply", ("supply",)), ("cell", ("supply", "hold")),
           ("total", ("supply", "hold", "input")))


@dataclass(frozen=True)
class Leakage:
    """A leakage figure in W at gmin 1e-15 S and 1e-16 S, with the least magnitude gmin resolves."""
    value: float
    lower_gmin_value: float
    holds_accepted: bool = True
    floor: float = 0.0

    @property
    def accepted(self):
        """True when the figure moves less than 5 % with gmin, is no smaller than the floor, and so
        was every hold it came from."""
        if not self.holds_accepted or abs(self.value) < self.floor:
            return False
        try:
            leakage_checked(self.value, self.lower_gmin_value)
        except SpiceError:
            return False
        return True

    @property
    def figure(self):
        """The accepted figure, else the bound: the larger magnitude of the two."""
        if self.accepted:
            return self.value
        return max(abs(self.value), abs(self.lower_gmin_value))


def floor_of(copy, where):
    """The power that one gmin conductance draws across the copy's supply.

    A figure below it is round-off or gmin's own current, which is below what
    gmin lets ngspice resolve, whatever its sign.
    """
    volts = [volts for kind, _, volts in copy.sources if kind == "supply"]
    if len(volts) != 1:
        raise MeasureError(f"{where}: copy {copy.index} has {len(volts)} supplies, not one")
    return GMIN * volts[0] ** 2


def copy_figures(results, copy, where):
    """Supply, supply-and-bus and total leakage of one copy, at both gmin values."""
    low, high = source_powers(results, copy, "15", where), source_powers(results, copy, "16", where)
    floor = floor_of(copy, where)
    return {name: Leakage(sum(low[kind] for kind in kinds), sum(high[kind] for kind in kinds), floor=floor)
            for name, kinds in FIGURES}


def state_leakage(results, copies, where):
    """Figures of each static state; where the output is held, the larger hold at each gmin."""
    states = {}
    for copy in copies:
        figures = copy_figures(results, copy, where)
        key = (copy.cell, copy.state)
        if key not in states:
            states[key] = dict(figures, holds=[copy.hold])
            continue
        entry = states[key]
        if copy.hold is None or None in entry["holds"]:
            raise MeasureError(f"{where} {when(dict(copy.state))}: simulated twice")
        for name, _ in FIGURES:
            entry[name] = Leakage(max(entry[name].value, figures[name].value),
                                  max(entry[name].lower_gmin_value, figures[name].lower_gmin_value),
                                  entry[name].accepted and figures[name].accepted,
                                  max(entry[name].floor, figures[name].floor))
        entry["holds"].append(copy.hold)
    return states


def resolved(states, figure, where):
    """Refuse a set of states in which a figure that moves with gmin could be the worst.

    A figure below zero by more than the floor at either gmin value is an
    error of sign and never a bound, accepted or not. A refused figure is
    carried as its bound, and must lie below the greatest accepted one. Where
    no state is accepted, every figure is a bound and the cell is below what
    gmin lets ngspice resolve.
    """
    for key, entry in states.items():
        reading = entry[figure]
        if min(reading.value, reading.lower_gmin_value) < -reading.floor:
            raise MeasureError(f"{where} {when(dict(key[1])) or 'its only state'}: {figure} leakage "
                               f"{reading.value:.3g} W at 1e-15 S and {reading.lower_gmin_value:.3g} W at "
                               f"1e-16 S lies below zero by more than the floor, an error of sign")
    accepted = {key: entry[figure] for key, entry in states.items() if entry[figure].accepted}
    if not accepted:
        return
    greatest = max(reading.value for reading in accepted.values())
    for key, entry in states.items():
        reading = entry[figure]
        if not reading.accepted and reading.figure >= greatest:
            raise MeasureError(
                f"{where} {when(dict(key[1])) or 'its only state'}: {figure} leakage depends on gmin "
                f"({reading.value:.4g} W at 1e-15 S, {reading.lower_gmin_value:.4g} W at 1e-16 S) "
                f"and could be the worst state, above {greatest:.4g} W")


def worst(states, figure="total"):
    """The state with the greatest figure; equal figures go to the first state in order."""
    if not states:
        raise MeasureError("no leakage states")
    chosen = None
    for key, entry in states.items():
        if chosen is None or entry[figure].figure > states[chosen][figure].figure:
            chosen = key
    return chosen


def output_capacitance(results, count, vdd, where):
    """The largest charge over swing into the output with the driver off, in pF."""
    values = []
    for number in range(count):
        rise = -_value(results, f"zr_{number}", where) / vdd * PICO
        fall = _value(results, f"zf_{number}", where) / vdd * PICO
        for value in (rise, fall):
            if value <= 0:
                raise MeasureError(f"{where}: output charge has the wrong sign ({value:.3g} pF)")
        values += [rise, fall]
    if not values:
        raise MeasureError(f"{where}: no disabled state to measure the output in")
    return max(values)
