from pathlib import Path

import numpy as np
import pytest

from shallowsupply.liberty import LibertyError, Table, dumps, lookup_template, parse, read_library

CASES = Path(__file__).parent / "cases" / "liberty"
INDEX_1 = [1, 2, 4]
INDEX_2 = [10, 20, 40]
VALUES = [[1, 2, 4], [3, 5, 9], [7, 11, 20]]


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, VALUES)


@pytest.mark.parametrize("x1, x2, expected", [
    (2, 20, 5),
    (4, 40, 20),
    (1.25, 12, 1.75),
    (3.5, 25, 11.4375),
])
def test_inside_grid(table, x1, x2, expected):
    assert table.interp(x1, x2) == pytest.approx(expected)


@pytest.mark.parametrize("x1, x2, expected", [
    (6, 40, 31),
    (0, 10, -1),
    (0.5, 5, -0.25),
    (6, 60, 45),
])
def test_outside_grid(table, x1, x2, expected):
    assert table.interp(x1, x2) == pytest.approx(expected)


def test_one_dimension():
    table = Table(INDEX_1, None, [10, 20, 60])
    assert [table.interp(x) for x in (3, 5, 0)] == pytest.approx([40, 80, 0])


def test_arrays(table):
    assert table.interp(np.array([2, 3.5]), np.array([20, 25])) == pytest.approx([5, 11.4375])


@pytest.mark.parametrize("index_1, index_2, name", [
    ([1, 2, 2], INDEX_2, "index_1"),
    (INDEX_1, [10, 40, 20], "index_2"),
])
def test_index_must_increase(index_1, index_2, name):
    with pytest.raises(LibertyError, match=f"{name} is not strictly increasing"):
        Table(index_1, index_2, VALUES)


def test_values_shape_must_match():
    with pytest.raises(LibertyError, match=r"values have shape \(3, 2\), the index wants \(3, 3\)"):
        Table(INDEX_1, INDEX_2, np.ones((3, 2)))


def test_group_uses_template_index():
    library = read_library(CASES / "tiny.lib")
    group = library.group("cell", "INVx1_tiny").group("pin", "Y").group("timing").group("cell_rise")
    table = Table.from_group(group, lookup_template(library, group.name))
    assert table.interp(3.5, 25) == pytest.approx(11.4375)

    back = Table.from_group(parse(dumps(table.to_group("cell_rise", "delay_3x3"))))
    assert np.array_equal(back.index_2, INDEX_2) and np.array_equal(back.values, VALUES)


def test_group_shape_error_names_path():
    group = parse(dumps(Table(INDEX_1, INDEX_2, VALUES).to_group("cell_fall", "delay_3x3")))
    group.set("index_2", ["10, 20"])
    with pytest.raises(LibertyError, match=r"cell_fall \(delay_3x3\): values have shape"):
        Table.from_group(group)


def test_unknown_template():
    with pytest.raises(LibertyError, match="no table template nokit_7x7"):
        lookup_template(read_library(CASES / "tiny.lib"), "nokit_7x7")
