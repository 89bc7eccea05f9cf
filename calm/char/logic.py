"""Liberty functions and timing arcs"""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(ValueError):
    pass


def _tokens(text):
    tokens = []
    text = text.strip()
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        position = match.end()
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", constant))
        elif symbol and symbol.strip():
            if symbol not in "!&|^()'*+":
                raise LogicError(f"function '{text}': unexpected '{symbol}'")
            tokens.append(("symbol", symbol))
    return tokens


class Expression:
    """A Liberty function: ! & | ^ and parentheses, with ' as a trailing not."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        if not self._tokens:
            raise LogicError("empty function")
        self._tree = self._either()
        if self._position != len(self._tokens):
            raise LogicError(f"function '{text}': trailing '{self._tokens[self._position][1]}'")

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _either(self):
        tree = self._exclusive()
        while self._peek() in (("symbol", "|"), ("symbol", "+")):
            self._take()
            tree = ("|", tree, self._exclusive())
        return tree

    def _exclusive(self):
        tree = self._both()
        while self._peek() == ("symbol", "^"):
            self._take()
            tree = ("^", tree, self._both())
        return tree

    def _both(self):
        tree = self._unary()
        while self._peek() in (("symbol", "&"), ("symbol", "*")):
            self._take()
            tree = ("&", tree, self._unary())
        return tree

    def _unary(self):
        kind, value = self._take()
        if (kind, value) == ("symbol", "!"):
            tree = ("!", self._unary())
        elif (kind, value) == ("symbol", "("):
            tree = self._either()
            if self._take() != ("symbol", ")"):
                raise LogicError(f"function '{self.text}': unbalanced parentheses")
        elif kind == "name":
            tree = ("pin", value)
        elif kind == "constant":
            tree = ("constant", int(value))
        else:
            raise LogicError(f"function '{self.text}': expected a pin, got '{value}'")
        while self._peek() == ("symbol", "'"):
            self._take()
            tree = ("!", tree)
        return tree

    def pins(self):
        found = []

        def walk(tree):
            if tree[0] == "pin":
                if tree[1] not in found:
                    found.append(tree[1])
            elif tree[0] != "constant":
                for branch in tree[1:]:
                    walk(branch)

        walk(self._tree)
        return found

    def __call__(self, values):
        def value(tree):
            operator = tree[0]
            if operator == "constant":
                return tree[1]
            if operator == "pin":
                if tree[1] not in values:
                    raise LogicError(f"function '{self.text}': no value for pin {tree[1]}")
                return int(bool(values[tree[1]]))
            if operator == "!":
                return 1 - value(tree[1])
            left, right = value(tree[1]), value(tree[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[operator]

        return value(self._tree)


def verilog(text):
    """A Liberty function as a Verilog expression."""
    Expression(text)
    return {"1": "1'b1", "0": "1'b0"}.get(text.strip(), text.replace("!", "~"))


def when(values):
    """A Liberty when string for a dict of pin values, in the given pin order."""
    return "&".join(pin if value else f"!{pin}" for pin, value in values.items())


@dataclass(frozen=True)
class Arc:
    """One characterisation session: a related pin, an output and one side state."""
    kind: str
    pin: str
    output: str
    side: tuple
    sense: str
    level: int = 0
    on: int = 1

    @property
    def side_values(self):
        return dict(self.side)

    @property
    def label(self):
        side = "_".join(f"{pin}{value}" for pin, value in self.side) or "none"
        return f"{self.kind}_{self.pin}_{self.output}_{side}"


def states(inputs):
    for values in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, values))


def arcs(inputs, functions, three_states=None):
    """Every sensitised arc of a cell, one per related pin, output and side state.

    A combinational arc's sense is that of the output against its pin. An enable
    arc turns the output on at level; a disable arc turns it off from level. A
    still arc moves its pin and no output, for the energy that this draws, and
    names the first output as the one it loads.
    """
    three_states = three_states or {}
    found = []
    moved = set()
    for output, text in functions.items():
        function = Expression(text)
        enable = Expression(three_states[output]) if output in three_states else None
        used = set(function.pins()) | set(enable.pins() if enable else [])
        unknown = used - set(inputs)
        if unknown:
            raise LogicError(f"{output}: function names {', '.join(sorted(unknown))}, which are not inputs")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for side in states(others):
                low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
                off_low = bool(enable(low)) if enable else False
                off_high = bool(enable(high)) if enable else False
                key = tuple(side.items())
                if off_low and off_high:
                    continue
                if off_low != off_high:
                    moved.add((pin, key))
                    on = high if off_low else low
                    rising_enables = off_low
                    level = function(on)
                    on_level = 1 if rising_enables else 0
                    found.append(Arc("enable", pin, output, key,
                                     "positive_unate" if rising_enables else "negative_unate",
                                     level, on_level))
                    found.append(Arc("disable", pin, output, key,
                                     "negative_unate" if rising_enables else "positive_unate",
                                     level, on_level))
                    continue
                before, after = function(low), function(high)
                if before == after:
                    continue
                moved.add((pin, key))
                sense = "positive_unate" if after > before else "negative_unate"
                found.append(Arc("combinational", pin, output, key, sense))

    # Find pins that move no output
    if functions:
        first = next(iter(functions))
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for side in states(others):
                key = tuple(side.items())
                if (pin, key) not in moved:
                    found.append(Arc("still", pin, first, key, "none"))
    return found
