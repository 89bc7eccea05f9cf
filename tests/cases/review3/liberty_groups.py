"""Liberty groups for the review cases"""

import re

LEXEME = re.compile(r'\s*(?:/\*.*?\*/|("(?:[^"\\]|\\.)*")|([{}();:,])|\\\n|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def table(self, name):
        """A table's index_1, index_2 and values as lists of floats."""
        found = self.find(name)
        if len(found) != 1:
            raise ValueError(f"{self.kind} {self.names}: {len(found)} {name} tables")
        complex_ = found[0].complex
        rows = [[float(item) for item in row.split(",")] for row in complex_["values"][0]]
        return ([float(item) for item in complex_["index_1"][0][0].split(",")],
                [float(item) for item in complex_["index_2"][0][0].split(",")], rows)


def read(path):
    tokens = []
    text = open(path).read()
    position = 0
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise ValueError(f"{path}: cannot read at {text[position:position + 30]!r}")
            break
        position = match.end()
        string, symbol, word = match.groups()
        if string or symbol or word:
            tokens.append(string[1:-1] if string else symbol or word)
    tokens.reverse()

    def arguments():
        values = []
        while (token := tokens.pop()) != ")":
            if token != ",":
                values.append(token)
        return values

    def body(group):
        while (name := tokens.pop()) != "}":
            following = tokens.pop()
            if following == ":":
                group.attributes[name] = tokens.pop()
                tokens.pop()
            else:
                values = arguments()
                if tokens.pop() == "{":
                    group.groups.append(body(Group(name, values)))
                else:
                    group.complex.setdefault(name, []).append(values)
        return group

    kind, _ = tokens.pop(), tokens.pop()
    library = Group(kind, arguments())
    if tokens.pop() != "{":
        raise ValueError(f"{path}: the library group has no body")
    return body(library)
