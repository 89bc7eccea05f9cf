"""DEF sections"""

import re

KINDS = {"PINS": "pin", "NETS": "net", "COMPONENTS": "component"}


def entries(def_text, section, error):
    """The text of each entry of a DEF section, held to the count the section declares."""
    match = re.search(rf"^\s*{section}\s+(\d+)\s*;(.*?)^\s*END {section}\b", def_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise error(f"the DEF has no {section} section")
    found = []
    for entry in match.group(2).split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 2:
            raise error(f"unread DEF {KINDS[section]}: {' '.join(words[:6])}")
        found.append(entry)
    if len(found) != int(match.group(1)):
        raise error(f"the DEF declares {match.group(1)} {KINDS[section]}s but lists {len(found)}")
    return found
