import gzip
import re
from itertools import product

import pytest

from shallowsupply.paths import PathError
from shallowsupply.paths.function import parse
from shipped_liberty import shipped

FUNCTION = re.compile(r'\bfunction : "([^"]*)"')


def table(expression):
    """Output bit of every input vector, with the first input as the least significant bit of the index."""
    inputs = expression.inputs
    width = 1 << len(inputs)
    values = {name: sum(1 << index for index in range(width) if index >> position & 1)
              for position, name in enumerate(inputs)}
    return expression.evaluate(values, (1 << width) - 1)


def expected(inputs, rule):
    rows = (dict(zip(inputs, bits[::-1])) for bits in product((0, 1), repeat=len(inputs)))
    return sum(bool(rule(**row)) << index for index, row in enumerate(rows))


# every form of the grammar

@pytest.mark.parametrize("text, rule", [
    ("(!((A1 * A2) + (B1 * B2)))", lambda A1, A2, B1, B2: not (A1 and A2 or B1 and B2)),
    ("(A ^ B)", lambda A, B: A != B),
    ("!(A B)", lambda A, B: not (A and B)),
    ("A'", lambda A: not A),
    ("((A * B) + (!A * !B))", lambda A, B: A == B),
    ("(!A)", lambda A: not A),
    ('"(!A) + (!B) + (!C)"', lambda A, B, C: not (A and B and C)),
    ("A & B | C", lambda A, B, C: A and B or C),
    ("(A+B)'", lambda A, B: not (A or B)),
    ("!!A", lambda A: A),
    ("A'' B", lambda A, B: A and B),
    ("(A)(B)", lambda A, B: A and B),
    ("a_1 * _b", lambda a_1, _b: a_1 and _b),
])
def test_forms(text, rule):
    expression = parse(text)
    assert table(expression) == expected(expression.inputs, rule)


def test_inputs_are_sorted_and_unique():
    assert parse("(B * A) + (!A * C) + B").inputs == ("A", "B", "C")


# precedence: not, then xor, then and, then or

@pytest.mark.parametrize("text, rule", [
    ("A + B * C", lambda A, B, C: A or (B and C)),
    ("A ^ B * C", lambda A, B, C: (A != B) and C),
    ("A * B ^ C", lambda A, B, C: A and (B != C)),
    ("A + B ^ C", lambda A, B, C: A or (B != C)),
    ("!A B", lambda A, B: (not A) and B),
    ("A B' + C", lambda A, B, C: (A and not B) or C),
    ("!A ^ B", lambda A, B: (not A) != B),
])
def test_precedence(text, rule):
    expression = parse(text)
    assert table(expression) == expected(expression.inputs, rule)


@pytest.mark.parametrize("text, value", [("1", 0xFF), ("0", 0), ('"1"', 0xFF), ("!0", 0xFF), ("(1 * 0)'", 0xFF)])
def test_constant_function(text, value):
    expression = parse(text)
    assert expression.inputs == ()
    assert expression.evaluate({}, 0xFF) == value


def test_constant_in_a_product():
    assert parse("A * 1 + 0").evaluate({"A": 0b0110}, 0xF) == 0b0110


def test_one_call_evaluates_512_vectors():
    expression = parse("(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)")
    mask = (1 << 512) - 1
    values = {name: sum(1 << index for index in range(512) if index >> position & 1)
              for position, name in enumerate(("A", "B", "CI"))}
    result = expression.evaluate(values, mask)
    assert all((result >> index & 1) == (bin(index & 7).count("1") % 2 == 0) for index in range(512))


def test_value_without_its_pin_is_refused():
    with pytest.raises(PathError, match=r'function "A \* B" reads pin B, which has no value'):
        parse("A * B").evaluate({"A": 1}, 1)


# errors

@pytest.mark.parametrize("text, words", [
    ("", 'function "" is empty'),
    ('"  "', 'function "  " is empty'),
    ("A $ B", 'function "A $ B" at character 3: unknown character'),
    ('"A # B"', 'function "A # B" at character 3: unknown character'),
    ("A[0] + B", 'function "A[0] + B" at character 2: unknown character'),
    ("(A + B", 'function "(A + B" at character 1: unbalanced \'(\''),
    ("A * (B + C", 'function "A * (B + C" at character 5: unbalanced \'(\''),
    ("A + B)", 'function "A + B)" at character 6: unbalanced \')\''),
    ("A +", 'function "A +" at character 3: operator \'+\' has no right operand'),
    ("* A", 'function "* A" at character 1: operator \'*\' has no left operand'),
    ("A ^ | B", 'function "A ^ | B" at character 3: operator \'^\' has no right operand'),
    ("!", 'function "!" at character 1: operator \'!\' has no operand'),
    ("A (+ B)", 'function "A (+ B)" at character 4: operator \'+\' has no left operand'),
    ("()", 'function "()" at character 1: empty parentheses'),
    ("2", 'function "2" at character 1: unknown constant'),
])
def test_error_names_text_and_position(text, words):
    with pytest.raises(PathError) as caught:
        parse(text)
    assert words in str(caught.value)
    assert "\n" not in str(caught.value)


# every function of the shipped files, against Python's own reading of the same text

def test_shipped_functions_agree_with_python():
    folder = shipped("asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz").parent
    paths = sorted(folder.glob("asap7sc7p5t_*_LVT_TT_nldm_*.lib*"))
    texts = set()
    for path in paths:
        data = path.read_bytes()
        texts.update(FUNCTION.findall((gzip.decompress(data) if data[:2] == b"\x1f\x8b" else data).decode()))
    assert len(paths) >= 8 and len(texts) > 50

    for text in sorted(texts):
        expression = parse(text)
        python = text.replace("!", " not ").replace("*", " and ").replace("+", " or ")
        rule = eval(f"lambda {', '.join(expression.inputs)}: {python}")
        assert table(expression) == expected(expression.inputs, rule), text
