import functools
import sys
from pathlib import Path

import numpy as np

from .. import kit
from ..liberty.parser import Attr, Complex, Group, Quoted
from ..spice import netlist, runner

DATA = Path(__file__).resolve().parent.parent / "decks" / "driver_waveforms.txt"

# the reference stage: the input of the fourth INVx1 of a chain in which every stage drives one more, in the
# library's flavour at the library's supply; the first stage is ramped in FIRST_SLEW and the chain settles for
# SETTLE, both at the nominal supply and stretched as the gate delay is at the run's supply. Most gate outputs of
# the mapped designs drive one or two inputs, and an edge of four inputs timed them up to 10% slow at 0.7 V
CELL = "INVx1"
FANOUT = 2
STAGE = 3
FIRST_SLEW = 20e-12
SETTLE = 400e-12
STEP = 0.06e-12

# the merged base library holds one waveform at the nominal supply, so every flavour takes this one's there
NOMINAL_FLAVOUR = "L"
# supplies of the reference runs below the nominal, as alphas of each flavour's V_TH
ALPHAS = (0.2, 0.3, 0.4, 0.5, 0.7, 0.85, 1.0, 1.3, 1.6, 2.0, 2.5, 3.0)
SUPPLY_TOLERANCE = 0.0005

# shares of the swing at which the edge is read; the first and last stand for the rails
LEVELS = (0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 0.995,
          0.999)


class WaveformError(Exception):
    pass


def _check(rows, where):
    if len(rows) < 3 or rows[0][0] != 0.0 or rows[-1][0] != 1.0:
        raise WaveformError(f"{where}: the waveform must run from share 0 to share 1 in three rows or more")
    for (share, time), (after, later) in zip(rows, rows[1:]):
        if not (after > share and later > time):
            raise WaveformError(f"{where}: shares and times must both rise, which {share:g} at {time:g} and "
                                f"{after:g} at {later:g} do not")
    return tuple(rows)


def read(path=DATA):
    """Every reference edge of the file, by (corner, flavour, supply in V): rows of (share of the swing, time in
    slews from the 10% to the 90% point, counted from the 50% point), rails at the first and last row."""
    return _parse(path)[0]


def stretches(path=DATA):
    """The stretch of every reference run's times, by (corner, flavour, supply in V)."""
    return _parse(path)[1]


def _parse(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"driver waveform not found: {path} ({error.strerror})") from None
    found, stretched, key, rows, start = {}, {}, None, [], 0

    def close():
        if key is not None:
            found[key] = _check(rows, f"{path}:{start}")

    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if words[0] == "supply":
            close()
            try:
                corner, flavour, vdd, stretch = words[1], words[2], float(words[3]), float(words[4])
                if len(words) != 5 or not stretch > 0:
                    raise ValueError
            except (IndexError, ValueError):
                raise WaveformError(f"{path}:{number}: '{line}' is not 'supply CORNER FLAVOUR VOLTS STRETCH'") from None
            key, rows, start = (corner, flavour, vdd), [], number
            if key in found or key in stretched:
                raise WaveformError(f"{path}:{number}: {corner} {flavour} at {vdd:g} V is given twice")
            stretched[key] = stretch
            continue
        if key is None:
            raise WaveformError(f"{path}:{number}: '{line}' comes before any supply line")
        try:
            share, time = (float(value) for value in words)
        except ValueError:
            raise WaveformError(f"{path}:{number}: '{line}' is not a share and a time") from None
        rows.append((share, time))
    close()
    if not found:
        raise WaveformError(f"{path}: no supply line, so no waveform")
    return found, stretched


def shape_for(flavour, vdd, corner="TT", shapes=None):
    """The input edge of a library of flavour at vdd: the reference stage's at that supply, in flavour L at the
    nominal supply, and between two reference supplies of the flavour the time at each share in proportion."""
    shapes = committed() if shapes is None else shapes
    if corner not in kit.NOMINAL:
        raise WaveformError(f"no corner {corner}")
    nominal = kit.NOMINAL[corner][0]
    if abs(vdd - nominal) <= SUPPLY_TOLERANCE:
        flavour = NOMINAL_FLAVOUR
    known = {supply: shape for (each, kind, supply), shape in shapes.items() if (each, kind) == (corner, flavour)}
    if NOMINAL_FLAVOUR != flavour:
        known.update({supply: shape for (each, kind, supply), shape in shapes.items()
                      if (each, kind) == (corner, NOMINAL_FLAVOUR) and abs(supply - nominal) <= SUPPLY_TOLERANCE})
    for supply, shape in known.items():
        if abs(supply - vdd) <= SUPPLY_TOLERANCE:
            return shape
    below = [supply for supply in known if supply < vdd]
    above = [supply for supply in known if supply > vdd]
    if not below or not above:
        span = f"{min(known):g} to {max(known):g} V" if known else "no supply"
        raise WaveformError(f"no driver waveform for flavour {flavour} at {vdd:g} V in corner {corner}: the "
                            f"reference runs span {span}; run python -m shallowsupply.cells.waveform")
    low, high = max(below), min(above)
    share = (vdd - low) / (high - low)
    if [row[0] for row in known[low]] != [row[0] for row in known[high]]:
        raise WaveformError(f"the reference edges at {low:g} and {high:g} V are read at other levels")
    return tuple((level, (1 - share) * early + share * late)
                 for (level, early), (_, late) in zip(known[low], known[high]))


@functools.lru_cache(maxsize=None)
def committed():
    """The reference edges of the committed file, read once."""
    return read()


def time_at(share, shape):
    """Time of the shape (slews from its 50% point) at each share of the swing, linear between rows."""
    share = np.asarray(share, float)
    if np.any(share < shape[0][0]) or np.any(share > shape[-1][0]):
        raise WaveformError(f"share {share} lies outside the waveform")
    found = np.interp(share, [row[0] for row in shape], [row[1] for row in shape])
    return float(found) if found.ndim == 0 else found


def scale(thresholds, slew, shape):
    """Seconds a unit of the shape's time, so that the edge takes slew times the derate from the lower to the
    upper slew threshold."""
    return slew * thresholds.derate / (time_at(thresholds.upper, shape) - time_at(thresholds.lower, shape))


def points(thresholds, slew, shape):
    """(time from the start, share of the swing) of an input edge of slew (s)."""
    unit = scale(thresholds, slew, shape)
    start = shape[0][1]
    return [((time - start) * unit, share) for share, time in shape]


def duration(thresholds, slew, shape):
    """Time (s) from the start of an edge of slew to its end at the rail."""
    return (shape[-1][1] - shape[0][1]) * scale(thresholds, slew, shape)


def to_delay(thresholds, slew, shape):
    """Time (s) from the start of an edge to its delay threshold."""
    return (time_at(thresholds.delay, shape) - shape[0][1]) * scale(thresholds, slew, shape)


def pairs(thresholds, slew, low, high, start, shape):
    """(time, level) of an edge from level low to level high (V), starting at start (s)."""
    return [(start + time, low + share * (high - low)) for time, share in points(thresholds, slew, shape)]


def pwl(*pieces):
    """PWL text that holds the first piece's start level from time 0, then follows every piece of pairs."""
    found = [(0.0, pieces[0][0][1])] + [pair for piece in pieces for pair in piece]
    return " ".join(f"{time:.9g} {level:.6g}" for time, level in found)


# Liberty

TEMPLATE = "driver_waveform_template"


def liberty_groups(thresholds, slews, shape):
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


def put_in(library, thresholds, slews, shape):
    """Replaces the library's driver waveform with one for its slews, after its last table template; a library
    with no table gets none."""
    library.items[:] = [item for item in library.items if not (
        isinstance(item, Group) and (item.kind == "normalized_driver_waveform"
                                     or (item.kind == "lu_table_template" and item.name == TEMPLATE)))]
    templates = [place for place, item in enumerate(library.items)
                 if isinstance(item, Group) and item.kind.endswith("_template")]
    place = templates[-1] + 1 if templates else len(library.items)
    if slews:
        library.items[place:place] = list(liberty_groups(thresholds, slews, shape))


def differs(library, thresholds, shape):
    """Why a library's driver waveform is not the edge that the project runs at its supply, or None when it is."""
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


# the reference runs

def _deck(model, path, flavour, vdd, temp, stretch):
    first, settle, step = FIRST_SLEW * stretch, SETTLE * stretch, STEP * stretch
    ramp = first / 0.8
    rise_at, fall_at = 1e-12, 1e-12 + ramp + settle
    stop = fall_at + ramp + settle
    wave = f"0 0 {rise_at:g} 0 {rise_at + ramp:.6g} {vdd:g} {fall_at:.6g} {vdd:g} {fall_at + ramp:.6g} 0"
    cell = kit.cell_name(CELL, flavour)
    stages = []
    for index in range(STAGE + 1):
        stages.append(f"x{index} vss vdd n{index} n{index + 1} {cell}")
        for load in range(FANOUT - 1):
            stages.append(f"x{index}_{load} vss vdd n{index + 1} o{index}_{load} {cell}")
    node = f"n{STAGE}"

    # the measured node falls first when the chain's input rises and the stage count is odd
    first_edge, second_edge = ("fall", "rise") if STAGE % 2 else ("rise", "fall")
    measures, names = [], []
    for index, share in enumerate(LEVELS):
        for edge, label in ((first_edge, "a"), (second_edge, "b")):
            level = share if edge == "rise" else 1 - share
            measures.append(f"meas tran {label}{index} when v({node})={level * vdd:.6g} {edge}=1"
                            + (f" td={fall_at:.6g}" if label == "b" else ""))
            names.append(f"{label}{index}")
    deck = runner.render("waveform.sp", cell=cell, stage=STAGE + 1, model=model, netlist=path, temp=f"{temp:g}",
                         vdd=f"{vdd:g}", ramp=wave, stages="\n".join(stages), step=f"{step:.4g}",
                         stop=f"{stop:.6g}", measures="\n".join(measures))
    return deck, tuple(names)


def supplies(fit, corner):
    """(flavour, supply) of every reference run: each flavour at ALPHAS below the nominal, and flavour L at it."""
    nominal = kit.NOMINAL[corner][0]
    found = [(NOMINAL_FLAVOUR, nominal)]
    for flavour in kit.FLAVOURS:
        v_th = fit["flavours"][flavour]["v_th"]
        found += [(flavour, round(v_th * (1 + alpha), 3)) for alpha in ALPHAS
                  if round(v_th * (1 + alpha), 3) < nominal - SUPPLY_TOLERANCE]
    return found


def _shape(result, where):
    """At each level, the mean over the two edges of the time from the edge's 50% point, in units of that edge's
    10 to 90% time."""
    edges = []
    for label in ("a", "b"):
        times = dict(zip(LEVELS, (result[f"{label}{index}"] for index in range(len(LEVELS)))))
        slew = times[0.9] - times[0.1]
        if not slew > 0:
            raise WaveformError(f"{where}: reference edge {label} has a 10 to 90% time of {slew:.4g} s")
        edges.append({share: (time - times[0.5]) / slew for share, time in times.items()})
    shape = [(share, (edges[0][share] + edges[1][share]) / 2) for share in LEVELS]
    return [(0.0, shape[0][1])] + shape[1:-1] + [(1.0, shape[-1][1])]


def plan(build="build", corner="TT"):
    """(flavour, supply, stretch) of every reference run, from the device fit."""
    from ..devices import checks
    from ..scaling.anchors import stretch

    fit = checks.load_fit(build, corner)
    return [(flavour, vdd, round(stretch(fit, flavour, vdd), 4)) for flavour, vdd in supplies(fit, corner)]


def generate(runs, build="build", corner="TT", jobs=1):
    """The reference edge of each run of (flavour, supply, stretch): {(corner, flavour, supply): shape}."""
    temp = kit.NOMINAL[corner][1]
    model = kit.model_card(corner)
    jobs_list, keys = [], []
    for flavour, vdd, stretch in runs:
        path = netlist.write(netlist.cell(flavour, CELL), build).resolve()
        deck, names = _deck(model, path, flavour, vdd, temp, stretch)
        jobs_list.append(runner.Job(f"driver waveform {flavour} {vdd:g} V", deck, (model, kit.osdi(), path), names))
        keys.append((corner, flavour, vdd))
    results = runner.Runner(build, jobs, progress=False).run_all(jobs_list)
    return {key: tuple(_shape(result, f"{key[1]} at {key[2]:g} V")) for key, result in zip(keys, results)}


def write(shapes, runs, path=DATA):
    lines = ["# generated by python -m shallowsupply.cells.waveform; rerun it rather than editing",
             f"# input of stage {STAGE + 1} of a chain of {CELL}, each driving {FANOUT - 1} more, in the flavour at the "
             f"supply; mean of its two edges",
             "# supply CORNER FLAVOUR VOLTS and the stretch of the run's times; then rows of the share of the swing "
             "and the time from the 50% point in 10 to 90% times"]
    stretched = {(corner, flavour, vdd): stretch for corner, (flavour, vdd, stretch) in runs}
    for (corner, flavour, vdd), shape in sorted(shapes.items()):
        lines.append(f"supply {corner} {flavour} {vdd:g} {stretched[(corner, flavour, vdd)]:.4f}")
        lines += [f"{share:.4g} {time:.5f}" for share, time in shape]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    build = argv[0] if argv else "build"
    jobs = int(argv[1]) if len(argv) > 1 else 1
    runs = plan(build)
    write(generate(runs, build, jobs=jobs), [("TT", run) for run in runs])
    print(f"waveform: wrote {DATA}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
