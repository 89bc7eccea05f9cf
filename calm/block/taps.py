"""Tap distance"""

import math
import re

from ..rules import load_rules
from ..template import SITE_WIDTH

TAP_PREFIX = "TAP_"
REACH_RULES = ("LU.2", "LU.3")
DEF_UNITS = re.compile(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", re.MULTILINE)
DEF_ROW = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;",
                     re.MULTILINE)
DEF_COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s.*?\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)\s*;", re.MULTILINE)


class TapError(Exception):
    pass


def reach_nm(rules=None):
    """Least latch-up reach from a tap contact's centre, in nm."""
    rules = rules or load_rules()
    return min(round(rules.latchup_reach_um(name) * 1000) for name in REACH_RULES)


def distance_sites(reach, site, tap_sites=1):
    """Largest tapcell distance in whole sites that keeps every point within the reach.

    tapcell puts a row's first tap one distance from the row's start, and the two rows that
    share a well band hold a tap every distance between them, so the farthest point of a
    band is the row's start, one distance and half a tap from the first tap's contact.
    """
    if reach <= 0 or site <= 0 or tap_sites < 1:
        raise TapError(f"reach {reach} nm, site {site} nm and tap width {tap_sites} sites must be positive")
    half_tap = tap_sites * site / 2

    # Keep strictly inside the reach, which Magic's grow chain ends on
    sites = math.floor((reach - half_tap) / site)
    if sites * site + half_tap >= reach:
        sites -= 1
    if sites < 1:
        raise TapError(f"a reach of {reach} nm leaves no whole site between taps")
    return sites


def tap_distance_um(rules=None):
    return distance_sites(reach_nm(rules), SITE_WIDTH) * SITE_WIDTH / 1000


def _rows(text):
    for line in text.splitlines():
        if line.split()[:1] == ["ROW"] and not DEF_ROW.match(line):
            raise TapError(f"unread ROW line: {line.strip()}")
    rows = []
    for name, site, x, y, orientation, count, step in DEF_ROW.findall(text):
        if orientation not in ("N", "FS"):
            raise TapError(f"row {name} is in {orientation}; only N and FS rows are read")
        rows.append({"name": name, "x": int(x), "y": int(y), "orientation": orientation,
                     "end": int(x) + int(count) * int(step), "taps": []})
    if not rows:
        raise TapError("the DEF holds no ROW line")
    return rows


def farthest_point(text, tap_master, tap_width_um):
    """Farthest point of any row from the contact of a tapcell tap in its well band.

    Returns the distance in um, the row's name and the band (p or n). Taps placed as filler
    are left out, so the figure is the tapcell pattern's own.
    """
    units = DEF_UNITS.search(text)
    if not units:
        raise TapError("the DEF has no UNITS DISTANCE MICRONS line")
    scale = int(units.group(1))
    tap_width = round(tap_width_um * scale)
    rows = _rows(text)
    by_y = {row["y"]: row for row in rows}
    heights = sorted({b["y"] - a["y"] for a, b in zip(sorted(rows, key=lambda r: r["y"]),
                                                       sorted(rows, key=lambda r: r["y"])[1:])})
    if len(heights) > 1:
        raise TapError(f"rows are not evenly spaced ({heights})")
    height = heights[0] if heights else None

    # Collect tapcell's taps by row
    found = 0
    for name, master, x, y, orientation in DEF_COMPONENT.findall(text):
        if master != tap_master or not name.startswith(TAP_PREFIX):
            continue
        if int(y) not in by_y:
            raise TapError(f"tap {name} at y {y} sits on no row")
        by_y[int(y)]["taps"].append(int(x) + tap_width // 2)
        found += 1
    if not found:
        raise TapError(f"the DEF holds no {tap_master} placed by tapcell (prefix {TAP_PREFIX})")

    # Pair rows across their shared rails
    worst = None
    for row in rows:
        ground_below = row["orientation"] == "N"
        for band, below in (("p", ground_below), ("n", not ground_below)):
            neighbour = by_y.get(row["y"] - height if below else row["y"] + height) if height else None
            contacts = sorted(row["taps"] + (neighbour["taps"] if neighbour else []))
            if not contacts:
                gap = row["end"] - row["x"]
            else:
                steps = [right - left for left, right in zip(contacts, contacts[1:])]
                gap = max([contacts[0] - row["x"], row["end"] - contacts[-1]] + [step / 2 for step in steps])
            if worst is None or gap > worst[0]:
                worst = (gap, row["name"], band)
    return worst[0] / scale, worst[1], worst[2]
