"""Design rule table"""

import re
from dataclasses import dataclass
from pathlib import Path

from . import pdk

# Rules the template and device primitives use
REQUIRED = (
    "diff/tap.1", "diff/tap.3", "diff/tap.8", "diff/tap.9", "diff/tap.10", "diff/tap.11",
    "nwell.1", "nwell.2a",
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a",
    "licon.9", "licon.11", "licon.14", "licon.15",
    "li.1", "li.3", "li.5", "li.6",
    "mcon.1", "mcon.2",
    "met1.1", "met1.2", "met1.4", "met1.5", "met1.6",
    "via.1a", "via.2", "via.4a", "via.5a",
    "met2.1", "met2.2", "met2.4", "met2.5",
    "nsd.5a", "psd.5a", "nsd.10b", "psd.10b",
    "hvtp.1", "hvtp.2", "hvtp.3",
    "nsdm.1", "nsdm.2", "psdm.1", "psdm.2",
    "npc.1", "npc.2",
)

# Magic DRC statements: kind, value position, layer positions
STATEMENTS = {
    "width": ("width", 1, (0,)),
    "spacing": ("spacing", 2, (0, 1)),
    "widespacing": ("spacing", 3, (0, 2)),
    "surround": ("enclosure", 2, (0, 1)),
    "overhang": ("overhang", 2, (0, 1)),
    "extend": ("extension", 2, (0, 1)),
    "edge4way": ("edge", 2, (0, 1)),
    "edge": ("edge", 2, (0, 1)),
    "area": ("area", 1, (0,)),
    "maxwidth": ("maxwidth", 1, (0,)),
    "cifwidth": ("width", 1, (0,)),
    "cifspacing": ("spacing", 2, (0, 1)),
    "cifmaxwidth": ("maxwidth", 1, (0,)),
}
OTHER_NUMBERS = {"widespacing": (1,), "edge4way": (5,), "edge": (5,), "area": (2,)}
NO_VALUE = {"rect_only", "exact_overlap", "no_overlap", "angles", "stepsize",
            "scalefactor", "cifstyle", "style", "variants", "option"}
CIF_RULES = {"cifwidth", "cifspacing", "cifmaxwidth"}

# Mask names in combined messages
ALIASES = {"psdm.5a": "psd.5a", "nsdm.5a": "nsd.5a"}

# GDS output: layer, source type, operation, rule
GDS_RULES = (
    ("NPC", "pc", "grow", "licon.15"),
    ("NPC", "pc", "bridge", "npc.2"),
    ("HVTP", "pfethvt", "grow", "hvtp.3"),
    ("HVTP", "pfethvt", "bridge", "hvtp.2"),
)

# KLayout deck rules and their table names
DECK_RULES = {
    "hvtp.1": "hvtp.1", "hvtp.2": "hvtp.2",
    "nsdm.1": "nsdm.1", "nsdm.2": "nsdm.2", "psdm.1": "psdm.1", "psdm.2": "psdm.2",
    "npc.1": "npc.1", "npc.2": "npc.2",
    "via.4a": "via.4a", "m2.4": "met2.4",
}
DECK_KINDS = {"width": "width", "space": "spacing", "separation": "spacing", "enclosing": "enclosure"}

# Latch-up rules and their grow chains in the DRC output style
REACH_LAYERS = {"LU.2": "ptap_reach", "LU.2.1": "dptap_reach", "LU.3": "ntap_reach"}
REACH_OPERATIONS = {"grow", "and", "and-not", "or"}

NAME = r"[A-Za-z][\w/]*(?:\.\w+)+"
TERM = rf"(?:(\d+)\s*\*\s*)?({NAME})"
EXPRESSION = re.compile(rf"\s*{TERM}(?:\s*[+-]\s*{TERM})+\s*")
NUMBER = re.compile(r"-?\d+(?:\.\d*)?")
CIF_UNITS_NM = {None: 10.0, "nanometers": 1.0, "angstroms": 0.1}


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    name: str
    amount: float
    kind: str
    section: str
    source: str
    layers: frozenset = frozenset()
    derived: bool = False

    @property
    def value(self):
        return self.amount / (1e6 if self.kind == "area" else 1e3)


def _same(a, b):
    return abs(a - b) < 1e-6


def _logical_lines(lines, first, last):
    """Statements of lines[first:last] joined over backslashes, with 1-based line numbers."""
    statement, start = "", None
    for index in range(first, last):
        text = lines[index].rstrip("\n")
        if not statement and (not text.strip() or text.strip().startswith("#")):
            continue
        if start is None:
            start = index + 1
        if text.rstrip().endswith("\\"):
            statement += text.rstrip()[:-1] + " "
            continue
        yield start, statement + text
        statement, start = "", None
    if statement:
        yield start, statement


def _tokens(text):
    """Whitespace tokens, a quoted message as one token (Magic allows it unclosed at line end)."""
    tokens, quoted = [], None
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
        elif text[position] == '"':
            end = text.find('"', position + 1)
            end = len(text) if end < 0 else end
            tokens.append(text[position + 1:end])
            quoted = len(tokens) - 1
            position = end + 1
        else:
            match = re.match(r"\S+", text[position:])
            tokens.append(match.group())
            position += match.end()
    return tokens, quoted


def _section(lines, keyword, where):
    """Line range of a top-level section of the tech file."""
    for first, text in enumerate(lines):
        if text.rstrip() == keyword:
            for last in range(first + 1, len(lines)):
                if lines[last].rstrip() == "end":
                    return first + 1, last
            raise RuleError(f"{where}: section '{keyword}' at line {first + 1} has no end")
    raise RuleError(f"{where}: no '{keyword}' section")


def _whole(token, where, line, what):
    if not re.fullmatch(r"-?\d+", token):
        raise RuleError(f"{where} line {line}: {what} '{token}' is not a whole number")
    return int(token)


def _aliases(lines, where):
    first, last = _section(lines, "aliases", where)
    table = {}
    for line, text in _logical_lines(lines, first, last):
        words = text.split()
        if len(words) != 2:
            raise RuleError(f"{where} line {line}: cannot read alias '{text.strip()}'")
        table[words[0]] = words[1].split(",")
    return table


def _expand(items, aliases, seen=()):
    types = set()
    for item in items:
        item = item.lstrip("*")
        if item in aliases and item not in seen:
            types |= _expand(aliases[item], aliases, seen + (item,))
        else:
            types.add(item)
    return types


def _layer_types(token, aliases):
    """Magic types named by a layer token, leaving out a negated group."""
    if token.startswith("~"):
        return set()
    token = token.split("/")[0] if not token.startswith("(") else token.split(")/")[0]
    return _expand(token.strip("()").split(","), aliases)


def _cif_styles(lines, where):
    """Scale and layer blocks of each cifoutput style."""
    first, last = _section(lines, "cifoutput", where)
    styles, style, block = {}, None, None
    for line, text in _logical_lines(lines, first, last):
        words = text.split()
        if words[0] == "style":
            style = styles.setdefault(words[1], {"unit": None, "lambda": None, "blocks": []})
            block = None
        elif style is None:
            continue
        elif words[0] == "scalefactor":
            numbers = [word for word in words[1:] if word.isdigit()]
            units = [word for word in words[1:] if not word.isdigit()]
            if len(numbers) != 1 or len(units) > 1 or (units and units[0] not in CIF_UNITS_NM):
                raise RuleError(f"{where} line {line}: cannot read scalefactor '{text.strip()}'")
            style["unit"] = CIF_UNITS_NM[units[0] if units else None]
            style["lambda"] = int(numbers[0]) * style["unit"]
        elif words[0] in ("layer", "templayer"):
            types = words[2].split(",") if len(words) > 2 else []
            block = {"name": words[1], "types": types, "line": line, "operations": []}
            style["blocks"].append(block)
        elif words[0] == "render":
            block = None
        elif block is not None:
            block["operations"].append((line, words))
    return styles


def _style(styles, name, where):
    if name not in styles:
        raise RuleError(f"{where}: cifoutput has no style '{name}'")
    if styles[name]["unit"] is None:
        raise RuleError(f"{where}: cifoutput style '{name}' has no scalefactor")
    return styles[name]


def _read_drc(lines, aliases, styles, where):
    """Entries of the DRC section statements active in the full variant."""
    first, last = _section(lines, "drc", where)
    entries = []
    scale, cif, active = None, None, True
    for line, text in _logical_lines(lines, first, last):
        tokens, quoted = _tokens(text)
        keyword, arguments = tokens[0], tokens[1:]
        quoted = None if quoted is None else quoted - 1

        # Track style settings and variants
        if keyword == "scalefactor":
            scale = _whole(arguments[0] if arguments else "", where, line, "scalefactor")
            continue
        if keyword == "cifstyle":
            cif = _style(styles, arguments[0] if arguments else "", where)
            continue
        if keyword == "variants":
            names = [name.strip() for name in " ".join(arguments).split(",")]
            active = names == ["*"] or "(full)" in names
            continue
        if keyword in NO_VALUE:
            continue
        if keyword not in STATEMENTS:
            raise RuleError(f"{where} line {line}: unknown DRC statement '{keyword}'")

        # Read the value and the rule name
        kind, position, layer_positions = STATEMENTS[keyword]
        if quoted is None or quoted <= position:
            raise RuleError(f"{where} line {line}: '{keyword}' statement has no message after its value")
        amount = _whole(arguments[position], where, line, f"{keyword} value")
        for other in OTHER_NUMBERS.get(keyword, ()):
            _whole(arguments[other] if other < quoted else "", where, line, f"{keyword} argument")
        match = re.search(r"\(([^()]+)\)\s*$", arguments[quoted])
        if not match:
            raise RuleError(f"{where} line {line}: message '{arguments[quoted]}' names no rule")
        if not active:
            continue

        # Convert to nm or nm^2
        if keyword in CIF_RULES:
            if cif is None:
                raise RuleError(f"{where} line {line}: cif rule before any cifstyle")
            unit = cif["unit"]
        else:
            if scale is None or cif is None:
                raise RuleError(f"{where} line {line}: rule before the DRC scalefactor and cifstyle")
            unit = cif["lambda"] / scale
        if keyword == "cifmaxwidth" and amount == 0:
            kind = "presence"
        amount = amount * unit * unit if kind == "area" else amount * unit

        types = set()
        for index in layer_positions:
            types |= _layer_types(arguments[index], aliases)
        name = " ".join(match.group(1).split())
        entries.append(Entry(name, amount, kind, "DRC", f"{where} DRC section line {line}",
                             frozenset(types)))
    return entries


def _read_gds(styles, where):
    """Grow and bridge values with which GDS output makes npc and hvtp."""
    style = _style(styles, "gdsii", where)
    entries = []
    for layer, source_type, operation, name in GDS_RULES:
        for block in style["blocks"]:
            if block["name"] != layer or source_type not in block["types"]:
                continue
            steps = [(line, words) for line, words in block["operations"] if words[0] == operation]

            # Take the first grow only, because a later grow and shrink pair closes notches
            if operation == "grow":
                steps = steps[:1]
            for line, words in steps:
                amount = _whole(words[1] if len(words) > 1 else "", where, line, operation)
                entries.append(Entry(name, amount * style["unit"], operation, "GDS output",
                                     f"{where} GDS output layer {layer} {operation} line {line}",
                                     frozenset(block["types"])))
    return entries


def _reach_chains(styles, where):
    """Total grow of each latch-up reach layer in the DRC output style, in nm."""
    style = _style(styles, "drc", where)
    chains = {}
    for block in style["blocks"]:
        if block["name"] not in REACH_LAYERS.values():
            continue
        total = 0
        for line, words in block["operations"]:
            if words[0] not in REACH_OPERATIONS:
                raise RuleError(f"{where} line {line}: '{words[0]}' in {block['name']} is not a grow step")
            if words[0] == "grow":
                total += _whole(words[1] if len(words) > 1 else "", where, line, "grow")
        chains[block["name"]] = total * style["unit"]
    return chains


def _call_before(text, where, line):
    """Method name and top-level arguments of the call that ends text."""
    if not text.endswith(")"):
        raise RuleError(f"{where} line {line}: no check before .output")
    depth = 0
    for index in range(len(text) - 1, -1, -1):
        depth += {")": 1, "(": -1}.get(text[index], 0)
        if depth == 0:
            break
    method = re.search(r"\.(\w+)$", text[:index])
    if not method:
        raise RuleError(f"{where} line {line}: no check before .output")
    arguments, depth, current = [], 0, ""
    for character in text[index + 1:-1]:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "," and depth == 0:
            arguments.append(current.strip())
            current = ""
        else:
            current += character
    arguments.append(current.strip())
    return method.group(1), arguments


def _read_deck(lines, where):
    entries = []
    for line, text in enumerate(lines, 1):
        if text.lstrip().startswith("#"):
            continue
        for match in re.finditer(r"\.output\(\s*[\"']([^\"']+)[\"']", text):
            if match.group(1) not in DECK_RULES:
                continue
            deck_name = match.group(1)
            method, arguments = _call_before(text[:match.start()].strip(), where, line)
            if method not in DECK_KINDS:
                raise RuleError(f"{where} line {line}: cannot read a value from '.{method}' for {deck_name}")
            numbers = [argument for argument in arguments if NUMBER.fullmatch(argument)]
            if len(numbers) != 1:
                raise RuleError(f"{where} line {line}: {deck_name} has no single value in {arguments}")
            name = DECK_RULES[deck_name]
            label = f"{where} line {line}" + ("" if name == deck_name else f" (as {deck_name})")
            entries.append(Entry(name, round(float(numbers[0]) * 1000, 6), DECK_KINDS[method],
                                 "KLayout deck", label))
    return entries


def _derive(table):
    """Single rules solved from combined messages whose other terms are known."""
    def known(name):
        for candidate in (name, ALIASES.get(name)):
            found = table.get(candidate)
            if found:
                if any(e.kind in ("area", "presence") for e in found):
                    return None
                if all(_same(e.amount, found[0].amount) for e in found):
                    return found[0].amount, candidate
                return None
        return None

    def missing(name):
        return not table.get(name) and not table.get(ALIASES.get(name))

    pending = []
    for entries in table.values():
        for entry in entries:
            if EXPRESSION.fullmatch(entry.name) and entry.kind not in ("area", "presence"):
                pieces = re.findall(rf"([+-]?)\s*{TERM}", entry.name)
                terms = [(-1 if sign == "-" else 1) * int(factor or 1) for sign, factor, _ in pieces]
                pending.append((entry, list(zip(terms, [name for _, _, name in pieces]))))

    changed = True
    while changed:
        changed = False
        for entry, terms in list(pending):
            unknown = [(factor, name) for factor, name in terms if missing(name)]
            if len(unknown) != 1:
                continue
            others = [(factor, name, known(name)) for factor, name in terms if (factor, name) != unknown[0]]
            if any(value is None for _, _, value in others):
                continue
            factor, name = unknown[0]
            amount = (entry.amount - sum(f * value[0] for f, _, value in others)) / factor
            used = ", ".join(value[1] for _, _, value in others)
            table.setdefault(name, []).append(Entry(
                name, amount, entry.kind, entry.section,
                f"derived from '{entry.name}' ({entry.source}) less {used}", entry.layers, True))
            pending.remove((entry, terms))
            changed = True


def _check(table):
    problems = []
    for name, entries in sorted(table.items()):
        sections = {e.section for e in entries}
        if len(sections) > 1 and not all(_same(e.amount, entries[0].amount) for e in entries):
            values = "; ".join(f"{e.value:g} from {e.source}" for e in entries)
            problems.append(f"rule '{name}' disagrees between sources: {values}")
    missing = [name for name in REQUIRED if not table.get(name)]
    if missing:
        problems.append("required rules missing: " + ", ".join(missing))
    for name in REQUIRED:
        for entry in table.get(name, ()):
            if entry.amount <= 0:
                problems.append(f"required rule '{name}' is {entry.value:g} at {entry.source}")
    if problems:
        raise RuleError("\n".join(problems))


class Rules:
    def __init__(self, entries, chains, where):
        self._table = {}
        for entry in entries:
            self._table.setdefault(entry.name, []).append(entry)
        self._chains = chains
        self._where = where
        _derive(self._table)
        _check(self._table)

    def entries(self, name):
        if name not in self._table:
            raise RuleError(f"rule '{name}' is in none of: {self._where}")
        return tuple(self._table[name])

    def value(self, name, of=None):
        entries = self.entries(name)
        if of is not None:
            entries = tuple(e for e in entries if of in e.layers)
            if not entries:
                raise RuleError(f"rule '{name}' has no statement for '{of}'")
        measured = [e for e in entries if e.kind != "presence"]
        if not measured:
            raise RuleError(f"rule '{name}' is a presence rule with no value")
        if not all(_same(e.amount, measured[0].amount) and (e.kind == "area") == (measured[0].kind == "area")
                   for e in measured):
            values = "; ".join(f"{e.value:g} ({e.kind}) at {e.source}" for e in measured)
            raise RuleError(f"rule '{name}' has several values, select one with value(name, of=TYPE): {values}")
        return measured[0].value

    def __getitem__(self, name):
        return self.value(name)

    def __contains__(self, name):
        return name in self._table

    def source(self, name):
        return "; ".join(e.source for e in self.entries(name))

    def kind(self, name):
        kinds = []
        for entry in self.entries(name):
            if entry.kind not in kinds:
                kinds.append(entry.kind)
        return "/".join(kinds)

    def names(self):
        return sorted(self._table)

    def latchup_reach_um(self, name):
        """Distance a tap covers: the grow chain plus half a tap contact."""
        if name not in REACH_LAYERS:
            raise RuleError(f"no latch-up reach is known for '{name}' (known: {', '.join(REACH_LAYERS)})")
        layer = REACH_LAYERS[name]
        if layer not in self._chains:
            raise RuleError(f"templayer {layer} for {name} is missing from the DRC output style")
        return (self._chains[layer] + self.value("licon.1") * 1000 / 2) / 1000


_cache = {}


def _read_lines(path):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise RuleError(f"cannot read rule file {path}: {error.strerror}") from None


def load_rules(tech=None, deck=None):
    tech = Path(tech) if tech is not None else pdk.magic_tech()
    deck = Path(deck) if deck is not None else pdk.klayout_deck()
    try:
        key = tuple((str(p.resolve()), p.stat().st_mtime_ns, p.stat().st_size) for p in (tech, deck))
    except OSError as error:
        raise RuleError(f"cannot read rule file {error.filename}: {error.strerror}") from None
    if key not in _cache:
        tech_lines, deck_lines = _read_lines(tech), _read_lines(deck)
        aliases = _aliases(tech_lines, tech.name)
        styles = _cif_styles(tech_lines, tech.name)

        # Read the three sources, deck ahead of GDS output
        entries = (_read_drc(tech_lines, aliases, styles, tech.name)
                   + _read_deck(deck_lines, deck.name)
                   + _read_gds(styles, tech.name))
        chains = _reach_chains(styles, tech.name)
        where = f"{tech.name} DRC section, {tech.name} GDS output section, {deck.name}"
        _cache[key] = Rules(entries, chains, where)
    return _cache[key]
