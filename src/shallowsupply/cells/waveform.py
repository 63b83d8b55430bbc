import sys
from pathlib import Path

import numpy as np

from .. import kit
from ..liberty.parser import Attr, Complex, Group, Quoted
from ..spice import netlist, runner

DATA = Path(__file__).resolve().parent.parent / "decks" / "driver_waveform.txt"

# the reference stage: the input of the fourth INVx1 of a chain in which every stage drives three more, flavour
# L at alpha 0.4 (V_TH 0.2083 V from the device fit), the first stage ramped in 170 ps; near threshold the
# edge's tail moves a receiving stage most
FLAVOUR = "L"
CELL = "INVx1"
VDD = 0.292
TEMP = 25.0
FANOUT = 4
STAGE = 3
FIRST_SLEW = 170e-12
SETTLE = 3000e-12
STEP = 0.5e-12

# shares of the swing at which the edge is read; the first and last stand for the rails
LEVELS = (0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 0.995,
          0.999)


class WaveformError(Exception):
    pass


def read(path=DATA):
    """The normalized driver waveform: (share of the swing, time in slews from the 10% to the 90% point, counted
    from the 50% point), rails at the first and last row."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"driver waveform not found: {path} ({error.strerror})") from None
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            share, time = (float(value) for value in text.split())
        except ValueError:
            raise WaveformError(f"{path}:{number}: '{line}' is not a share and a time") from None
        rows.append((share, time))
    if len(rows) < 3 or rows[0][0] != 0.0 or rows[-1][0] != 1.0:
        raise WaveformError(f"{path}: the waveform must run from share 0 to share 1 in three rows or more")
    for (share, time), (after, later) in zip(rows, rows[1:]):
        if not (after > share and later > time):
            raise WaveformError(f"{path}: shares and times must both rise, which {share:g} at {time:g} and "
                                f"{after:g} at {later:g} do not")
    return tuple(rows)


SHAPE = read()


def time_at(share, shape=SHAPE):
    """Time of the shape (slews from its 50% point) at each share of the swing, linear between rows."""
    share = np.asarray(share, float)
    if np.any(share < shape[0][0]) or np.any(share > shape[-1][0]):
        raise WaveformError(f"share {share} lies outside the waveform")
    found = np.interp(share, [row[0] for row in shape], [row[1] for row in shape])
    return float(found) if found.ndim == 0 else found


def scale(thresholds, slew, shape=SHAPE):
    """Seconds a unit of the shape's time, so that the edge takes slew times the derate from the lower to the
    upper slew threshold."""
    return slew * thresholds.derate / (time_at(thresholds.upper, shape) - time_at(thresholds.lower, shape))


def points(thresholds, slew, shape=SHAPE):
    """(time from the start, share of the swing) of an input edge of slew (s)."""
    unit = scale(thresholds, slew, shape)
    start = shape[0][1]
    return [((time - start) * unit, share) for share, time in shape]


def duration(thresholds, slew, shape=SHAPE):
    """Time (s) from the start of an edge of slew to its end at the rail."""
    return (shape[-1][1] - shape[0][1]) * scale(thresholds, slew, shape)


def to_delay(thresholds, slew, shape=SHAPE):
    """Time (s) from the start of an edge to its delay threshold."""
    return (time_at(thresholds.delay, shape) - shape[0][1]) * scale(thresholds, slew, shape)


def pairs(thresholds, slew, low, high, start):
    """(time, level) of an edge from level low to level high (V), starting at start (s)."""
    return [(start + time, low + share * (high - low)) for time, share in points(thresholds, slew)]


def pwl(*pieces):
    """PWL text that holds the first piece's start level from time 0, then follows every piece of pairs."""
    found = [(0.0, pieces[0][0][1])] + [pair for piece in pieces for pair in piece]
    return " ".join(f"{time:.9g} {level:.6g}" for time, level in found)


# Liberty

TEMPLATE = "driver_waveform_template"


def liberty_groups(thresholds, slews, shape=SHAPE):
    """The template and the normalized_driver_waveform group (times in ps) for edges from the smallest to the
    largest slew (ps) of a library; the times are proportional to the slew, so two rows hold every slew between."""
    def row(values):
        return Quoted(", ".join(f"{value:.6g}" for value in values))

    rows = sorted({min(slews), max(slews)})
    shares = [share for share, _ in shape]
    template = Group("lu_table_template", [TEMPLATE])
    template.add(Attr("variable_1", "input_net_transition"))
    template.add(Attr("variable_2", "normalized_voltage"))
    template.add(Complex("index_1", [row(rows)]))
    template.add(Complex("index_2", [row(shares)]))
    group = Group("normalized_driver_waveform", [TEMPLATE])
    group.add(Complex("index_1", [row(rows)]))
    group.add(Complex("index_2", [row(shares)]))
    group.add(Complex("values", [row([time * 1e12 for time, _ in points(thresholds, slew * 1e-12, shape)])
                                 for slew in rows]))
    return template, group


def put_in(library, thresholds, slews):
    """Replaces the library's driver waveform with one for its slews, after its last table template; a library
    with no table gets none."""
    library.items[:] = [item for item in library.items if not (
        isinstance(item, Group) and (item.kind == "normalized_driver_waveform"
                                     or (item.kind == "lu_table_template" and item.name == TEMPLATE)))]
    templates = [place for place, item in enumerate(library.items)
                 if isinstance(item, Group) and item.kind.endswith("_template")]
    place = templates[-1] + 1 if templates else len(library.items)
    if slews:
        library.items[place:place] = list(liberty_groups(thresholds, slews))


def differs(library, thresholds, shape=SHAPE):
    """Why a library's driver waveform is not the edge that the project runs, or None when it is."""
    groups = library.groups("normalized_driver_waveform")
    if len(groups) != 1:
        return f"holds {len(groups)} normalized_driver_waveform groups, where one with the project's edge is needed"
    group = groups[0]
    try:
        slews = [float(value) for value in str(group.find("index_1").values[0]).split(",")]
        shares = [float(value) for value in str(group.find("index_2").values[0]).split(",")]
        rows = [[float(value) for value in str(row).split(",")] for row in group.find("values").values]
    except (AttributeError, IndexError, ValueError) as error:
        return f"has a normalized_driver_waveform that does not read ({error})"
    if shares != [share for share, _ in shape] or len(rows) != len(slews):
        return "has a normalized_driver_waveform of other levels than the project's edge"
    for slew, row in zip(slews, rows):
        wanted = [time * 1e12 for time, _ in points(thresholds, slew * 1e-12, shape)]
        if len(row) != len(wanted) or any(abs(got - want) > 1e-4 * max(abs(want), 1.0)
                                          for got, want in zip(row, wanted)):
            return f"has a normalized_driver_waveform whose {slew:g} ps row is not the project's edge"
    return None


# the reference run

def _deck(model, path, vdd, temp):
    ramp = FIRST_SLEW / 0.8
    rise_at, fall_at = 1e-12, 1e-12 + ramp + SETTLE
    stop = fall_at + ramp + SETTLE
    wave = f"0 0 {rise_at:g} 0 {rise_at + ramp:.6g} {vdd:g} {fall_at:.6g} {vdd:g} {fall_at + ramp:.6g} 0"
    stages = []
    for index in range(STAGE + 1):
        stages.append(f"x{index} vss vdd n{index} n{index + 1} {kit.cell_name(CELL, FLAVOUR)}")
        for load in range(FANOUT - 1):
            stages.append(f"x{index}_{load} vss vdd n{index + 1} o{index}_{load} {kit.cell_name(CELL, FLAVOUR)}")
    node = f"n{STAGE}"

    # the measured node falls first when the chain's input rises and the stage count is odd
    first, second = ("fall", "rise") if STAGE % 2 else ("rise", "fall")
    measures, names = [], []
    for index, share in enumerate(LEVELS):
        for edge, label in ((first, "a"), (second, "b")):
            level = share if edge == "rise" else 1 - share
            measures.append(f"meas tran {label}{index} when v({node})={level * vdd:.6g} {edge}=1"
                            + (f" td={fall_at:.6g}" if label == "b" else ""))
            names.append(f"{label}{index}")
    deck = runner.render("waveform.sp", cell=kit.cell_name(CELL, FLAVOUR), stage=STAGE + 1, model=model,
                         netlist=path, temp=f"{temp:g}", vdd=f"{vdd:g}", ramp=wave, stages="\n".join(stages),
                         step=f"{STEP:.4g}", stop=f"{stop:.6g}", measures="\n".join(measures))
    return deck, tuple(names)


def generate(build="build", jobs=1):
    """Shape of the reference stage's input: at each level, the mean over its two edges of the time from the
    edge's 50% point, in units of that edge's 10 to 90% time."""
    cell = netlist.cell(FLAVOUR, CELL)
    path = netlist.write(cell, build).resolve()
    model = kit.model_card("TT")
    deck, names = _deck(model, path, VDD, TEMP)
    result = runner.Runner(build, jobs, progress=False).run_all(
        [runner.Job("driver waveform reference", deck, (model, kit.osdi(), path), names)])[0]
    edges = []
    for label in ("a", "b"):
        times = dict(zip(LEVELS, (result[f"{label}{index}"] for index in range(len(LEVELS)))))
        slew = times[0.9] - times[0.1]
        if not slew > 0:
            raise WaveformError(f"reference edge {label} has a 10 to 90% time of {slew:.4g} s")
        edges.append({share: (time - times[0.5]) / slew for share, time in times.items()})
    shape = [(share, (edges[0][share] + edges[1][share]) / 2) for share in LEVELS]
    return [(0.0, shape[0][1])] + shape[1:-1] + [(1.0, shape[-1][1])]


def write(shape, path=DATA):
    lines = ["# generated by python -m shallowsupply.cells.waveform; rerun it rather than editing",
             f"# input of stage {STAGE + 1} of a chain of {CELL} {FLAVOUR}, each driving {FANOUT - 1} more, at "
             f"{VDD:g} V and {TEMP:g} C; mean of its two edges",
             "# share of the swing, time from the 50% point in 10 to 90% times"]
    lines += [f"{share:.4g} {time:.5f}" for share, time in shape]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    build = argv[0] if argv else "build"
    shape = generate(build)
    write(shape)
    print(f"waveform: wrote {DATA}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
