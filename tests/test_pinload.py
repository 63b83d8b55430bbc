import pytest

from shallowsupply.cells import measure

# a pin of 0.5 fF full swing, whose capacitors run from 0.6 to 3 fF as 0.6 * 5 ** (k / 8)
SWING = 0.5
CAPACITANCES = measure.capacitors(SWING)
COUNT = measure.STEPS + 1

# crossings (ps) of the capacitors' drivers, evenly spaced in the capacitor's index and so not affine in its value
RISE = [360.0 + 1.5 * index for index in range(COUNT)]
FALL = [20.0 + 1.2 * index for index in range(COUNT)]


def _result(rise, fall, rises=RISE, falls=FALL):
    """Measures of a load run whose pin crosses at rise and fall (ps)."""
    result = {"r0": rise * 1e-12, "f0": fall * 1e-12}
    for index, (rising, falling) in enumerate(zip(rises, falls)):
        result[f"r{index + 1}"] = rising * 1e-12
        result[f"f{index + 1}"] = falling * 1e-12
    return result


# capacitors of a run

def test_capacitors_run_from_three_tenths_to_one_and_a_half_of_the_copies_swing():
    assert (measure.COPIES, measure.SPAN, measure.STEPS) == (4, (0.3, 1.5), 8)
    assert len(CAPACITANCES) == COUNT
    assert CAPACITANCES[0] == pytest.approx(0.6, rel=1e-12)
    assert CAPACITANCES[measure.STEPS // 2] == pytest.approx(1.3416408, rel=1e-7)
    assert CAPACITANCES[-1] == pytest.approx(3.0, rel=1e-12)


def test_capacitors_step_by_one_ratio():
    ratios = [later / earlier for earlier, later in zip(CAPACITANCES, CAPACITANCES[1:])]
    assert ratios == pytest.approx([1.2228445] * measure.STEPS, rel=1e-7)


def test_capacitors_scale_with_the_swing():
    assert measure.capacitors(2 * SWING) == pytest.approx([2 * value for value in CAPACITANCES], rel=1e-12)


# off the grid

def test_load_in_the_last_interval_by_hand():
    # rise a quarter and fall 0.6 of the way from 2.4532963 to 3 fF, over four copies
    rise, fall = measure.pin_load(_result(360.0 + 1.5 * 7.25, 20.0 + 1.2 * 7.6), CAPACITANCES)
    assert rise == pytest.approx(0.6474931, rel=1e-6)
    assert fall == pytest.approx(0.6953296, rel=1e-6)


def test_load_in_an_inner_interval_by_hand():
    # rise 0.4 and fall 0.75 of the way from 1.0971475 to 1.3416408 fF, over four copies
    rise, fall = measure.pin_load(_result(360.0 + 1.5 * 3.4, 20.0 + 1.2 * 3.75), CAPACITANCES)
    assert rise == pytest.approx(0.2987362, rel=1e-6)
    assert fall == pytest.approx(0.3201294, rel=1e-6)


# ends of the grid

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_just_inside_either_end_is_read(edge):
    step = {"rise": 1.5, "fall": 1.2}[edge]
    first = {"rise": (RISE[0] + 0.01, FALL[5]), "fall": (RISE[5], FALL[0] + 0.01)}[edge]
    last = {"rise": (RISE[-1] - 0.01, FALL[5]), "fall": (RISE[5], FALL[-1] - 0.01)}[edge]
    index = ("rise", "fall").index(edge)

    # the first interval is 0.6 to 0.7337067 fF and the last 2.4532963 to 3 fF
    assert measure.pin_load(_result(*first), CAPACITANCES)[index] == pytest.approx(
        (0.6 + 0.1337067 * 0.01 / step) / 4, rel=1e-7)
    assert measure.pin_load(_result(*last), CAPACITANCES)[index] == pytest.approx(
        (3.0 - 0.5467037 * 0.01 / step) / 4, rel=1e-7)


@pytest.mark.parametrize("pin", [(RISE[0] - 0.01, FALL[5]), (RISE[-1] + 0.01, FALL[5]),
                                 (RISE[5], FALL[0] - 0.01), (RISE[5], FALL[-1] + 0.01)],
                         ids=["rise-first", "rise-last", "fall-first", "fall-last"])
def test_pin_just_past_either_end_fails(pin):
    with pytest.raises(ValueError, match="beyond the capacitors of 0.6 to 3 fF"):
        measure.pin_load(_result(*pin), CAPACITANCES)


# garbled runs

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("garble", ["swapped", "equal"])
def test_crossings_that_do_not_rise_with_the_capacitor_fail(edge, garble):
    times = list({"rise": RISE, "fall": FALL}[edge])
    times[5], times[6] = (times[6], times[5]) if garble == "swapped" else (times[5], times[5])
    crossings = {"rise": (times, FALL), "fall": (RISE, times)}[edge]
    with pytest.raises(ValueError, match="crossings do not rise with its capacitor"):
        measure.pin_load(_result(RISE[2], FALL[2], *crossings), CAPACITANCES)


@pytest.mark.parametrize("name", ["r0", "f0", f"r{measure.STEPS // 2}", f"f{COUNT}"])
def test_missing_measure_fails_with_a_key_error(name):
    result = _result(RISE[2], FALL[2])
    del result[name]
    with pytest.raises(KeyError, match=name):
        measure.pin_load(result, CAPACITANCES)


def test_capacitor_without_a_crossing_fails_with_a_key_error():
    with pytest.raises(KeyError, match=f"r{COUNT + 1}"):
        measure.pin_load(_result(RISE[2], FALL[2]), CAPACITANCES + (3.2,))
