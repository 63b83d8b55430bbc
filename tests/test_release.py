import json
from pathlib import Path

import pytest

from shallowsupply import release

CASES = Path(__file__).parent / "cases" / "release"


def test_kit_median_per_flavour_by_hand():
    medians = release.kit_medians(CASES / "reference.csv")
    # L: 5%, 5%, 10%; R: 20%
    assert medians["L"] == pytest.approx(5.0)
    assert medians["R"] == pytest.approx(20.0)


def test_largest_miss_in_both_orders():
    report = json.loads((CASES / "report.json").read_text())
    found = release.cell_results(report, ["INVx1_ASAP7_75t_L", "INVx1_ASAP7_75t_R"])
    assert found["INVx1_ASAP7_75t_L"] == [3, 3, pytest.approx(5.0)]
    assert found["INVx1_ASAP7_75t_R"] == [0, 1, pytest.approx(10.0)]
    report["checks"]["arcs"]["items"][:2] = report["checks"]["arcs"]["items"][1::-1]
    assert release.cell_results(report, ["INVx1_ASAP7_75t_L"])["INVx1_ASAP7_75t_L"][2] == pytest.approx(5.0)


def test_report_names_the_commit_and_each_cell(tmp_path):
    output = release.write(CASES / "report.json", CASES / "reference.csv", tmp_path / "release.md", "abc1234")
    text = Path(output).read_text()
    assert "commit abc1234" in text and "| INVx1_ASAP7_75t_R | 0 of 1 | 10.00 |" in text


def test_cell_without_arcs_fails():
    report = json.loads((CASES / "report.json").read_text())
    with pytest.raises(release.ReleaseError, match="no arc of NAND2xp33_ASAP7_75t_L"):
        release.cell_results(report, ["NAND2xp33_ASAP7_75t_L"])


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(release.ReleaseError, match="not found"):
        release.kit_medians(tmp_path / "none.csv")
    garbled = tmp_path / "reference.csv"
    garbled.write_text("cell,own_ps,kit_ps\nINVx1_ASAP7_75t_L,ten,10\n")
    with pytest.raises(release.ReleaseError, match=":2: row without"):
        release.kit_medians(garbled)
    broken = tmp_path / "report.json"
    broken.write_text("{")
    with pytest.raises(release.ReleaseError, match="garbled"):
        release.write(broken, CASES / "reference.csv", tmp_path / "out.md", "abc")
    with pytest.raises(release.ReleaseError, match="no arcs check"):
        release.cell_results({"checks": {}}, ["INVx1_ASAP7_75t_L"])
