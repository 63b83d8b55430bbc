import hashlib
import json
import shutil
from pathlib import Path

import pytest

from shallowsupply import release

CASES = Path(__file__).parent / "cases" / "release"
REFERENCE = CASES / "models" / "reference.tt.csv"


def _signoff_folder(tmp_path, figures):
    report = json.loads((CASES / "report.json").read_text())
    report["figures"] = figures
    (tmp_path / "report.json").write_text(json.dumps(report))
    shutil.copytree(CASES / "models", tmp_path / "models")
    return tmp_path / "report.json"


def test_kit_median_per_flavour_by_hand():
    medians = release.kit_medians(REFERENCE)
    # L: 5%, 5%, 10%; R: 20%
    assert medians["L"] == pytest.approx(5.0)
    assert medians["R"] == pytest.approx(20.0)


def test_largest_miss_in_both_orders():
    report = json.loads((CASES / "report.json").read_text())
    found = release.cell_results(report, ["INVx1_ASAP7_75t_L", "INVx1_ASAP7_75t_R"])
    assert found["INVx1_ASAP7_75t_L"] == [3, 3, pytest.approx(5.0), 0]
    assert found["INVx1_ASAP7_75t_R"] == [0, 1, pytest.approx(10.0), 0]
    report["checks"]["arcs"]["items"][:2] = report["checks"]["arcs"]["items"][1::-1]
    assert release.cell_results(report, ["INVx1_ASAP7_75t_L"])["INVx1_ASAP7_75t_L"][2] == pytest.approx(5.0)


def test_report_names_the_commit_and_each_cell(tmp_path):
    output = release.write(CASES / "release.toml", CASES / "report.json", tmp_path / "release.md", "abc1234")
    text = Path(output).read_text()
    assert "commit abc1234" in text and "| INVx1_ASAP7_75t_R | 0 of 1 | 10.00 |" in text
    assert "shallowsupply.release` of commit abc1234." in text
    text = Path(release.write(CASES / "release.toml", CASES / "report.json", tmp_path / "release.md", "abc1234",
                              "def5678")).read_text()
    assert "`make release` on commit abc1234" in text and "shallowsupply.release` of commit def5678." in text


def test_corner_comes_from_the_configuration(tmp_path):
    assert release.corners(CASES / "release.toml") == [("tt", 0.63, 100.0)]
    text = Path(release.write(CASES / "release.toml", CASES / "report.json", tmp_path / "release.md", "abc")).read_text()
    assert "`signoff run " in text and " at tt (0.63 V, 100 C), whose verdict was FAIL." in text
    assert "0.7 V" not in text and "25 C" not in text


def test_each_corner_is_named_with_its_medians(tmp_path):
    config = tmp_path / "release.toml"
    config.write_text('kind = "models"\nkit = "asap7"\n'
                      '[[corner]]\nname = "tt"\nvdd = 0.7\ntemp = 25\nlib = ["a.lib"]\n'
                      '[[corner]]\nname = "slow"\nvdd = 0.63\ntemp = 100\nlib = ["b.lib"]\n')
    report = _signoff_folder(tmp_path, {"kit_median_error_tt_plain_pct": 7.41, "kit_median_error_slow_plain_pct": 9.3})
    (tmp_path / "models" / "reference.slow.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
        "INVx1_ASAP7_75t_L,A-Y,combinational,cell_fall,0 0,33,30\n"
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_fall,0 0,13,10\n")
    text = Path(release.write(config, report, tmp_path / "release.md", "abc")).read_text()
    assert text.startswith("# Release run at tt and slow\n")
    assert " at tt (0.7 V, 25 C) and slow (0.63 V, 100 C), whose verdict" in text
    assert "| kit median error (%) | tt | slow |" in text
    assert "| L | 5.00 | 10.00 |" in text and "| R | 20.00 | 30.00 |" in text
    assert "| all cells, from signoff | 7.41 | 9.30 |" in text


def test_signoff_median_is_quoted_from_the_report(tmp_path):
    report = json.loads((CASES / "report.json").read_text())
    assert release.signoff_median(report, "tt") == report["figures"]["kit_median_error_tt_plain_pct"] == 7.41
    assert release.signoff_median({"figures": {"kit_median_error_tt_extracted_pct": 3.2}}, "tt") == 3.2
    text = Path(release.write(CASES / "release.toml", CASES / "report.json", tmp_path / "release.md", "abc")).read_text()
    # the median of all four reference entries is 7.5%, so a figure computed here instead would show
    assert "| all cells, from signoff | 7.41 |" in text
    assert "| L | 5.00 |" in text and "| R | 20.00 |" in text


def test_report_without_the_median_fails(tmp_path):
    with pytest.raises(release.ReleaseError, match="no figures"):
        release.signoff_median({"verdict": "PASS"}, "tt")
    with pytest.raises(release.ReleaseError, match="no figure kit_median_error_tt_plain_pct"):
        release.signoff_median({"figures": {"kit_median_error_slow_plain_pct": 2.0}}, "tt")
    for garbled in ("7.41", None, True, float("nan")):
        with pytest.raises(release.ReleaseError, match="not a number"):
            release.signoff_median({"figures": {"kit_median_error_tt_plain_pct": garbled}}, "tt")
    both = {"kit_median_error_tt_plain_pct": 7.41, "kit_median_error_tt_extracted_pct": 3.2}
    with pytest.raises(release.ReleaseError, match="ambiguous"):
        release.signoff_median({"figures": both}, "tt")
    report = _signoff_folder(tmp_path, {"record_percent": 2})
    with pytest.raises(release.ReleaseError, match="no figure kit_median_error_tt_plain_pct"):
        release.write(CASES / "release.toml", report, tmp_path / "release.md", "abc")
    assert not (tmp_path / "release.md").exists()


def test_missing_and_garbled_configuration_fails(tmp_path):
    with pytest.raises(release.ReleaseError, match="configuration not found"):
        release.write(tmp_path / "none.toml", CASES / "report.json", tmp_path / "out.md", "abc")
    config = tmp_path / "release.toml"
    for text, message in (('[[corner]\nname = "tt"\n', "garbled"),
                          ('kind = "models"\n', r"no \[\[corner\]\] table"),
                          ('[[corner]]\nname = "tt"\nvdd = 0.7\n', "corner 1 needs name, vdd and temp"),
                          ('[[corner]]\nname = "tt"\nvdd = "0.7"\ntemp = 25\n', "numbers for vdd and temp"),
                          ('[[corner]]\nname = ""\nvdd = 0.7\ntemp = 25\n', "needs a name")):
        config.write_text(text)
        with pytest.raises(release.ReleaseError, match=message):
            release.write(config, CASES / "report.json", tmp_path / "out.md", "abc")
    assert not (tmp_path / "out.md").exists()


def test_cell_without_arcs_fails():
    report = json.loads((CASES / "report.json").read_text())
    with pytest.raises(release.ReleaseError, match="no arc of NAND2xp33_ASAP7_75t_L"):
        release.cell_results(report, ["NAND2xp33_ASAP7_75t_L"])


@pytest.mark.parametrize("cell", ["NAND2xp33_ASAP7_75t_L", "INVx1_ASAP7_75t_R"])
def test_cell_with_nothing_measured_fails(cell):
    report = json.loads((CASES / "unmeasured.json").read_text())
    with pytest.raises(release.ReleaseError, match=f"no ngspice value for any table of {cell}"):
        release.cell_results(report, ["INVx1_ASAP7_75t_L", cell])


def test_table_without_an_ngspice_value_is_counted():
    report = json.loads((CASES / "unmeasured.json").read_text())
    found = release.cell_results(report, ["INVx1_ASAP7_75t_L"])
    assert found["INVx1_ASAP7_75t_L"] == [1, 2, pytest.approx(2.0), 1]


def test_report_with_a_cell_unmeasured_is_not_written(tmp_path):
    report = _signoff_folder(tmp_path, {"kit_median_error_tt_plain_pct": 7.41})
    unmeasured = json.loads((CASES / "unmeasured.json").read_text())
    written = json.loads(report.read_text())
    written["checks"]["arcs"] = unmeasured["checks"]["arcs"]
    report.write_text(json.dumps(written))
    with pytest.raises(release.ReleaseError, match="INVx1_ASAP7_75t_R"):
        release.write(CASES / "release.toml", report, tmp_path / "release.md", "abc")
    assert not (tmp_path / "release.md").exists()


def test_report_names_the_tables_without_an_ngspice_value(tmp_path):
    report = _signoff_folder(tmp_path, {"kit_median_error_tt_plain_pct": 7.41})
    written = json.loads(report.read_text())
    written["checks"]["arcs"]["items"].append({"name": "INVx1_ASAP7_75t_L/tt/delay/A-Y/rise", "status": "fail",
                                               "table_ps": 12.0, "ngspice_ps": []})
    report.write_text(json.dumps(written))
    text = Path(release.write(CASES / "release.toml", report, tmp_path / "release.md", "abc")).read_text()
    assert "| INVx1_ASAP7_75t_L | 3 of 4 | 5.00 (1 table without an ngspice value) |" in text
    assert "| INVx1_ASAP7_75t_R | 0 of 1 | 10.00 |" in text


@pytest.mark.parametrize("item", [
    {"name": "INVx1_ASAP7_75t_L/tt/delay/A-Y/fall", "status": "pass", "table_ps": 10.2, "ngspice_ps": [0.0, 0.0]},
    {"name": "INVx1_ASAP7_75t_L/tt/delay/A-Y/fall", "status": "pass", "table_ps": "10.2", "ngspice_ps": [8.0]},
    {"name": "INVx1_ASAP7_75t_L/tt/delay/A-Y/fall", "table_ps": 10.2, "ngspice_ps": [8.0]},
])
def test_garbled_arcs_item_fails(item):
    report = {"checks": {"arcs": {"items": [item]}}}
    with pytest.raises(release.ReleaseError, match="arcs item"):
        release.cell_results(report, ["INVx1_ASAP7_75t_L"])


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
        release.write(CASES / "release.toml", broken, tmp_path / "out.md", "abc")
    with pytest.raises(release.ReleaseError, match="no arcs check"):
        release.cell_results({"checks": {}}, ["INVx1_ASAP7_75t_L"])


def _row(cell, pin, edge, quantity, error_pct, error_ps, bound_ps=2.0):
    return {"cell": cell, "pin": pin, "output": "Y", "sense": "negative_unate", "edge": edge, "quantity": quantity,
            "kind": "grid", "error_pct": error_pct, "error_ps": error_ps, "bound_ps": bound_ps}


@pytest.mark.parametrize("order", [1, -1])
def test_low_cells_take_the_error_furthest_from_zero(order):
    rows = [_row("INVx1_ASAP7_75t_L", "A", "rise", "delay", -3.0, -1.5),
            _row("INVx1_ASAP7_75t_L", "A", "fall", "delay", 2.0, 1.0),
            _row("INVx1_ASAP7_75t_L", "A", "rise", "transition", 1.0, 0.5),
            _row("INVx1_ASAP7_75t_L", "A", "fall", "transition", 4.0, 1.9)][::order]
    assert release.low_cells(rows) == {"INVx1_ASAP7_75t_L": (2, 2, -3.0, 4.0)}


def test_low_cells_count_an_edge_just_past_the_bound_as_missed():
    rows = [_row("BUFx8_ASAP7_75t_L", "A", "rise", "delay", 5.01, 2.001),
            _row("BUFx8_ASAP7_75t_L", "A", "fall", "delay", 4.99, 2.0)]
    assert release.low_cells(rows)["BUFx8_ASAP7_75t_L"][:2] == (1, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_cells_take_the_worst_of_the_chosen_rule(order):
    details = [{"alpha": 0.5, "arc": "NAND2xp33_ASAP7_75t_L A/Y/negative_unate fall", "rule": "shift-blend", "worst": 0.4},
               {"alpha": 0.7, "arc": "NAND2xp33_ASAP7_75t_L B/Y/negative_unate rise", "rule": "shift-blend", "worst": 0.9},
               {"alpha": 0.7, "arc": "NAND2xp33_ASAP7_75t_L B/Y/negative_unate rise", "rule": "ratio-blend", "worst": 9.0}]
    found = release.gate_cells({"rule": "shift-blend", "leave_one_out": details[::order]})
    assert found == {"NAND2xp33_ASAP7_75t_L": pytest.approx(0.9)}


def test_gate_cells_without_figures_fail():
    with pytest.raises(release.ReleaseError, match="no leave-one-out figure"):
        release.gate_cells({"rule": "shift-blend", "leave_one_out": []})


def test_low_section_without_a_validation_fails(tmp_path):
    shutil.copy(CASES.parent / "corners" / "scale.json", tmp_path / "scale.json")
    (tmp_path / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(release.ReleaseError, match="errors.csv not found"):
        release.low_section(tmp_path, "signoff/x.toml", tmp_path / "report.json", {})


def test_low_section_of_errors_measured_on_another_library_fails(tmp_path):
    shutil.copy(CASES.parent / "corners" / "scale.json", tmp_path / "scale.json")
    (tmp_path / "report.json").write_text('{"verdict": "PASS"}')
    (tmp_path / "spread").mkdir()
    (tmp_path / "spread" / "errors.csv").write_text("cell\n")
    digest = hashlib.sha256((tmp_path / "spread" / "errors.csv").read_bytes()).hexdigest()
    (tmp_path / "spread" / "record.json").write_text(json.dumps({"scale_sha256": "0" * 64, "errors_sha256": digest}))
    with pytest.raises(release.ReleaseError, match="was not measured on the library"):
        release.low_section(tmp_path, "signoff/x.toml", tmp_path / "report.json", {})


def test_low_section_of_a_corner_left_out_says_why(tmp_path):
    (tmp_path / "scale.json").write_text('{"flavour": "L", "alpha": 0.85, "vdd": 0.385, "corner_out": "BUFx8 misses"}')
    (tmp_path / "report.json").write_text('{"verdict": "OPEN"}')
    lines = release.low_section(tmp_path, "signoff/x.toml", tmp_path / "report.json", {})
    assert "because BUFx8 misses, so the corner is left out" in lines[2] and "OPEN" in lines[2]


def _spread_folders(tmp_path, flavours):
    spread = tmp_path / "low" / "spread"
    spread.mkdir(parents=True)
    folders = []
    for flavour in flavours:
        folder = tmp_path / "low" / flavour / "a0.40"
        (folder / "spread").mkdir(parents=True)
        (folder / "scale.json").write_text(json.dumps({"flavour": flavour, "alpha": 0.4}))
        for name in ("delay_error.png", "transition_error.png", "delay_split_L.png"):
            (folder / "spread" / name).write_bytes(b"png")
        (spread / f"formula_{flavour}.md").write_text(f"## The formula alone, {flavour}\n\ntable\n")
        folders.append(folder)
    (spread / "delay_flavours.png").write_bytes(b"png")
    return spread, folders


def test_spread_section_takes_every_table_and_plot(tmp_path):
    spread, folders = _spread_folders(tmp_path, ["SL", "R"])
    (spread / "delay_flavours.md").write_text("## Delays across flavours\n")
    lines = release.spread_section(spread, folders, tmp_path / "doc" / "release_TT.md")
    text = "\n".join(lines)

    # flavours in the kit's order, then the delays across them
    assert text.index("formula alone, R") < text.index("formula alone, SL") < text.index("Delays across flavours")
    assert "| [delay_error_SL_a0.40.png](release_TT/delay_error_SL_a0.40.png) | SL at alpha 0.4 |" in lines
    assert "| [delay_flavours.png](release_TT/delay_flavours.png) | every folder |" in lines
    assert sorted(path.name for path in (tmp_path / "doc" / "release_TT").iterdir()) == [
        "delay_error_R_a0.40.png", "delay_error_SL_a0.40.png", "delay_flavours.png", "transition_error_R_a0.40.png",
        "transition_error_SL_a0.40.png"]


def test_spread_section_without_the_delays_across_flavours_fails(tmp_path):
    spread, folders = _spread_folders(tmp_path, ["R", "L"])
    with pytest.raises(release.ReleaseError, match="delay_flavours.md not found"):
        release.spread_section(spread, folders, tmp_path / "release_TT.md")


def test_spread_section_of_one_flavour_needs_its_formula_alone(tmp_path):
    spread, folders = _spread_folders(tmp_path, ["L"])
    assert "## The formula alone, L" in release.spread_section(spread, folders, tmp_path / "release_TT.md")
    (spread / "formula_L.md").unlink()
    with pytest.raises(release.ReleaseError, match="formula_L.md not found"):
        release.spread_section(spread, folders, tmp_path / "release_TT.md")
