"""A small Liberty reader: groups, simple attributes (key : value;) and complex ones (key (args);).

Enough for what Stelvo reads back from its own Liberty (stelvo/verilog.py, the tests). Fails with a message on
text it cannot read.
"""
import dataclasses
import math
import re

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.!+\-*&|^\[\]:]+)|(\\\n)|([(){};,]))', re.S)


class LibertyParseError(Exception):
    pass


@dataclasses.dataclass
class Group:
    kind: str
    args: list
    attributes: dict = dataclasses.field(default_factory=dict)
    complex: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.args and group.args[0] == name]
        if len(found) != 1:
            raise LibertyParseError(f"{self.kind} {self.args[:1]}: {len(found)} {kind} groups named {name}")
        return found[0]


def tokens(text):
    at, found = 0, []
    text = text.rstrip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            line = text.count("\n", 0, at) + 1
            raise LibertyParseError(f"line {line}: cannot read {text[at:at + 30]!r}")
        at = match.end()
        if match.group(1) or match.group(4):
            continue
        found.append(match.group(2) or match.group(3) or match.group(5))
    return found


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text):
    """The top group (library)."""
    words = tokens(text)
    if not words:
        raise LibertyParseError("no library group: the text is empty")
    group, at = _group(words, 0)
    if at != len(words):
        raise LibertyParseError(f"text after the library group: {' '.join(words[at:at + 5])!r}")
    return group


def _args(words, at):
    if at >= len(words):
        raise LibertyParseError("the text ends where '(' is expected")
    if words[at] != "(":
        raise LibertyParseError(f"expected '(' at {' '.join(words[at:at + 5])!r}")
    args, at = [], at + 1
    while at < len(words) and words[at] != ")":
        if words[at] != ",":
            args.append(unquote(words[at]))
        at += 1
    if at >= len(words):
        raise LibertyParseError("an argument list does not close")
    return args, at + 1


def _group(words, at):
    kind = words[at]
    args, at = _args(words, at + 1)
    if at >= len(words) or words[at] != "{":
        raise LibertyParseError(f"group {kind} has no body")
    group, at = Group(kind, args), at + 1
    while True:
        if at >= len(words):
            raise LibertyParseError(f"group {kind} ({', '.join(args)}) does not close (truncated?)")
        word = words[at]
        if word == "}":
            return group, at + 1
        if at + 1 < len(words) and words[at + 1] == ":":
            if at + 3 >= len(words) or words[at + 3] != ";":
                raise LibertyParseError(f"attribute {word} does not end with ';'")
            group.attributes[word] = unquote(words[at + 2])
            at += 4
        elif at + 1 < len(words) and words[at + 1] == "(":
            args, after = _args(words, at + 1)
            if after < len(words) and words[after] == "{":
                child, at = _group(words, at)
                group.groups.append(child)
            elif after < len(words) and words[after] == ";":
                group.complex.setdefault(word, []).append(args)
                at = after + 1
            else:
                raise LibertyParseError(f"{word} (...) is followed by neither '{{' nor ';'")
        else:
            raise LibertyParseError(f"cannot read {' '.join(words[at:at + 4])!r}")


def values(group):
    """The numbers of a table's values (...), row by row."""
    rows = group.complex.get("values")
    if not rows:
        raise LibertyParseError(f"{group.kind} has no values")
    try:
        table = [[float(word) for word in re.split(r"[,\s]+", row.strip()) if word] for row in rows[0]]
    except ValueError as error:
        raise LibertyParseError(f"{group.kind}: garbled values: {error}") from None
    if not all(math.isfinite(value) for row in table for value in row):
        raise LibertyParseError(f"{group.kind}: garbled values: {', '.join(rows[0])!r} holds no finite number")
    return table
