import operator
import re

from . import PathError

# deeper nesting than this is no cell's function, and it would run into Python's recursion limit
NESTING_LIMIT = 64

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[0-9][A-Za-z0-9_]*)"
                    r"|(?P<sign>[!'^&*|+()])|(?P<end>\Z)|(?P<bad>.))", re.S)
_STARTS = ("name", "constant", "!", "(")


class Expression:
    def __init__(self, text, inputs, evaluator):
        self.text = text
        self.inputs = inputs
        self._evaluator = evaluator

    def __repr__(self):
        return f"Expression({self.text!r})"

    def evaluate(self, values, mask):
        missing = [name for name in self.inputs if name not in values]
        if missing:
            raise PathError(f'function "{self.text}" reads pin {missing[0]}, which has no value; '
                            f"give every pin of {', '.join(self.inputs)} a value")
        return self._evaluator(values, mask) & mask


def _pin(name):
    return lambda values, mask: values[name]


def _constant(one):
    return (lambda values, mask: mask) if one else (lambda values, mask: 0)


def _invert(operand):
    return lambda values, mask: ~operand(values, mask) & mask


def _fold(operands, start, combine):
    def evaluate(values, mask):
        result = start(mask)
        for operand in operands:
            result = combine(result, operand(values, mask))
        return result
    return evaluate


def _and(operands):
    return _fold(operands, lambda mask: mask, operator.and_)


def _or(operands):
    return _fold(operands, lambda mask: 0, operator.or_)


def _xor(operands):
    return _fold(operands, lambda mask: 0, operator.xor)


class _Parser:
    def __init__(self, text, start, end):
        self.text = text[start:end]
        self.start = start
        self.tokens = []
        position = start
        while True:
            match = _TOKEN.match(text, position, end)
            kind = match.lastgroup
            if kind == "bad":
                self.fail(f"unknown character {match.group(kind)!r}", match.start(kind))
            if kind == "constant" and match.group(kind) not in ("0", "1"):
                self.fail(f"unknown constant {match.group(kind)!r}, only 0 and 1 are constants", match.start(kind))
            token = match.group(kind) if kind == "sign" else kind
            self.tokens.append((token, match.group(kind), match.start(kind)))
            if kind == "end":
                break
            position = match.end()
        self.index = 0
        self.depth = 0
        self.names = set()

    def fail(self, message, offset):
        raise PathError(f'function "{self.text}" at character {offset - self.start + 1}: {message}; '
                        f"correct the function of the pin")

    @property
    def ahead(self):
        return self.tokens[self.index]

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def missing_operand(self):
        token, text, offset = self.ahead
        if self.index:
            before, shown, place = self.tokens[self.index - 1]
            if before == "!":
                self.fail("operator '!' has no operand", place)
            if before in ("^", "&", "*", "|", "+"):
                self.fail(f"operator {shown!r} has no right operand", place)
            if before == "(" and token == ")":
                self.fail("empty parentheses", place)
            if before == "(" and token == "end":
                self.fail("unbalanced '(', no ')' closes it", place)
        if token == ")":
            self.fail("unbalanced ')'", offset)
        self.fail(f"operator {text!r} has no left operand", offset)

    def parse(self):
        if self.ahead[0] == "end":
            raise PathError(f'function "{self.text}" is empty; give the pin a Boolean function')
        result = self.sum()
        if self.ahead[0] != "end":
            self.fail("unbalanced ')'", self.ahead[2])
        return result

    def sum(self):
        terms = [self.product()]
        while self.ahead[0] in ("|", "+"):
            self.take()
            terms.append(self.product())
        return terms[0] if len(terms) == 1 else _or(terms)

    def product(self):
        factors = [self.parity()]
        while True:
            token = self.ahead[0]
            if token in ("&", "*"):
                self.take()
            elif token not in _STARTS:
                break
            # an operand right after an operand is an and, as in "A B"
            factors.append(self.parity())
        return factors[0] if len(factors) == 1 else _and(factors)

    def parity(self):
        operands = [self.unary()]
        while self.ahead[0] == "^":
            self.take()
            operands.append(self.unary())
        return operands[0] if len(operands) == 1 else _xor(operands)

    def unary(self):
        inverted = False
        while self.ahead[0] == "!":
            self.take()
            inverted = not inverted
        result = self.primary()
        while self.ahead[0] == "'":
            self.take()
            inverted = not inverted
        return _invert(result) if inverted else result

    def primary(self):
        token, text, offset = self.ahead
        if token == "name":
            self.take()
            self.names.add(text)
            return _pin(text)
        if token == "constant":
            self.take()
            return _constant(text == "1")
        if token != "(":
            self.missing_operand()
        self.take()
        self.depth += 1
        if self.depth > NESTING_LIMIT:
            self.fail(f"parentheses nest deeper than {NESTING_LIMIT} levels", offset)
        result = self.sum()
        if self.ahead[0] != ")":
            self.fail("unbalanced '(', no ')' closes it", offset)
        self.take()
        self.depth -= 1
        return result


def parse(text):
    """The Liberty function value in text, with or without its double quotes."""
    start, end = 0, len(text)
    while start < end and text[start].isspace():
        start += 1
    while end > start and text[end - 1].isspace():
        end -= 1
    if end - start >= 2 and text[start] == '"' and text[end - 1] == '"':
        start, end = start + 1, end - 1
    parser = _Parser(text, start, end)
    evaluator = parser.parse()
    return Expression(parser.text, tuple(sorted(parser.names)), evaluator)
