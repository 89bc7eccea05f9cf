"""Antenna report of the routed block"""

import re
from dataclasses import dataclass

from .deffile import entries as entries_of

NET = re.compile(r"^Net: (\S+)$")
PIN = re.compile(r"^  Pin: +(\S+) \((\S+)\)$")
LAYER = re.compile(r"^    Layer: (\S+)$")
RATIO = re.compile(r"^      (Partial|Cumulative) area ratio: +(\d+(?:\.\d+)?)$")
REQUIRED = re.compile(r"^      Required ratio: +(\d+(?:\.\d+)?) \((Gate area|Side area|Cumulative area"
                      r"|Cumulative side area)\) ?(\(VIOLATED\))? *$")
FOUND = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
MACRO = re.compile(r"^MACRO (\S+)$(.*?)^END \1$", re.MULTILINE | re.DOTALL)
LEF_PIN = re.compile(r"^  PIN (\S+)$(.*?)^  END \1$", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\(\s*(\S+)\s+(\S+)\s*\)")
WIRED = re.compile(r"\+\s*(ROUTED|FIXED|COVER|NOSHIELD)\b")
GAP = "gap:antenna:"
GAP_REASON = re.compile(r"^(\S+) (gate|side) area ratio (\d+(?:\.\d+)?) against (\d+(?:\.\d+)?)\b")
GAP_FORM = "LAYER side area ratio R against L (or gate area), then why"
# Ratios are printed to two decimals
PRINTED = 0.005


class AntennaReportError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    net: str
    pin: str
    layer: str
    kind: str
    ratio: float
    required: float
    violated: bool

    @property
    def excess(self):
        return self.ratio / self.required if self.required else float("inf")


def read_report(text):
    """Every net of a verbose check_antennas report, with the ratios of each gate pin."""
    nets = {}
    net = pin = layer = ratio = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if (match := NET.match(line)) and ratio is None:
            net, pin, layer, ratio = match.group(1), None, None, None
            if net in nets:
                raise AntennaReportError(f"line {number}: net {net} is reported twice")
            nets[net] = {}
        elif (match := PIN.match(line)) and net and ratio is None:
            pin, layer = match.group(1), None
            if pin in nets[net]:
                raise AntennaReportError(f"line {number}: pin {pin} is reported twice")
            nets[net][pin] = []
        elif (match := LAYER.match(line)) and pin and ratio is None:
            layer = match.group(1)
        elif (match := RATIO.match(line)) and layer and ratio is None:
            ratio = float(match.group(2))
        elif (match := REQUIRED.match(line)) and ratio is not None:
            entry = Entry(net, pin, layer, match.group(2), ratio, float(match.group(1)), bool(match.group(3)))
            past = entry.ratio > entry.required if entry.required else False
            if entry.violated != past and entry.ratio != entry.required:
                raise AntennaReportError(f"line {number}: ratio {entry.ratio:.2f} against {entry.required:.2f}"
                                         f" is {'' if entry.violated else 'not '}marked violated")
            nets[net][pin].append(entry)
            ratio = None
        else:
            raise AntennaReportError(f"line {number}: unread antenna report line: {line.strip()[:80]}")
    if ratio is not None:
        raise AntennaReportError("the antenna report ends inside an entry")
    return nets


def entries(net_pins):
    return [entry for pin_entries in net_pins.values() for entry in pin_entries]


def def_nets(def_text):
    """Each net's connections, and whether it carries wires."""
    nets = {}
    for entry in entries_of(def_text, "NETS", AntennaReportError):
        head = entry.split("+", 1)[0]
        nets[entry.split()[1].replace("\\", "")] = (CONNECTION.findall(head), bool(WIRED.search(entry)))
    return nets


def lef_gate_pins(lef_texts):
    """Pins with a gate area, by macro; refuses a signal input with no antenna area."""
    pins = {}
    for text in lef_texts:
        for macro, body in MACRO.findall(text):
            pins[macro] = set()
            for pin, pin_body in LEF_PIN.findall(body):
                if "ANTENNAGATEAREA" in pin_body:
                    pins[macro].add(pin)
                elif "DIRECTION INPUT" in pin_body and "USE SIGNAL" in pin_body and "ANTENNADIFFAREA" not in pin_body:
                    raise AntennaReportError(f"{macro}: input {pin} has no antenna area in its LEF,"
                                             " so check_antennas cannot judge its nets")
    if not any(pins.values()):
        raise AntennaReportError("no cell LEF gives a gate area, so check_antennas can find nothing")
    return pins


def def_gate_pins(def_text, macro_pins):
    """Instance pins with a gate area by net, and the nets that check_antennas must report."""
    macros = {}
    for entry in entries_of(def_text, "COMPONENTS", AntennaReportError):
        words = entry.split()
        if len(words) < 3:
            raise AntennaReportError(f"unread DEF component: {' '.join(words)}")
        macros[words[1].replace("\\", "")] = words[2]
    found = {}
    required = set()
    for name, (connections, wired) in def_nets(def_text).items():
        found[name] = set()
        if wired or len(connections) > 1:
            required.add(name)
        for instance, pin in connections:
            instance = instance.replace("\\", "")
            if instance == "PIN":
                continue
            if instance not in macros:
                raise AntennaReportError(f"net {name} reaches {instance}, which the DEF does not place")
            if macros[instance] not in macro_pins:
                raise AntennaReportError(f"{macros[instance]} has no LEF")
            if pin in macro_pins[macros[instance]]:
                found[name].add(f"{instance}/{pin}")
    return found, required


def listed(pending_text):
    """Antenna gaps of signoff/pending: the worst entry that each row holds, by net."""
    rows = {}
    for line in pending_text.splitlines():
        if not line.startswith(GAP):
            continue
        key, _, reason = line.partition(" ")
        net = key[len(GAP):]
        match = GAP_REASON.match(reason.strip())
        if not net or not match:
            raise AntennaReportError(f"signoff/pending: {key} does not give its figures as '{GAP_FORM}'")
        layer, kind, ratio, required = match.groups()
        rows[net] = (layer, f"{kind.capitalize()} area", float(ratio), float(required))
    return rows


def check(report_text, log_text, def_text, lef_texts, pending_text):
    """Entries by net; fails on an unread report and on a violation that pending does not list."""
    nets = read_report(report_text)
    counts = FOUND.findall(log_text)
    if len(counts) != 1:
        raise AntennaReportError(f"the OpenROAD log holds {len(counts)} antenna summaries, not one")
    expected, required = def_gate_pins(def_text, lef_gate_pins(lef_texts))

    # Expect every net with wires or two connections, and no other
    missing = sorted(required - set(nets))
    extra = sorted(set(nets) - set(expected))
    if missing or extra:
        raise AntennaReportError(f"the antenna report does not name the DEF's nets (missing {missing[:3]},"
                                 f" unknown {extra[:3]})")
    for net in sorted(nets):
        seen, pins = set(nets[net]), expected[net]
        if seen != pins:
            raise AntennaReportError(f"net {net}: the report judges gates {sorted(seen)[:3]},"
                                     f" the DEF and LEFs give {sorted(pins)[:3]}")
    violated = {net: [entry for entry in entries(pins) if entry.violated] for net, pins in nets.items()}
    violated = {net: found for net, found in violated.items() if found}
    if len(violated) != int(counts[0]):
        raise AntennaReportError(f"the log finds {counts[0]} net violations, the report {len(violated)}")

    # Hold violations against the pending list
    known = listed(pending_text)
    new = sorted(set(violated) - set(known))
    if new:
        first = max(violated[new[0]], key=lambda entry: entry.excess)
        raise AntennaReportError(
            f"{len(new)} nets break an antenna rule that signoff/pending does not list, first {new[0]}:"
            f" {first.kind} ratio {first.ratio:.2f} on {first.layer} against {first.required:.2f}"
            f" at {first.pin}; a violation that needs a diode is listed as {GAP}NET '{GAP_FORM}'")
    for net in sorted(set(violated) & set(known)):
        first = max(violated[net], key=lambda entry: entry.excess)
        layer, kind, ratio, required = known[net]
        if (first.layer, first.kind) != (layer, kind) or first.ratio > ratio + PRINTED \
                or abs(first.required - required) > PRINTED:
            raise AntennaReportError(
                f"net {net} now breaks its antenna rule worst with {first.kind} ratio {first.ratio:.2f} on"
                f" {first.layer} against {first.required:.2f}, past what signoff/pending holds"
                f" ({kind} ratio {ratio:.2f} on {layer} against {required:.2f})")
    stale = sorted(set(known) - set(violated))
    if stale:
        raise AntennaReportError(f"signoff/pending lists antenna gaps that no longer fail: {', '.join(stale)}")
    return nets


def worst(nets):
    """The entry nearest its limit, among those with a limit."""
    limited = [entry for pins in nets.values() for entry in entries(pins) if entry.required]
    return max(limited, key=lambda entry: entry.excess) if limited else None
