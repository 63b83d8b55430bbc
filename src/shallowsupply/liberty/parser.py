import gzip
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    def __init__(self, message, filename=None, line=None):
        where = f"{filename}:{line}: " if line else f"{filename}: " if filename else ""
        super().__init__(where + message)
        self.filename = filename
        self.line = line


class Quoted(str):
    """Text that stood between double quotes in the source."""

    __slots__ = ()


_MISSING = object()
WORD = re.compile(r"[A-Za-z0-9_.+\-\[\]]+")


def number_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def value_text(value, like=None):
    if isinstance(value, str):
        return Quoted(value) if isinstance(like, Quoted) else value
    text = number_text(value)
    return Quoted(text) if isinstance(like, Quoted) else text


@dataclass(slots=True)
class Attr:
    name: str
    value: str
    offset: int = field(default=None, compare=False)

    def copy(self):
        return Attr(self.name, self.value)


@dataclass(slots=True)
class Complex:
    name: str
    values: list
    offset: int = field(default=None, compare=False)

    def copy(self):
        return Complex(self.name, list(self.values))


@dataclass(slots=True, repr=False)
class Group:
    kind: str
    args: list
    items: list = field(default_factory=list)
    parent: "Group" = field(default=None, compare=False)
    offset: int = field(default=None, compare=False)

    def __repr__(self):
        return f"Group({self.label}, {len(self.items)} items)"

    @property
    def label(self):
        return f"{self.kind} ({', '.join(self.args)})"

    @property
    def name(self):
        return self.args[0] if self.args else ""

    @property
    def path(self):
        labels = []
        group = self
        while group is not None:
            labels.append(group.label)
            group = group.parent
        return "/".join(reversed(labels))

    def add(self, item):
        if isinstance(item, Group):
            item.parent = self
        self.items.append(item)
        return item

    def copy(self):
        twin = Group(self.kind, list(self.args))
        for item in self.items:
            twin.add(item.copy())
        return twin

    # children

    def groups(self, kind=None):
        return [item for item in self.items
                if isinstance(item, Group) and (kind is None or item.kind == kind)]

    def group(self, kind, name=None):
        for item in self.items:
            if isinstance(item, Group) and item.kind == kind and (name is None or item.name == name):
                return item
        wanted = kind if name is None else f"{kind} ({name})"
        raise LibertyError(f"{self.path}: no group {wanted}")

    def cells(self):
        return self.groups("cell")

    # attributes

    def find(self, name):
        for item in self.items:
            if not isinstance(item, Group) and item.name == name:
                return item
        return None

    def attr(self, name):
        item = self.find(name)
        if item is None:
            raise LibertyError(f"{self.path}: no attribute {name}")
        return item

    def get(self, name, default=_MISSING):
        item = self.find(name)
        if item is None:
            if default is _MISSING:
                raise LibertyError(f"{self.path}: no attribute {name}")
            return default
        return item.value if isinstance(item, Attr) else item.values

    def number(self, name):
        text = self.get(name)
        try:
            return float(text)
        except (TypeError, ValueError):
            raise LibertyError(f"{self.path}: {name} is not a number: {text!r}") from None

    def set(self, name, value):
        """Replace the first attribute called name, or add it after the last attribute."""
        old = self.find(name)
        if isinstance(value, (list, tuple)):
            like = old.values[0] if isinstance(old, Complex) and old.values else None
            item = Complex(name, [value_text(v, like) for v in value])
        else:
            item = Attr(name, value_text(value, old.value if isinstance(old, Attr) else None))
        if old is not None:
            self.items[self.items.index(old)] = item
            return item
        place = len(self.items)
        while place and isinstance(self.items[place - 1], Group):
            place -= 1
        self.items.insert(place, item)
        return item

    def remove(self, name):
        kept = [item for item in self.items if isinstance(item, Group) or item.name != name]
        if len(kept) == len(self.items):
            raise LibertyError(f"{self.path}: no attribute {name}")
        self.items[:] = kept


# tokens

# the blank and string patterns are unrolled loops, which sre runs far faster
# than an alternation tried at every character
_TOKEN = re.compile(r"""
    \s* (?: (?: \\[ \t]*\r?\n | /\*.*?\*/ ) \s* )*
    (?:
        (?P<string>"[^"\\\n]*(?:\\.[^"\\\n]*)*")
      | (?P<punct>[{}():;,])
      | (?P<word>WORD)
      | (?P<end>\Z)
      | (?P<bad>.)
    )""".replace("WORD", WORD.pattern), re.S | re.X)


class _Reader:
    def __init__(self, text, filename):
        self.text = text
        self.filename = filename
        self.matches = _TOKEN.finditer(text)
        self.last_end = 0
        self.ahead = self._scan()

    def _scan(self):
        match = next(self.matches)
        kind = match.lastgroup
        start = match.start(kind)
        if kind == "bad":
            self._bad(start)
        return kind, match.group(kind), start, match.end()

    def _bad(self, start):
        text = self.text
        if text.startswith("/*", start):
            self.fail("comment is never closed", start)
        if text[start] == '"':
            self.fail("string is not closed on its line", start)
        self.fail(f"unknown token {text[start]!r}", start)

    def line(self, offset):
        return self.text.count("\n", 0, offset) + 1

    def fail(self, message, offset):
        raise LibertyError(message, self.filename, self.line(offset))

    def peek(self):
        return self.ahead

    def take(self):
        token = self.ahead
        self.last_end = token[3]
        if token[0] != "end":
            self.ahead = self._scan()
        return token

    def value(self):
        kind, text, start, _ = self.take()
        if kind == "string":
            return Quoted(text[1:-1])
        if kind == "word":
            return text
        self.fail(f"expected a value, found {_shown(kind, text)}", start)

    def end_attribute(self, name):
        kind, text, start, _ = self.ahead
        if text == ";" and kind == "punct":
            self.take()
            return

        # liberty lets a newline stand in for the semicolon, and the shipped
        # files rely on it (area in the cell groups, values in the fakerams)
        if (text == "}" and kind == "punct") or kind == "end":
            return
        if "\n" in self.text[self.last_end:start]:
            return
        self.fail(f"missing ';' after {name}", start)


def _shown(kind, text):
    return "end of file" if kind == "end" else repr(text)


# grammar

def _values(reader):
    values = []
    if reader.peek()[1] == ")":
        reader.take()
        return values
    while True:
        values.append(reader.value())
        kind, text, start, _ = reader.take()
        if kind == "punct" and text == ")":
            return values
        if kind != "punct" or text != ",":
            reader.fail(f"expected ',' or ')', found {_shown(kind, text)}", start)


def _statement(reader, parent):
    kind, name, start, _ = reader.take()
    if kind != "word":
        reader.fail(f"expected an attribute or group, found {_shown(kind, name)}", start)
    kind, text, where, _ = reader.take()
    if kind == "punct" and text == ":":
        parent.items.append(Attr(name, reader.value(), start))
        reader.end_attribute(name)
        return
    if kind != "punct" or text != "(":
        reader.fail(f"expected ':' or '(' after {name}, found {_shown(kind, text)}", where)

    args = _values(reader)
    if reader.peek()[1] != "{":
        parent.items.append(Complex(name, args, start))
        reader.end_attribute(name)
        return

    reader.take()
    group = parent.add(Group(name, args, offset=start))
    while True:
        kind, text, _, _ = reader.peek()
        if kind == "punct" and text == "}":
            reader.take()
            return
        if kind == "end":
            _never_closed(reader, group)
        _statement(reader, group)


def _indent(text, offset):
    """Indent of the line holding offset, or None when something stands before offset on that line."""
    start = text.rfind("\n", 0, offset) + 1
    lead = text[start:offset]
    return len(lead.expandtabs(8)) if not lead.strip() else None


def _never_closed(reader, group):
    text = reader.text
    root = group
    while root.parent is not None:
        root = root.parent
    opened = []
    stack = [root]
    while stack:
        item = stack.pop()
        opened.append(item)
        stack.extend(reversed(item.groups()))
    opened = iter(opened[1:])

    # pair every brace with its group again, in file order, and take the first group
    # whose '}' stands left of the group's own opening line: the brace that closed it
    # belongs to an outer group, so the group's own brace is the one missing
    nesting = []
    for match in _TOKEN.finditer(text):
        brace = match.group("punct")
        if brace == "{":
            nesting.append(next(opened))
        elif brace == "}" and nesting:
            closed = nesting.pop()
            close_indent = _indent(text, match.start("punct"))
            open_indent = _indent(text, closed.offset)
            if close_indent is None or open_indent is None or close_indent >= open_indent:
                continue
            labels = []
            item = closed
            while item is not root:
                labels.append(item.label)
                item = item.parent

            # the body ends at the first line that is indented no deeper than the group
            first = reader.line(closed.offset)
            close = reader.line(match.start("punct"))
            lines = text[:match.start("punct")].split("\n")[first:]
            ends = next((number for number, line in enumerate(lines, first + 1)
                         if line.strip() and _indent(line, len(line) - len(line.lstrip())) <= open_indent), close)
            reader.fail(f"{'/'.join(reversed(labels))}: never closed, its '}}' is missing before line {ends}",
                        closed.offset)
    reader.fail(f"{group.label} from line {reader.line(group.offset)} is never closed", reader.last_end)


def parse(text, filename="<text>"):
    reader = _Reader(text, filename)
    holder = Group("file", [])
    _statement(reader, holder)
    top = holder.items[0]
    if not isinstance(top, Group):
        reader.fail(f"{top.name} stands outside any group", reader.last_end)
    top.parent = None
    kind, text, start, _ = reader.peek()
    if kind != "end":
        reader.fail(f"{_shown(kind, text)} after the end of {top.label}", start)
    return top


def read_library(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(error.strerror or str(error), str(path)) from None
    if data[:2] == b"\x1f\x8b":
        try:
            data = gzip.decompress(data)
        except (OSError, EOFError) as error:
            raise LibertyError(f"bad gzip data: {error}", str(path)) from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise LibertyError("not utf-8 text", str(path), line) from None

    # imported here because the check module builds on this one
    from .check import check_library
    return check_library(parse(text, str(path)), text, str(path))
