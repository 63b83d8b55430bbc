import itertools
import re
from dataclasses import dataclass

from ..spice import runner
from . import measure


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    states: tuple

    @property
    def label(self):
        return f"{self.pin}->{self.output} {self.sense}"


def when(state):
    """Liberty `when` and `sdf_cond` of a side state, in the kit's forms: (A1 * !A2) and (A1 & ~A2)."""
    if not state:
        raise LogicError("a side state with no pin has no condition")
    return ("(" + " * ".join(pin if level else f"!{pin}" for pin, level in state) + ")",
            "(" + " & ".join(pin if level else f"~{pin}" for pin, level in state) + ")")


_LITERAL = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")


def state_of(text):
    """The side state that a `when` of the form (A1 * !A2) names, as sorted (pin, level) pairs."""
    body = str(text).strip()
    if body.startswith("(") and body.endswith(")"):
        body = body[1:-1]
    found = {}
    for literal in body.split("*"):
        match = _LITERAL.fullmatch(literal.strip())
        if match is None:
            raise LogicError(f"when {text!r} is not a product of pins and inverted pins")
        pin = match.group(2)
        if pin in found:
            raise LogicError(f"when {text!r} names {pin} twice")
        found[pin] = 0 if match.group(1) else 1
    return tuple(sorted(found.items()))


def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def truth_deck(cell, inputs, outputs, model, netlist, vdd, temp, indices=None, stretch=1.0):
    """One operating point of a copy of the cell for every input vector in indices (all by default), the inputs
    tied to the rails and each copy started from the levels that its vector fixes."""
    every = vectors(inputs)
    copies, steps = [], ["op"]
    for index in range(len(every)) if indices is None else indices:
        vector = every[index]
        ports = {port: port.lower() for port in ("VDD", "VSS")}
        ports |= {pin: "hi" if bit else "lo" for pin, bit in vector.items()}
        ports |= {pin: f"o{index}_{pin.lower()}" for pin in outputs}
        copies.append(f"x{index} {' '.join(ports[port] for port in cell.ports)} {cell.name}")
        copies.append(measure.nodeset(cell, ports, f"x{index}", measure.levels(cell, vector), vdd))
        steps += [f"let o_{index}_{pin.lower()} = v(o{index}_{pin.lower()})" for pin in outputs]
        steps += [f"print o_{index}_{pin.lower()}" for pin in outputs]
    return runner.render("truth.sp", cell=cell.name, model=model, netlist=netlist, temp=temp, vdd=vdd,
                         copies="\n".join(line for line in copies if line), power_up=measure.power_up(stretch),
                         steps="\n".join(steps))


def truth_table(result, inputs, outputs, vdd, cell_name):
    table = {}
    for index, vector in enumerate(vectors(inputs)):
        row = {}
        for pin in outputs:
            level = result[f"o_{index}_{pin.lower()}"] / vdd
            if level > 0.9:
                row[pin] = 1
            elif level < 0.1:
                row[pin] = 0
            else:
                raise LogicError(f"{cell_name}: output {pin} sits at {level:.2f} of the supply for {vector}")
        table[tuple(vector[pin] for pin in inputs)] = row
    return table


def arcs(table, inputs, outputs):
    found = []
    for output in outputs:
        for position, pin in enumerate(inputs):
            others = [name for name in inputs if name != pin]
            senses = {}
            for side in itertools.product((0, 1), repeat=len(others)):
                low = list(side[:position]) + [0] + list(side[position:])
                high = list(side[:position]) + [1] + list(side[position:])
                before, after = table[tuple(low)][output], table[tuple(high)][output]
                if before != after:
                    sense = "positive_unate" if after == 1 else "negative_unate"
                    senses.setdefault(sense, []).append(dict(zip(others, side)))
            for sense in sorted(senses):
                found.append(Arc(pin, output, sense, tuple(tuple(sorted(state.items())) for state in senses[sense])))
    return found


def _implicants(ones, width):
    terms = {tuple(bits) for bits in ones}
    primes = set()
    while terms:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(terms, key=str), 2):
            differ = [index for index in range(width) if first[index] != second[index]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((first, second))
        primes |= terms - used
        terms = merged
    return primes


def _covers(term, bits):
    return all(value is None or value == bit for value, bit in zip(term, bits))


def function(table, inputs, output):
    ones = [bits for bits, row in table.items() if row[output] == 1]
    if not ones:
        return "0"
    if len(ones) == len(table):
        return "1"
    primes = sorted(_implicants(ones, len(inputs)), key=lambda term: (sum(value is not None for value in term), str(term)))
    chosen, left = [], set(ones)
    while left:
        best = max(primes, key=lambda term: (sum(_covers(term, bits) for bits in left), -sum(v is not None for v in term)))
        chosen.append(best)
        left = {bits for bits in left if not _covers(best, bits)}
    products = []
    for term in chosen:
        literals = [pin if value else f"!{pin}" for pin, value in zip(inputs, term) if value is not None]
        products.append("(" + " * ".join(literals) + ")" if len(literals) > 1 else literals[0])
    return " + ".join(products)
