import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import PathError

INPUT_LIMIT = 16
CONSTANTS = ("0", "1")

_TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f\v]+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<escaped>\\\S+)
  | (?P<constant>[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>[0-9][0-9_]*)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<sign>[()\[\]{},;:.=#])
  | (?P<bad>.)
""", re.S | re.X)

_DIRECTIONS = ("input", "output", "inout")
_ADVICE = "write the netlist with yosys write_verilog -noattr"
_BASES = {"b": 2, "o": 8, "d": 10, "h": 16}


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Design:
    top: str
    inputs: list
    outputs: list
    instances: list
    aliases: dict


@dataclass
class _Step:
    label: str
    needed: list
    driven: dict
    functions: dict = None


@dataclass
class _Token:
    kind: str
    text: str
    line: int
    offset: int

    def word(self, *words):
        return self.kind == "name" and self.text in words


def _tokens(text):
    found, line = [], 1
    for match in _TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind not in ("newline", "space", "comment"):
            found.append(_Token(kind, value[1:] if kind == "escaped" else value, line, match.start()))
        line += value.count("\n")
    found.append(_Token("end", "end of file", line, len(text)))
    return found


class _Reader:
    def __init__(self, path, tokens):
        self.path = path
        self.tokens = tokens
        self.index = 0

    def fail(self, message, token):
        raise PathError(f"{self.path}:{token.line}: {message}")

    @property
    def ahead(self):
        return self.tokens[self.index]

    def take(self):
        token = self.tokens[self.index]
        if token.kind in ("bad", "open_comment"):
            what = "an unclosed comment" if token.kind == "open_comment" else f"unknown character {token.text!r}"
            self.fail(f"{what}; {_ADVICE}", token)
        if token.kind != "end":
            self.index += 1
        return token

    def expect(self, text):
        token = self.take()
        if token.kind != "sign" or token.text != text:
            self.fail(f"expected '{text}', found {_shown(token)}; {_ADVICE}", token)
        return token

    def accept(self, text):
        if self.ahead.kind == "sign" and self.ahead.text == text:
            return self.take()
        return None

    def identifier(self, what):
        token = self.take()
        if token.kind not in ("name", "escaped"):
            self.fail(f"expected {what}, found {_shown(token)}; {_ADVICE}", token)
        return token

    def number(self):
        token = self.take()
        if token.kind != "number":
            self.fail(f"expected a number, found {_shown(token)}; {_ADVICE}", token)
        return int(token.text.replace("_", ""))

    def skip_module(self, start):
        while not self.ahead.word("endmodule"):
            if self.ahead.kind == "end":
                self.fail(f"module {start.text} has no endmodule", start)
            self.index += 1
        self.index += 1


def _shown(token):
    if token.kind == "end":
        return "the end of the file"
    return f"'{token.text}'"


class _Module:
    def __init__(self, reader, name):
        self.reader = reader
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.wires = set()
        self.bits = {}
        self.instances = []
        self.instance_names = set()
        self.aliases = {}
        self.end = None

    def fail(self, message, token):
        self.reader.fail(message, token)

    # declarations

    def range(self):
        if not self.reader.accept("["):
            return None
        left = self.reader.number()
        self.reader.expect(":")
        right = self.reader.number()
        self.reader.expect("]")
        return left, right

    def declare(self, token, kind, width):
        name = token.text
        if name in self.ranges and self.ranges[name] != width:
            self.fail(f"{name} is declared again with another width", token)
        if kind in _DIRECTIONS:
            if name in self.directions:
                self.fail(f"port {name} is declared twice", token)
            self.directions[name] = kind, token
        elif name in self.wires:
            self.fail(f"wire {name} is declared twice", token)
        else:
            self.wires.add(name)
        if name in self.ranges:
            return
        self.ranges[name] = width
        for bit in _bits(name, width):
            if bit in CONSTANTS:
                self.fail(f"net name {bit} is taken by the constant {bit}; rename the net", token)
            if bit in self.bits:
                self.fail(f"net {bit} is declared twice", token)
            self.bits[bit] = token

    def declaration(self, keyword):
        reader = self.reader
        if keyword.text in _DIRECTIONS and reader.ahead.word("wire"):
            reader.take()
        if reader.ahead.word("signed"):
            reader.take()
        width = self.range()
        while True:
            self.declare(reader.identifier("a net name"), keyword.text, width)
            if not reader.accept(","):
                break
        reader.expect(";")

    def header(self):
        reader = self.reader
        if not reader.accept("("):
            reader.expect(";")
            return
        direction = width = None
        if not reader.accept(")"):
            while True:
                if reader.ahead.word(*_DIRECTIONS):
                    direction = reader.take()
                    if reader.ahead.word("wire"):
                        reader.take()
                    if reader.ahead.word("signed"):
                        reader.take()
                    width = self.range()
                token = reader.identifier("a port name")
                if direction:
                    self.declare(token, direction.text, width)
                if token.text in self.ports:
                    self.fail(f"port {token.text} is listed twice", token)
                self.ports.append(token.text)
                if not reader.accept(","):
                    break
            reader.expect(")")
        reader.expect(";")

    # expressions, as lists of bit nets, least significant bit first

    def expression(self):
        reader = self.reader
        token = reader.take()
        if token.kind == "sign" and token.text == "{":
            parts = []
            while True:
                parts.append(self.expression())
                if not reader.accept(","):
                    break
            reader.expect("}")
            return [bit for part in reversed(parts) for bit in part]
        if token.kind == "constant":
            return self.constant(token)
        if token.kind not in ("name", "escaped"):
            self.fail(f"expected a net, a constant or '{{', found {_shown(token)}; {_ADVICE}", token)
        name = token.text
        if name not in self.ranges:
            self.fail(f"net {name} is not declared; declare it with a wire statement", token)
        width = self.ranges[name]
        if not reader.accept("["):
            return _bits(name, width)
        if width is None:
            self.fail(f"net {name} is a single bit and takes no bit select", token)
        left = reader.number()
        right = reader.number() if reader.accept(":") else left
        reader.expect("]")
        low, high = sorted(width)
        if not (low <= left <= high and low <= right <= high):
            self.fail(f"bits {left}:{right} lie outside {name}[{width[0]}:{width[1]}]", token)
        if (left - right) * (width[0] - width[1]) < 0:
            self.fail(f"select {name}[{left}:{right}] runs against the order of {name}[{width[0]}:{width[1]}]", token)
        return _bits(name, (left, right))

    def constant(self, token):
        size, _, digits = token.text.partition("'")
        digits = digits.lstrip("sS")
        base, digits = _BASES[digits[0].lower()], digits[1:].replace("_", "")
        if not size:
            self.fail(f"constant {token.text} has no width; give it one, as in 1'h0", token)
        if any(letter in "xXzZ?" for letter in digits):
            self.fail(f"constant {token.text} holds x or z bits, which have no value to simulate", token)
        try:
            value = int(digits, base)
        except ValueError:
            self.fail(f"constant {token.text} is not a number", token)
        size = int(size)
        if size == 0 or value >> size:
            self.fail(f"constant {token.text} does not fit its width", token)
        return [CONSTANTS[(value >> bit) & 1] for bit in range(size)]

    # statements

    def assign(self):
        reader = self.reader
        while True:
            start = reader.ahead
            targets = self.expression()
            reader.expect("=")
            sources = self.expression()
            if len(targets) != len(sources):
                self.fail(f"the sides of the assign are {len(targets)} and {len(sources)} bits wide; "
                          f"give both sides the same width", start)
            for target, source in zip(targets, sources):
                if target in CONSTANTS:
                    self.fail("assign to a constant", start)
                if target in self.aliases:
                    self.fail(f"net {target} is assigned twice", start)
                self.aliases[target] = source
            if not reader.accept(","):
                break
        reader.expect(";")

    def instance(self, cell):
        reader = self.reader
        if reader.ahead.kind == "sign" and reader.ahead.text == "#":
            self.fail(f"instance of {cell.text} has parameters, which a mapped cell never has", reader.ahead)
        token = reader.identifier("an instance name")
        if token.text in self.instance_names:
            self.fail(f"instance {token.text} appears twice", token)
        self.instance_names.add(token.text)
        reader.expect("(")
        pins, named, nets = {}, set(), {}
        if not reader.accept(")"):
            while True:
                if not reader.accept("."):
                    self.fail(f"instance {token.text} connects a pin by position; "
                              f"connect every pin by name, as in .A(net)", reader.ahead)
                pin = reader.identifier("a pin name")
                reader.expect("(")
                bits = [] if reader.ahead.kind == "sign" and reader.ahead.text == ")" else self.expression()
                reader.expect(")")
                if pin.text in named:
                    self.fail(f"pin {pin.text} of instance {token.text} is connected twice", pin)
                named.add(pin.text)
                if len(bits) > 1:
                    self.fail(f"pin {pin.text} of instance {token.text} is connected to {len(bits)} bits, "
                              f"and a cell pin takes one", pin)
                for net in bits:
                    if net in nets:
                        self.fail(f"net {net} is connected to pins {nets[net]} and {pin.text} of instance "
                                  f"{token.text}; give each pin its own net", pin)
                    if net not in CONSTANTS:
                        nets[net] = pin.text
                    pins[pin.text] = net
                if not reader.accept(","):
                    break
            reader.expect(")")
        reader.expect(";")
        self.instances.append(Instance(token.text, cell.text, pins))

    def body(self, start):
        reader = self.reader
        while True:
            token = reader.take()
            if token.word("endmodule"):
                self.end = token
                return
            if token.kind == "end":
                self.fail(f"module {self.name} has no endmodule", start)
            if token.word(*_DIRECTIONS, "wire"):
                self.declaration(token)
            elif token.word("assign"):
                self.assign()
            elif token.kind == "escaped" or token.kind == "name" and token.text not in _KEYWORDS:
                if reader.ahead.kind not in ("name", "escaped") and reader.ahead.text != "#":
                    self.fail(f"statement '{token.text} {reader.ahead.text}' is not known to the netlist reader; "
                              f"{_ADVICE}", token)
                self.instance(token)
            else:
                self.fail(f"statement '{token.text}' is not known to the netlist reader; {_ADVICE}", token)

    def design(self, start):
        inputs, outputs = [], []
        for name in self.ports:
            if name not in self.directions:
                self.fail(f"port {name} of module {self.name} has no direction; declare it input or output", start)
        for name, (direction, token) in self.directions.items():
            if name not in self.ports:
                self.fail(f"{direction} {name} is not in the port list of module {self.name}", token)
            if direction == "inout":
                self.fail(f"inout port {name} cannot be simulated; make it an input or an output", token)
        for name in self.ports:
            bits = _bits(name, self.ranges[name])
            (inputs if self.directions[name][0] == "input" else outputs).extend(bits)
        return Design(self.name, inputs, outputs, self.instances, self.aliases)


# names that open a statement this reader does not take
_KEYWORDS = {"always", "and", "assign", "buf", "casex", "casez", "defparam", "endmodule", "function", "generate",
             "genvar", "initial", "integer", "localparam", "module", "nand", "nor", "not", "or", "parameter",
             "real", "reg", "specify", "supply0", "supply1", "task", "tri", "tri0", "tri1", "wand", "wire", "wor",
             "xnor", "xor"}


def _indices(width):
    left, right = width
    step = 1 if left >= right else -1
    return range(right, left + step, step)


def _bits(name, width):
    if width is None:
        return [name]
    return [f"{name}[{index}]" for index in _indices(width)]


def read(path, top):
    """The module top of a structural Verilog netlist, with every net at bit level."""
    return _read_module(path, top)[2]


def _read_module(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PathError(f"{path}: {error.strerror or error}; give the netlist that yosys wrote") from None
    except UnicodeDecodeError:
        raise PathError(f"{path}: the netlist is not utf-8 text; give the netlist that yosys wrote") from None

    reader = _Reader(path, _tokens(text))
    found = first = None
    while reader.ahead.kind != "end":
        start = reader.take()
        if not start.word("module"):
            reader.fail(f"expected a module, found {_shown(start)}; {_ADVICE}", start)
        name = reader.identifier("a module name")
        if name.text != top:
            reader.skip_module(start)
            continue
        if found:
            reader.fail(f"module {top} is defined a second time, first at line {first.line}; "
                        f"keep one definition", name)
        first = name
        module = _Module(reader, top)
        module.header()
        module.body(start)
        found = module, module.design(start)
    if not found:
        raise PathError(f"{path}: holds no module {top}; name the top module of the netlist")
    return (text, *found)


def _output_texts(module):
    """Each output bit as the netlist writes it, in the order of Design.outputs."""
    texts = []
    for name in module.ports:
        if module.directions[name][0] != "output":
            continue
        plain = re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) and name not in (*_KEYWORDS, *_DIRECTIONS)
        written = name if plain else f"\\{name} "
        width = module.ranges[name]
        if width is None:
            texts.append(written)
        else:
            texts += [f"{written}[{index}]" for index in _indices(width)]
    return texts


def add_fanout(path, top, count, cells, flavour, target):
    """Writes the netlist again with every output bit of top driving count INVx1 of the flavour, their outputs
    left open."""
    if count < 0:
        raise PathError(f"a fan-out of {count} INVx1 inputs cannot be built; give 0 or more")
    text, module, _ = _read_module(path, top)
    target = Path(target)
    if count == 0:
        target.write_text(text)
        return target
    cell = kit.cell_name("INVx1", flavour)
    if cell not in cells:
        raise PathError(f"{cell}, which the fan-out of {top} is made of, is not in the library")

    wires, instances = [], []
    for bit, net in enumerate(_output_texts(module)):
        for copy in range(count):
            name = f"fanout_{bit}_{copy}"
            wires.append(f"  wire {name}_y;\n")
            instances.append(f"  {cell} {name} (\n    .A({net}),\n    .Y({name}_y)\n  );\n")
    end = module.end.offset
    target.write_text(text[:end] + "".join(wires + instances) + text[end:])
    return target


def vector_of(design, index):
    """The value of every input bit in input vector index."""
    if not 0 <= index < 1 << len(design.inputs):
        raise PathError(f"design {design.top}: vector {index} lies outside 0 to {(1 << len(design.inputs)) - 1}")
    return {net: (index >> position) & 1 for position, net in enumerate(design.inputs)}


def index_of(design, vector):
    """The index of the input vector that sets every input bit as in vector."""
    if set(vector) != set(design.inputs):
        wrong = sorted(set(vector) ^ set(design.inputs))
        raise PathError(f"design {design.top}: a vector sets exactly the inputs, and {', '.join(wrong)} differ")
    index = 0
    for position, net in enumerate(design.inputs):
        if vector[net] not in (0, 1):
            raise PathError(f"design {design.top}: input {net} is set to {vector[net]!r}, and takes 0 or 1")
        index |= vector[net] << position
    return index


def _patterns(count):
    width = 1 << count
    mask = (1 << width) - 1
    patterns = []
    for position in range(count):
        half = 1 << position
        repeat = mask // ((1 << (2 * half)) - 1)
        patterns.append(repeat * (((1 << half) - 1) << half))
    return mask, patterns


def simulate(design, cells):
    """Every net's value under every input vector: bit k of a net is its value under vector k."""
    top = design.top
    if len(design.inputs) > INPUT_LIMIT:
        raise PathError(f"design {top} has {len(design.inputs)} input bits, and simulate takes at most "
                        f"{INPUT_LIMIT}; check a smaller design")

    # drivers
    drivers = {}

    def drive(net, driver):
        if net in CONSTANTS:
            raise PathError(f"design {top}: {driver} drives the constant {net}; connect a net instead")
        if net in drivers:
            raise PathError(f"design {top}: net {net} is driven by {drivers[net]} and by {driver}; "
                            f"keep one driver")
        drivers[net] = driver

    for net in design.inputs:
        drive(net, f"input port {net}")

    steps, reads = [], []
    for instance in design.instances:
        if instance.cell not in cells:
            raise PathError(f"design {top}: instance {instance.name} is of the foreign cell {instance.cell}, "
                            f"which the library does not hold; map the design with this library")
        inputs, outputs = cells[instance.cell]
        for pin in instance.pins:
            if pin not in inputs and pin not in outputs:
                raise PathError(f"design {top}: instance {instance.name} connects pin {pin}, which cell "
                                f"{instance.cell} lacks; give the cells of the library the design was mapped with")
        for pin in inputs:
            if pin not in instance.pins:
                raise PathError(f"design {top}: input pin {pin} of instance {instance.name} is unconnected; "
                                f"connect it or tie it off")
        for pin, expression in outputs.items():
            stray = [name for name in expression.inputs if name not in inputs]
            if stray:
                raise PathError(f"design {top}: the function of pin {pin} of cell {instance.cell} reads "
                                f"{', '.join(stray)}, which is no input of the cell; the check takes "
                                f"combinational cells only")
        driven = {pin: net for pin, net in instance.pins.items() if pin in outputs}
        for pin, net in driven.items():
            drive(net, f"pin {pin} of instance {instance.name}")
        needed = {pin: instance.pins[pin] for pin in inputs}
        reads.extend((net, f"pin {pin} of instance {instance.name}") for pin, net in needed.items())
        steps.append(_Step(f"instance {instance.name}", needed, driven, outputs))
    for target, source in design.aliases.items():
        drive(target, f"the assign to {target}")
        reads.append((source, f"the assign to {target}"))
        steps.append(_Step(f"the assign to {target}", {None: source}, {None: target}))
    reads.extend((net, f"output port {net}") for net in design.outputs)

    for net, user in reads:
        if net not in drivers and net not in CONSTANTS:
            raise PathError(f"design {top}: net {net} is read by {user} and never driven; drive it or tie it off")

    order = _order(top, steps)

    # evaluation
    mask, patterns = _patterns(len(design.inputs))
    values = dict(zip(design.inputs, patterns))
    for net, _ in reads:
        if net in CONSTANTS:
            values[net] = mask if net == "1" else 0
    for index in order:
        step = steps[index]
        if step.functions is None:
            values[step.driven[None]] = values[step.needed[None]]
            continue
        pins = {pin: values[net] for pin, net in step.needed.items()}
        for pin, net in step.driven.items():
            values[net] = step.functions[pin].evaluate(pins, mask)
    return values


def _order(top, steps):
    producer = {net: index for index, step in enumerate(steps) for net in step.driven.values()}
    waiting = []
    users = [[] for _ in steps]
    for index, step in enumerate(steps):
        sources = {producer[net] for net in step.needed.values() if net in producer}
        waiting.append(len(sources))
        for source in sources:
            users[source].append(index)

    ready = deque(index for index, count in enumerate(waiting) if count == 0)
    order = []
    while ready:
        index = ready.popleft()
        order.append(index)
        for user in users[index]:
            waiting[user] -= 1
            if waiting[user] == 0:
                ready.append(user)
    if len(order) == len(steps):
        return order

    # every step left waits on another step left, so a walk back from any of them meets a loop
    left = {index for index, count in enumerate(waiting) if count}
    walk, seen = [], {}
    index, net = min(left), None
    while index not in seen:
        seen[index] = len(walk)
        walk.append((index, net))
        net = next(source for source in steps[index].needed.values() if producer.get(source) in left)
        index = producer[net]
    loop = walk[seen[index] + 1:] + [(index, net)]
    shown = ", ".join(f"{steps[step].label} (net {driven})" for step, driven in reversed(loop))
    raise PathError(f"design {top}: combinational loop through {shown}; break the loop")
