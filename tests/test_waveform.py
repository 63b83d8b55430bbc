import pytest

from shallowsupply.cells import measure, waveform
from shallowsupply.cells.waveform import WaveformError
from shallowsupply.liberty.parser import Group

# a shape whose steps all differ, 10 to 90% in exactly one unit
SHAPE = ((0.0, -0.7), (0.1, -0.4), (0.5, 0.0), (0.9, 0.6), (1.0, 1.5))
PLAIN = measure.Thresholds()


def _file(tmp_path, text):
    path = tmp_path / "waveforms.txt"
    path.write_text(text)
    return path


def test_every_committed_waveform_runs_from_rail_to_rail_in_one_slew_between_10_and_90():
    shapes = waveform.read()
    assert ("TT", "L", 0.7) in shapes and ("TT", "SL", 0.204) in shapes and ("TT", "R", 0.387) in shapes
    for shape in shapes.values():
        assert shape[0][0] == 0.0 and shape[-1][0] == 1.0
        assert waveform.time_at(0.9, shape) - waveform.time_at(0.1, shape) == pytest.approx(1.0, abs=1e-4)
        assert waveform.time_at(0.5, shape) == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("text, reason", [
    ("0 -0.5\n0.5 0\n", "three rows or more"),
    ("0.1 -0.5\n0.5 0\n1 0.5\n", "from share 0 to share 1"),
    ("0 -0.5\n0.5 0\n0.9 0.5\n", "from share 0 to share 1"),
    ("0 -0.5\n0.5 0.1\n0.4 0.2\n1 0.5\n", "must both rise"),
    ("0 -0.5\n0.5 0\n0.6 0\n1 0.5\n", "must both rise"),
    ("0 -0.5\n0.5 zero\n1 0.5\n", "is not a share and a time"),
    ("0 -0.5 7\n0.5 0\n1 0.5\n", "is not a share and a time"),
])
def test_garbled_waveform_is_refused(tmp_path, text, reason):
    with pytest.raises(WaveformError, match=reason):
        waveform.read(_file(tmp_path, "# comment\nsupply TT L 0.7 1\n" + text))


@pytest.mark.parametrize("text, reason", [
    ("0 -0.5\n0.5 0\n1 0.5\n", "comes before any supply line"),
    ("supply TT L 0.7\n0 -0.5\n0.5 0\n1 0.5\n", "is not 'supply CORNER FLAVOUR VOLTS STRETCH'"),
    ("supply TT L high 1\n0 -0.5\n0.5 0\n1 0.5\n", "is not 'supply CORNER FLAVOUR VOLTS STRETCH'"),
    ("supply TT L 0.7 0\n0 -0.5\n0.5 0\n1 0.5\n", "is not 'supply CORNER FLAVOUR VOLTS STRETCH'"),
    ("supply TT L 0.7 1 1\n0 -0.5\n0.5 0\n1 0.5\n", "is not 'supply CORNER FLAVOUR VOLTS STRETCH'"),
    ("supply TT L 0.7 1\n0 -0.5\n0.5 0\n1 0.5\nsupply TT L 0.7 1\n0 -0.5\n0.5 0\n1 0.5\n", "given twice"),
    ("supply TT L 0.7 1\n0 -0.5\n0.5 0\n1 0.5\nsupply TT L 0.3 5\n", "three rows or more"),
    ("# nothing\n", "no supply line"),
])
def test_garbled_supply_lines_are_refused(tmp_path, text, reason):
    with pytest.raises(WaveformError, match=reason):
        waveform.read(_file(tmp_path, text))


def test_missing_waveform_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="driver waveform not found"):
        waveform.read(tmp_path / "none.txt")


# reference edges whose times all differ, at three supplies of R and at the nominal supply in L
LOW = ((0.0, -1.0), (0.5, 0.0), (1.0, 2.0))
HIGH = ((0.0, -0.6), (0.5, 0.0), (1.0, 1.0))
TOP = ((0.0, -0.5), (0.5, 0.0), (1.0, 0.8))
NOMINAL = ((0.0, -0.4), (0.5, 0.0), (1.0, 0.6))
SHAPES = {("TT", "R", 0.3): LOW, ("TT", "R", 0.4): HIGH, ("TT", "R", 0.5): TOP, ("TT", "L", 0.7): NOMINAL}


def test_a_reference_supply_takes_its_own_edge():
    assert waveform.shape_for("R", 0.4, shapes=SHAPES) == HIGH
    assert waveform.shape_for("R", 0.4003, shapes=SHAPES) == HIGH


@pytest.mark.parametrize("vdd, first, last", [(0.325, -0.9, 1.75), (0.37, -0.72, 1.3), (0.48, -0.52, 0.84)])
def test_between_reference_supplies_each_time_is_in_proportion(vdd, first, last):
    # the last interval is the third
    found = waveform.shape_for("R", vdd, shapes=SHAPES)
    assert [row[0] for row in found] == [0.0, 0.5, 1.0]
    assert [row[1] for row in found] == pytest.approx([first, 0.0, last])


def test_every_flavour_takes_the_nominal_flavours_edge_at_the_nominal_supply():
    assert waveform.shape_for("R", 0.7, shapes=SHAPES) == NOMINAL
    assert waveform.shape_for("L", 0.7, shapes=SHAPES) == NOMINAL
    # from R's highest supply up to the nominal, R's edge blends into L's
    found = waveform.shape_for("R", 0.6, shapes=SHAPES)
    assert [row[1] for row in found] == pytest.approx([-0.5 + 0.5 * 0.1, 0.0, 0.8 - 0.5 * 0.2])


@pytest.mark.parametrize("flavour, vdd, corner, reason", [
    ("R", 0.29, "TT", "span 0.3 to 0.7 V"), ("R", 0.71, "TT", "span 0.3 to 0.7 V"),
    ("SL", 0.4, "TT", "span 0.7 to 0.7 V"), ("R", 0.4, "FF", "span no supply"), ("R", 0.4, "XX", "no corner XX"),
])
def test_a_supply_outside_the_reference_runs_is_refused(flavour, vdd, corner, reason):
    with pytest.raises(WaveformError, match=reason):
        waveform.shape_for(flavour, vdd, corner, shapes=SHAPES)


def test_edges_read_at_other_levels_are_not_blended():
    shapes = dict(SHAPES)
    shapes[("TT", "R", 0.5)] = ((0.0, -0.5), (0.4, -0.1), (1.0, 0.8))
    with pytest.raises(WaveformError, match="read at other levels"):
        waveform.shape_for("R", 0.45, shapes=shapes)


@pytest.mark.parametrize("share, time", [(0.0, -0.7), (0.3, -0.2), (0.7, 0.3), (0.95, 1.05), (1.0, 1.5)])
def test_time_between_rows_is_linear_in_every_interval(share, time):
    assert waveform.time_at(share, SHAPE) == pytest.approx(time)


@pytest.mark.parametrize("share", [-0.01, 1.01])
def test_share_beyond_the_rails_is_refused(share):
    with pytest.raises(WaveformError, match="outside the waveform"):
        waveform.time_at(share, SHAPE)


def test_points_put_one_slew_between_the_slew_thresholds():
    found = waveform.points(PLAIN, 40e-12, SHAPE)
    assert found[0] == (0.0, 0.0)
    assert [time for time, _ in found] == pytest.approx([0.0, 12e-12, 28e-12, 52e-12, 88e-12])
    assert waveform.duration(PLAIN, 40e-12, SHAPE) == pytest.approx(88e-12)
    assert waveform.to_delay(PLAIN, 40e-12, SHAPE) == pytest.approx(28e-12)


def test_other_thresholds_and_a_derate_set_the_scale():
    # 20 to 80% takes 0.3 + 0.45 = 0.75 units of the shape; a derate of 0.5 halves the time it must take
    thresholds = measure.Thresholds(delay=0.5, lower=0.2, upper=0.8, derate=0.5)
    unit = waveform.scale(thresholds, 40e-12, SHAPE)
    assert unit == pytest.approx(20e-12 / 0.75)
    assert waveform.time_at(0.8, SHAPE) - waveform.time_at(0.2, SHAPE) == pytest.approx(0.75)


def test_pwl_holds_the_start_level_then_follows_the_shape():
    text = waveform.pwl(waveform.pairs(PLAIN, 40e-12, 0.7, 0.0, 1e-12, SHAPE))
    values = [float(value) for value in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times[:2] == [0.0, 1e-12]
    assert levels == pytest.approx([0.7] + [0.7 * (1 - share) for share, _ in SHAPE])
    assert times == sorted(times)


def test_liberty_groups_scale_their_rows_with_the_slew():
    template, group = waveform.liberty_groups(PLAIN, [5.0, 20.0, 320.0], SHAPE)
    assert template.name == waveform.TEMPLATE and template.get("variable_2") == "normalized_voltage"
    rows = [[float(value) for value in str(row).strip('"').split(",")] for row in group.find("values").values]
    assert len(rows) == 2
    assert rows[0] == pytest.approx([0.0, 1.5, 3.5, 6.5, 11.0])
    assert rows[1] == pytest.approx([value * 64 for value in rows[0]])


def test_put_in_replaces_the_old_waveform_after_the_last_template():
    library = Group("library", ["lib"])
    library.add(Group("lu_table_template", ["delay_template_1"]))
    for item in waveform.liberty_groups(PLAIN, [5.0, 320.0], SHAPE):
        library.add(item)
    library.add(Group("cell", ["X"]))
    waveform.put_in(library, PLAIN, [43.0, 2750.0], SHAPE)
    kinds = [(item.kind, item.name) for item in library.items]
    assert kinds == [("lu_table_template", "delay_template_1"), ("lu_table_template", waveform.TEMPLATE),
                     ("normalized_driver_waveform", waveform.TEMPLATE), ("cell", "X")]
    assert str(library.group("normalized_driver_waveform").find("index_1").values[0]) == "43, 2750"


def test_library_with_no_table_gets_no_waveform():
    library = Group("library", ["lib"])
    waveform.put_in(library, PLAIN, [], SHAPE)
    assert library.items == []


@pytest.mark.spice
def test_committed_waveforms_are_what_the_reference_runs_give(tmp_path):
    # the nominal edge and the lowest supply of the CI libraries, from the device fit of the build folder
    stretches = waveform.stretches()
    runs = [("L", 0.7), ("L", 0.292)]
    fresh = waveform.generate([(flavour, vdd, stretches[("TT", flavour, vdd)]) for flavour, vdd in runs], tmp_path)
    committed = waveform.read()
    for flavour, vdd in runs:
        new, old = fresh[("TT", flavour, vdd)], committed[("TT", flavour, vdd)]
        assert [share for share, _ in new] == [share for share, _ in old]
        assert [time for _, time in new] == pytest.approx([time for _, time in old], abs=2e-5)


def _library(slews=(5.0, 320.0)):
    library = Group("library", ["lib"])
    waveform.put_in(library, PLAIN, list(slews), SHAPE)
    return library


def test_library_with_the_project_edge_passes():
    assert waveform.differs(_library(), PLAIN, SHAPE) is None


def test_library_without_a_driver_waveform_is_named():
    assert "holds 0 normalized_driver_waveform groups" in waveform.differs(Group("library", ["lib"]), PLAIN, SHAPE)


@pytest.mark.parametrize("row, factor", [(0, 1.001), (1, 0.999)])
def test_driver_waveform_off_by_a_tenth_of_a_percent_is_named(row, factor):
    from shallowsupply.liberty.parser import Quoted
    library = _library()
    values = library.group("normalized_driver_waveform").find("values").values
    numbers = [float(value) for value in str(values[row]).split(",")]
    numbers[-1] *= factor
    values[row] = Quoted(", ".join(f"{value:.6g}" for value in numbers))
    assert f"{[5, 320][row]} ps row is not the project's edge" in waveform.differs(library, PLAIN, SHAPE)


def test_driver_waveform_of_other_thresholds_is_named():
    other = measure.Thresholds(delay=0.5, lower=0.2, upper=0.8)
    assert "row is not the project's edge" in waveform.differs(_library(), other, SHAPE)


def test_driver_waveform_of_other_levels_or_garbled_is_named():
    from shallowsupply.liberty.parser import Quoted
    library = _library()
    library.group("normalized_driver_waveform").find("index_2").values[0] = Quoted("0, 0.5, 1")
    assert "other levels" in waveform.differs(library, PLAIN, SHAPE)
    library.group("normalized_driver_waveform").find("index_1").values[0] = Quoted("5, fast")
    assert "does not read" in waveform.differs(library, PLAIN, SHAPE)


def test_shares_in_an_array_take_their_own_times():
    assert waveform.time_at([0.3, 0.95], SHAPE) == pytest.approx([-0.2, 1.05])
    with pytest.raises(WaveformError, match="outside the waveform"):
        waveform.time_at([0.3, 1.01], SHAPE)


def test_pwl_of_two_pieces_holds_one_start_and_keeps_both():
    rise = waveform.pairs(PLAIN, 40e-12, 0.0, 0.7, 1e-12, SHAPE)
    fall = waveform.pairs(PLAIN, 40e-12, 0.7, 0.0, 500e-12, SHAPE)
    values = [float(value) for value in waveform.pwl(rise, fall).split()]
    assert values[:2] == [0.0, 0.0]
    assert len(values) == 2 * (1 + len(rise) + len(fall))
    assert values[-1] == 0.0 and max(values[1::2]) == pytest.approx(0.7)
