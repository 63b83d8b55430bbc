import gc
import gzip
import re
from contextlib import contextmanager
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

# a bracket may hold a bus range, as in pin (D[3:0]). OpenSTA lexes '+' as an
# operator unless it signs a number or its exponent, so A+B is three tokens there.
WORD = re.compile(r"(?>[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[Ee][-+]?[0-9]+)?(?![A-Za-z0-9_.+\-\[\]])"
                  r"|(?:[A-Za-z0-9_.\-\]]++|\[(?:[0-9]++:[0-9]++\])?+)++)")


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


@dataclass(slots=True)
class Comment:
    """Text between /* and */. Place is "head" or "tail" for a comment before or after the library group."""

    text: str
    place: str = None

    # consumers look items up by name, and no attribute has this one
    name = None

    def copy(self):
        return Comment(self.text, self.place)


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
        while place and _follows_attributes(self.items[place - 1]):
            place -= 1
        self.items.insert(place, item)
        return item

    def remove(self, name):
        kept = [item for item in self.items if isinstance(item, Group) or item.name != name]
        if len(kept) == len(self.items):
            raise LibertyError(f"{self.path}: no attribute {name}")
        self.items[:] = kept


def _follows_attributes(item):
    return isinstance(item, Group) or (isinstance(item, Comment) and item.place != "head")


# tokens

# the blank and string patterns are unrolled loops, which sre runs far faster
# than an alternation tried at every character
_TOKEN = re.compile(r"""
    \s* (?: \\[ \t]*\r?\n \s* )*
    (?:
        (?P<string>"[^"\\\n]*(?:\\.[^"\\\n]*)*")
      | (?P<punct>[{}():;,])
      | (?P<word>WORD)
      | (?P<comment>/\*.*?\*/)
      | (?P<op>[!&*|'+])
      | (?P<end>\Z)
      | (?P<bad>.)
    )""".replace("WORD", WORD.pattern), re.S | re.X)

_UNUSUAL = frozenset(("comment", "bad"))

# a whole statement in a usual form, which the token reader would read the same
# way: no comment inside, no line joined outside parentheses, words without
# brackets or '+', strings of printable ascii without backslashes, and ';' after
# every attribute. A table group of index strings and values is taken whole.
# Anything else matches the empty group at the end and goes to the token reader.
_STATEMENT = re.compile(r"""
    \s*+
    (?:
        (?P<table>NAME) \s*+ \( \s*+ (?P<template>NAME) \s*+ \) \s*+ { \s*+
        (?: (?P<index_1>index_1) \s*+ \( BLANK "(?P<first>TEXT)" BLANK \) \s*+ ; \s*+ )?
        (?: (?P<index_2>index_2) \s*+ \( BLANK "(?P<second>TEXT)" BLANK \) \s*+ ; \s*+ )?
        (?P<values>values) \s*+ \( BLANK (?P<rows>STRING (?: BLANK , BLANK STRING )*+) BLANK \) \s*+ ; \s*+ }
      | (?P<name>NAME) \s*+
        (?:
            : \s*+ (?: (?P<word>NAME) | "(?P<string>TEXT)" ) \s*+ ;
          | \( BLANK
            (?: (?P<arg_word>NAME) | "(?P<arg_string>TEXT)" | (?P<arg_strings>STRING (?: BLANK , BLANK STRING )++)
              | (?P<args>(?: VALUE (?: BLANK , BLANK VALUE )*+ )?) )
            BLANK \) \s*+ (?P<open>[{;])
        )
      | (?P<close>})
      | (?P<other>)
    )""".replace("VALUE", "(?:STRING|NAME)").replace("STRING", '"TEXT"')
    .replace("TEXT", r"[ -!#-\[\]-~]*+").replace("BLANK", r"\s*+(?:\\[ \t]*+\r?\n\s*+)*+")
    .replace("NAME", r"[A-Za-z0-9_.\-]++"), re.S | re.X)

_ROW = re.compile(r'"([ -!#-\[\]-~]*+)"')
_VALUE = re.compile(r'"([ -!#-\[\]-~]*+)"|([A-Za-z0-9_.\-]++)')


# unquoted boolean values, such as function : !(A&B);
_PIECE = re.compile(r"""
    \s* (?: \\[ \t]*\r?\n \s* )*
    (?:
        (?P<comment>/\*.*?\*/)
      | (?P<name>[A-Za-z_][A-Za-z0-9_.\[\]]*)
      | (?P<sign>[!&*|+'()])
      | (?P<stop>[{};:,"]|\Z)
      | (?P<word>[0-9.+\-\[\]][A-Za-z0-9_.+\-\[\]]*)
      | (?P<bad>.)
    )""", re.S | re.X)

_OPERATORS = "&*|+"


class _Refused(Exception):
    def __init__(self, message, offset):
        super().__init__(message)
        self.offset = offset


class _Expression:
    """Reads the grammar that OpenSTA takes for an unquoted value, and nothing wider."""

    def __init__(self, text, start):
        self.text = text
        self.pieces = _PIECE.finditer(text, start)
        self.comments = []
        self.value = []
        self.last_end = start
        self.advance()

    def advance(self):
        # blanks before a comment are dropped with it
        self.gap = self.last_end
        match = next(self.pieces)
        while match.lastgroup == "comment":
            self.comments.append((match.start("comment"), Comment(match.group("comment")[2:-2])))
            self.gap = match.end()
            match = next(self.pieces)
        kind = match.lastgroup
        self.ahead = kind, match.group(kind), match.start(kind), match.end()

    def take(self):
        kind, text, start, end = self.ahead
        if self.value:
            self.value.append(self.text[self.gap:start])
        self.value.append(text)
        self.last_end = end
        self.advance()

    def refuse(self, wanted):
        kind, text, start, _ = self.ahead
        if kind == "bad":
            raise _Refused(f"unknown token {text!r}", start)
        raise _Refused(f"expected {wanted}, found {_shown(kind, text)}", start)

    def expression(self, depth=0):
        bare = self.operand()
        first = True
        while self.ahead[0] == "sign" and self.ahead[1] in _OPERATORS:
            # OpenSTA parses a name and '*' or '+' at the start of a value as a voltage expression
            if depth == 0 and first and bare and self.ahead[1] in "*+":
                raise _Refused(f"OpenSTA refuses an unquoted value that starts with a name and "
                               f"'{self.ahead[1]}', quote it", self.ahead[2])
            first = False
            self.take()
            self.operand()

    def operand(self):
        """True for a bare name, which is all that can start a voltage expression."""
        if self.ahead[1] == "!" and self.ahead[0] == "sign":
            self.take()
            self.primary()
            return False
        bare = self.primary()
        if self.ahead[1] == "'" and self.ahead[0] == "sign":
            self.take()
            return False
        return bare

    def primary(self):
        kind, text, _, _ = self.ahead
        if kind == "name":
            self.take()
            return True
        if kind == "sign" and text == "(":
            self.take()
            self.expression(depth=1)
            if self.ahead[1] != ")":
                self.refuse("an operator or ')'")
            self.take()
            return False
        self.refuse("a name, '!' or '('")


def read_expression(text, start=0):
    """Value, end offset and inner comments of the unquoted expression at start."""
    expression = _Expression(text, start)
    expression.expression()

    # the statement goes on past the expression only on a new line
    kind, _, after, _ = expression.ahead
    if kind != "stop" and "\n" not in text[expression.last_end:after]:
        expression.refuse("an operator or ';'")
    comments = [comment for offset, comment in expression.comments if offset < expression.last_end]
    return "".join(expression.value), expression.last_end, comments


def is_expression(text):
    try:
        value, _, comments = read_expression(text)
    except _Refused:
        return False
    return value == text and not comments


class _Shared(dict):
    """One object for each text, so that names and index strings that repeat are held once."""

    def __init__(self, make):
        super().__init__()
        self.make = make

    def __missing__(self, text):
        value = self[text] = self.make(text)
        return value


class _Reader:
    def __init__(self, text, filename):
        self.text = text
        self.filename = filename
        self.plain = _Shared(str)
        self.quoted = _Shared(Quoted)
        self.comments = []
        self.matches = _TOKEN.finditer(text)
        self.last_end = 0
        self.ahead = self._scan(next(self.matches))

    def _scan(self, match):
        kind = match.lastgroup
        while kind in _UNUSUAL:
            if kind == "bad":
                self._bad(match.start(kind))
            self.comments.append(Comment(match.group(kind)[2:-2]))
            match = next(self.matches)
            kind = match.lastgroup
        start, end = match.span(kind)
        return kind, self.text[start:end], start, end

    def _bad(self, start):
        text = self.text
        if text.startswith("/*", start):
            self.fail("comment is never closed", start)
        if text[start] == '"':
            self.fail("string is not closed on its line", start)
        self.fail(f"unknown token {text[start]!r}", start)

    def seek(self, offset):
        self.matches = _TOKEN.finditer(self.text, offset)
        self.last_end = offset
        self.ahead = self._scan(next(self.matches))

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
            # the usual token is unpacked here and not in _scan, because a call per token is a fair part of the parse
            match = next(self.matches)
            kind = match.lastgroup
            if kind in _UNUSUAL:
                self.ahead = self._scan(match)
            else:
                start, end = match.span(kind)
                self.ahead = kind, self.text[start:end], start, end
        return token

    def value(self):
        kind, text, start, _ = self.take()
        if kind == "string":
            return Quoted(text[1:-1])
        if kind == "word":
            return text
        self.fail(f"expected a value, found {_shown(kind, text)}", start)

    def expression(self, start, name):
        try:
            value, end, comments = read_expression(self.text, start)
        except _Refused as error:
            raise LibertyError(f"{name}: {error}", self.filename, self.line(error.offset)) from None
        self.comments += comments
        self.seek(end)
        return value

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
    return repr(text) if text else "end of file"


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


def _simple(reader, parent, name, start):
    kept = len(reader.comments)
    kind, text, where, _ = reader.take()
    if kind == "word" or kind == "string":
        # a signed number right after the value is OpenSTA's '+' as well, as in A+1
        after, word = reader.ahead[:2]
        if after != "op" and not (after == "word" and word.startswith("+")):
            parent.items.append(Attr(name, text if kind == "word" else Quoted(text[1:-1]), start))
            reader.end_attribute(name)
            return
    elif kind != "op" and (kind != "punct" or text != "("):
        reader.fail(f"expected a value, found {_shown(kind, text)}", where)

    # the value is read again from its start, and comments already seen past it would stand twice
    del reader.comments[kept:]
    parent.items.append(Attr(name, reader.expression(where, name), start))
    reader.end_attribute(name)


def _statement(reader, parent):
    kind, name, start, _ = reader.take()
    if kind != "word":
        reader.fail(f"expected an attribute or group, found {_shown(kind, name)}", start)
    kind, text, where, _ = reader.take()
    if kind == "punct" and text == ":":
        _simple(reader, parent, name, start)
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
    end = _body(reader, group, reader.last_end)
    if reader.last_end != end:
        reader.seek(end)


def _body(reader, group, start):
    """Reads the items of group from start, and gives the offset past its '}'."""
    text = reader.text
    plain = reader.plain
    quoted = reader.quoted
    rows = _ROW.findall
    split = _VALUE.findall
    items = group.items
    parents = []
    end = start
    while True:
        # comments that the reader has seen so far stand before what comes next
        if reader.comments:
            items += reader.comments
            reader.comments.clear()

        for match in _STATEMENT.finditer(text, end):
            kind = match.lastgroup
            if kind == "close":
                if not parents:
                    return match.end()
                group = parents.pop()
                items = group.items
            elif kind == "word":
                items.append(Attr(plain[match["name"]], plain[match["word"]], match.start("name")))
            elif kind == "string":
                items.append(Attr(plain[match["name"]], quoted[match["string"]], match.start("name")))
            elif kind == "rows":
                name, template, first, second, table = match.group("table", "template", "first", "second", "rows")
                parts = []
                if first is not None:
                    parts.append(Complex("index_1", [quoted[first]], match.start("index_1")))
                if second is not None:
                    parts.append(Complex("index_2", [quoted[second]], match.start("index_2")))
                parts.append(Complex("values", list(map(Quoted, rows(table))), match.start("values")))
                items.append(Group(plain[name], [plain[template]], parts, group, match.start("table")))
            elif kind == "open":
                name, word, string, strings, args = match.group("name", "arg_word", "arg_string", "arg_strings",
                                                                "args")
                if word is not None:
                    values = [plain[word]]
                elif string is not None:
                    values = [quoted[string]]
                elif strings is not None:
                    values = list(map(Quoted, rows(strings)))
                else:
                    values = [word or Quoted(string) for string, word in split(args)]
                if match["open"] == ";":
                    items.append(Complex(plain[name], values, match.start("name")))
                else:
                    parents.append(group)
                    group = Group(plain[name], values, [], group, match.start("name"))
                    items.append(group)
                    items = group.items
            else:
                end = match.start()
                break

        # the reader stands at end already when it read the last statement itself
        if reader.last_end != end:
            reader.seek(end)
            if reader.comments:
                items += reader.comments
                reader.comments.clear()
        kind, word, _, _ = reader.peek()
        if kind == "punct" and word == "}":
            reader.take()
            if not parents:
                return reader.last_end
            group = parents.pop()
            items = group.items
        elif kind == "end":
            _never_closed(reader, group)
        else:
            _statement(reader, group)
        end = reader.last_end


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


@contextmanager
def _collector_paused():
    # every pass of the collector would walk the whole tree built so far, none
    # of which is garbage, so collection waits until the tree stands
    collecting = gc.isenabled()
    gc.disable()
    try:
        yield
    finally:
        if collecting:
            gc.enable()


def parse(text, filename="<text>"):
    with _collector_paused():
        return _parse(text, filename)


def _parse(text, filename):
    reader = _Reader(text, filename)
    head = reader.comments
    reader.comments = []
    holder = Group("file", [])
    _statement(reader, holder)
    top = holder.items[0]
    if not isinstance(top, Group):
        reader.fail(f"{top.name} stands outside any group", reader.last_end)
    top.parent = None
    kind, text, start, _ = reader.peek()
    if kind != "end":
        reader.fail(f"{_shown(kind, text)} after the end of {top.label}", start)

    # comments outside the library group are held at the ends of its items
    for comment in head:
        comment.place = "head"
    for comment in reader.comments:
        comment.place = "tail"
    top.items[:0] = head
    top.items += reader.comments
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
    with _collector_paused():
        return check_library(parse(text, str(path)), text, str(path))
