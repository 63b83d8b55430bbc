import io
import re
from pathlib import Path

import pytest

from shallowsupply import pending
from shallowsupply.pending import PendingError, Row

CASES = Path(__file__).parent / "cases" / "pending"


def test_row_without_reason():
    path = CASES / "no_reason.txt"
    with pytest.raises(PendingError, match=re.escape(f"{path}:3: row plan:cells:L/BUFx8 gives no reason")):
        pending.read(path)


@pytest.mark.parametrize("name, line, key", [("garbled_key.txt", 2, "plan"), ("empty_check.txt", 1, "own::paths")])
def test_garbled_key(name, line, key):
    with pytest.raises(PendingError, match=re.escape(f"{CASES / name}:{line}: '{key}' is not NAME:CHECK")):
        pending.read(CASES / name)


def test_missing_pending_list(tmp_path):
    with pytest.raises(PendingError, match=re.escape(f"pending list not found: {tmp_path / 'pending'}")):
        pending.read(tmp_path / "pending")


def test_rows_keep_key_reason_and_line():
    rows = pending.read(CASES / "gates.txt")
    assert rows[0] == Row("base:reference", "median against the shipped tables misses", 2)
    assert len(rows) == 7


def test_gate_rows():
    flagged = [row.key for row in pending.gate_rows(pending.read(CASES / "gates.txt"))]
    assert flagged == ["base:reference", "base:arcs:NAND3xp33_ASAP7_75t_L", "own:paths:adder", "plan:checks:timed_paths"]


def test_main_refuses_a_list_with_gate_rows(capsys):
    assert pending.main([str(CASES / "gates.txt")]) == 1
    assert "own:paths:adder stands for an accuracy gate" in capsys.readouterr().err


# judging an own check

ROWS = [Row("own:paths:adder/L", "adder misses at alpha 0.4", 1), Row("own:paths:mux/*", "mux misses", 2)]


def judged(items, rows=ROWS):
    stream = io.StringIO()
    return pending.judge("paths", items, rows, stream), stream.getvalue()


def test_failing_items_all_listed():
    status, text = judged({"adder/L": (False, "12%"), "mux/R": (False, "11%")})
    assert status == 0
    assert "own:paths:adder/L: open (pending): 12%" in text


def test_failing_item_not_listed():
    status, text = judged({"adder/L": (False, "12%"), "mux/R": (False, "11%"), "adder/SL": (False, "14%")})
    assert status == 1
    assert "own:paths:adder/SL: FAIL: 14%" in text


def test_passing_item_still_listed():
    status, text = judged({"adder/L": (True, "4%"), "mux/R": (False, "11%")})
    assert status == 1
    assert "own:paths:adder/L: FAIL (passes but stands in the pending list)" in text


def test_listed_row_that_matches_nothing():
    status, text = judged({"adder/L": (False, "12%")})
    assert status == 1
    assert "own:paths:mux/*: FAIL (pending row matches no item)" in text


def test_no_items():
    status, text = judged({}, rows=[])
    assert status == 1
    assert "no item was judged" in text


def test_rows_of_other_checks_are_ignored():
    rows = ROWS + [Row("own:unseen:adder/L", "another check", 3)]
    assert judged({"adder/L": (False, "12%"), "mux/R": (False, "11%")}, rows)[0] == 0


def test_gate_rows_with_wildcards():
    rows = [Row("base:*", "any", 1), Row("base:ar*:X", "any", 2), Row("own:pa*:adder", "any", 3),
            Row("plan:*", "any", 4), Row("own:devices:*", "any", 5), Row("plan:corners:*", "any", 6),
            Row("plan:rules:path_*", "any", 7), Row("plan:checks:charlib", "any", 8)]
    assert [row.key for row in pending.gate_rows(rows)] == ["base:*", "base:ar*:X", "own:pa*:adder", "plan:*",
                                                            "plan:rules:path_*"]


@pytest.mark.parametrize("key, gate", [
    ("low_L:arcs:INVx1_ASAP7_75t_L/a0p40/capacitance/A", False),
    ("low_L:arcs:*/a0p40/capacitance/*", False),
    ("low_L:arcs:INVx1_ASAP7_75t_L/a0p40/*/A", True),
    ("low_L:arcs:INVx1_ASAP7_75t_L/a0p40/capacitanc*/A", True),
    ("low_L:arcs:INVx1_ASAP7_75t_L/a0p40/delay/A", True),
    ("low_L:arcs:INVx1_ASAP7_75t_L/capacitance/A", True),
    ("low_L:arcs:INVx1_ASAP7_75t_L/a0p40/capacitance/A/rise", True),
    ("low_L:reference:INVx1_ASAP7_75t_L/a0p40/capacitance/A", True),
    ("low_L:arcs", True),
])
def test_only_a_capacitance_item_of_arcs_may_stand(key, gate):
    assert [row.key for row in pending.gate_rows([Row(key, "tool: reason", 1)])] == ([key] if gate else [])
