import dataclasses
import functools
import sys
from pathlib import Path

import numpy as np

from .. import bound, files, kit, pending, workers
from ..cells import logic, measure, shipped, waveform
from ..devices import checks as device_checks
from ..liberty.parser import read_library
from ..liberty.table import Table
from ..spice import netlist
from . import ScaleError, anchors, model, network

FORMAT = 5
TERMS = ("r_sd", "r_ch1", "c_int")
CHECK_LIMIT = 1e-3
RULES = ("ratio-nearest", "ratio-blend", "shift-nearest", "shift-blend")


def _say(text):
    print(f"fit-arcs: {text}", file=sys.stderr, flush=True)


def input_edge(sense, output_edge):
    return output_edge if sense == "positive_unate" else ("fall" if output_edge == "rise" else "rise")


def _stage_arc(stage, factors, c_int, thresholds, shape_at):
    terms = {name: factors[name] * stage["units"] * stage["device_terms"][name] for name in ("r_sat", "r_sd", "r_ch1")}
    return model.Arc(v_th=stage["v_th"], terms=terms, c_int=c_int, oppose_v_th=stage["oppose_v_th"],
                     oppose_terms=stage["oppose_terms"], thresholds=thresholds, shape_at=shape_at)


def thresholds_of(header):
    return measure.Thresholds(**{field.name: header[field.name] for field in dataclasses.fields(measure.Thresholds)})


def edges_of(header):
    """The input edge at a supply, for the header's flavour and corner."""
    return functools.partial(waveform.shape_for, header["flavour"], corner=header["corner"])


def arc_model(record, terms, header, state=None):
    """The arc model of one arc and edge, the slowest of its side states, or one state's alone. R_sd and R_ch1
    are fitted for the record's own pulling network (the output stage of the first side state), and every other
    network takes them as the same multiple of its device terms. C_int loads the output stage, and a first stage
    drives the inner net's estimated load."""
    thresholds, shape_at = thresholds_of(header), edges_of(header)
    primary = {"r_sat": record["r_sat"], "r_sd": terms["r_sd"], "r_ch1": terms["r_ch1"]}
    factors = {name: np.asarray(value, float) / (record["units"] * record["device_terms"][name])
               for name, value in primary.items()}
    found = []
    for each in record["states"]:
        arcs = [_stage_arc(stage, factors, 0.0, thresholds, shape_at) for stage in each["stages"][:-1]]
        arcs.append(_stage_arc(each["stages"][-1], factors, terms["c_int"] * 1e-15, thresholds, shape_at))
        found.append(arcs[0] if len(arcs) == 1 else model.Chain(arcs[0], arcs[1], each["inner"] * 1e-15))
    if state is not None:
        return found[state]
    return found[0] if len(found) == 1 else model.Slowest(tuple(found))


def _stage(stage, devices):
    one, other = devices[stage.pull.polarity], devices[stage.oppose.polarity]
    return {"node": stage.node, "pull": stage.pull.polarity, "units": stage.pull.units, "stack": stage.pull.stack,
            "oppose_units": stage.oppose.units, "v_th": one["v_th_sat"], "device_terms": one["terms"],
            "oppose_v_th": other["v_th_sat"],
            "oppose_terms": {name: value * stage.oppose.units for name, value in other["terms"].items()}}


def _networks(flavour, cell_name, cell, key, output_edge, fit):
    """Every side state's stages, each with its pulling and opposing networks and their device terms. A
    first stage's load is the inner net's gate fins times the arc's input pin capacitance a fin, which the
    base library gives at the nominal supply."""
    pin, output, sense = key.split("/")
    spice = netlist.cell(flavour, cell["base"])
    arc = logic.Arc(pin, output, sense, tuple(tuple(tuple(pair) for pair in state) for state in cell["states"][key]))
    edge = input_edge(sense, output_edge)
    devices = fit["flavours"][flavour]["devices"]
    states = []
    for state in arc.states:
        found = network.stages(spice, arc, state, edge)
        if (found[-1].pull.polarity == "p") != (output_edge == "rise"):
            raise ScaleError(f"{cell_name} {key} {output_edge}: the output stage pulls the other way")
        inner = None
        if len(found) > 1:
            # the nominal supply has the largest alpha
            nominal = cell["capacitance"][max(cell["capacitance"], key=float)]
            inner = float(np.mean(nominal[pin])) / network.fins(spice, pin) * network.fins(spice, found[0].node)
        states.append({"state": [list(pair) for pair in state], "stages": [_stage(stage, devices) for stage in found],
                       "inner": inner})
    primary = states[0]["stages"][-1]
    return dict(primary, r_sat=primary["units"] * primary["device_terms"]["r_sat"], state=states[0]["state"],
                states=states)


def _points(found, key_alphas, record, edge, middle_only=True):
    """Anchor points (vdd, slew s, load F, delay s) at the middle slew of each training supply."""
    rows = []
    for supply in found["supplies"]:
        label = f"{supply['alpha']:.4g}"
        if supply["nominal"] or label not in key_alphas:
            continue
        table = record[label][edge]
        picks = [len(table["slews"]) // 2] if middle_only else range(len(table["slews"]))
        for row in picks:
            for column, load in enumerate(table["loads"]):
                rows.append((supply["vdd"], table["slews"][row] * 1e-12, load * 1e-15, table["delay"][row][column] * 1e-12))
    return np.array(rows)


# secant steps and their end (fF) of the intrinsic load's search
SECANT_STEPS = 12
C_INT_TOLERANCE = 1e-4


def _intercept(loads, delays):
    slope, intercept = np.polyfit(loads, delays, 1)
    return intercept / slope


def fit_c_int(label, record, header, nominal):
    """Intrinsic load from the base table's delay against load at the smallest slew: the load that, added to
    each of the three smallest loads, makes the arc model with the device's own terms give the table's mean
    delay there, so that the input edge is not counted as load. The intercept of the two lines starts the
    search. The value may come out below zero, where the caller holds it at zero."""
    loads = np.asarray(nominal["loads"][:3], float)
    measured = np.asarray(nominal["delay"][0][:3], float)
    start = {"r_sd": record["units"] * record["device_terms"]["r_sd"],
             "r_ch1": record["units"] * record["device_terms"]["r_ch1"], "c_int": 0.0}
    arc = arc_model(record, start, header)

    def miss(extra):
        modelled, _ = model.evaluate(arc, nominal["vdd"], nominal["slews"][0] * 1e-12, (loads + extra) * 1e-15)
        return float(np.mean(modelled * 1e12 - measured))

    bare, _ = model.evaluate(arc, nominal["vdd"], nominal["slews"][0] * 1e-12, loads * 1e-15)
    value = _intercept(loads, measured) - _intercept(loads, bare * 1e12)

    # secant steps on the mean miss, kept above the smallest load's negative
    floor = -0.99 * loads[0]
    before, then = value, miss(value)
    value = max(value + 0.01, floor)
    for _ in range(SECANT_STEPS):
        now = miss(value)
        if not np.isfinite(now) or now == then:
            break
        before, then, value = value, now, max(value - now * (value - before) / (now - then), floor)
        if abs(value - before) < C_INT_TOLERANCE:
            break
    if not np.isfinite(value):
        raise ScaleError(f"{label}: fitted c_int is not a number ({value})")
    return float(value)


def _least_squares(residual, vector):
    """Damped Gauss-Newton; residual takes a stack of vectors and returns a row of residuals for each."""
    damping = 1e-2
    current = residual(vector[None, :])[0]
    for _ in range(30):
        moved = vector + 1e-4 * np.eye(len(vector))
        jacobian = ((residual(moved) - current) / 1e-4).T
        if not np.all(np.isfinite(jacobian)):
            break
        normal = jacobian.T @ jacobian
        trial = vector - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), jacobian.T @ current)
        after = residual(trial[None, :])[0]
        if after @ after < current @ current:
            gain = current @ current - after @ after
            vector, current, damping = trial, after, damping / 3
            if gain < 1e-10:
                break
        else:
            damping *= 4
            if damping > 1e8:
                break
    return vector, current


def fit_terms(label, record, header, data, c_int, start=None):
    """Least squares in log delay over the anchors for R_sd and R_ch1 of one arc and edge, from the
    device's terms or from the free terms of an earlier fit (start). A term that the free fit puts below
    zero is held at zero and the other refitted; the free values are kept so that check-arcs can list
    the arc."""
    vdd, slew, load, measured = data.T
    scale = np.array([record["units"] * record["device_terms"]["r_sd"], record["units"] * record["device_terms"]["r_ch1"]])

    def residual_for(held):
        free = [k for k in range(2) if k not in held]

        # every vector of the stack is run in one model call
        def residual(vectors):
            full = np.zeros((len(vectors), 2))
            full[:, free] = vectors
            count = len(vectors)
            terms = {"r_sd": np.repeat(full[:, 0] * scale[0], len(vdd)), "r_ch1": np.repeat(full[:, 1] * scale[1], len(vdd)),
                     "c_int": c_int}
            try:
                delay, _ = model.evaluate(arc_model(record, terms, header), np.tile(vdd, count), np.tile(slew, count),
                                          np.tile(load, count))
            except ArithmeticError:
                # a trial step can take the terms where the output never settles; such a vector scores as
                # infinitely far, so the step is refused
                if count == 1:
                    return np.full((1, len(vdd)), np.inf)
                return np.vstack([residual(vectors[k:k + 1]) for k in range(count)])
            return np.log(np.maximum(delay, 1e-18) / np.tile(measured, count)).reshape(count, len(vdd))
        return residual

    first = np.ones(2) if start is None else np.array([start["r_sd"], start["r_ch1"]]) / scale
    vector, current = _least_squares(residual_for(()), first)
    free = {"r_sd": float(vector[0] * scale[0]), "r_ch1": float(vector[1] * scale[1])}
    held = tuple(k for k in range(2) if vector[k] < 0)
    if held:
        if len(held) == 2:
            raise ScaleError(f"{label}: both R_sd and R_ch1 fit below zero ({free})")
        kept = 1 - held[0]
        vector, current = _least_squares(residual_for(held), np.array([max(vector[kept], 1e-3)]))
        values = [0.0, 0.0]
        values[kept] = float(vector[0] * scale[kept])
    else:
        values = [free["r_sd"], free["r_ch1"]]
    if not np.all(np.isfinite(current)):
        raise ScaleError(f"{label}: the arc model's output does not settle at the terms of the fit ({free})")
    terms = {"r_sd": values[0], "r_ch1": values[1], "c_int": c_int}
    for name, value in terms.items():
        if not np.isfinite(value) or value < 0:
            raise ScaleError(f"{label}: fitted {name} is negative ({value:.4g})")
    return terms, free, float(np.max(np.abs(np.expm1(current))))


def header_of(base_library, flavour, corner):
    """The library's thresholds, and the flavour and corner that set its input edge at each supply."""
    library = read_library(base_library)
    return dataclasses.asdict(shipped.read_thresholds(library, base_library)) | {"flavour": flavour, "corner": corner}


def _fit_arc(task):
    label, record, header, data, c_int, start = task
    terms, free, worst = fit_terms(label, record, header, data, c_int, start)
    delay, _ = model.evaluate(arc_model(record, terms, header), *data[:, :3].T)
    return terms, free, worst, delay


def fit_library(found, fit, header, leave_out=None, jobs=1, start=None):
    tasks = []
    for cell_name, cell in found["cells"].items():
        for key, by_alpha in cell["arcs"].items():
            labels = {label for label in by_alpha if leave_out is None or label != leave_out}
            for edge in next(iter(by_alpha.values())):
                label = f"{cell_name} {key} {edge}"
                record = _networks(found["flavour"], cell_name, cell, key, edge, fit)
                nominal = next(supply for supply in found["supplies"] if supply["nominal"])
                c_int = fit_c_int(label, record, header, dict(by_alpha[f"{nominal['alpha']:.4g}"][edge], vdd=nominal["vdd"]))

                # a two-stage arc's intercept also holds the first stage's delay, and C_int can come out below
                # zero there; it is held at zero like a negative R term, and check-arcs lists the arc
                record["free_c_int"] = c_int
                tasks.append((label, record, header, _points(found, labels, by_alpha, edge), max(c_int, 0.0),
                              (start or {}).get(label)))

    # arcs are fitted apart, so they are spread over the workers
    fitted = workers.spread(_fit_arc, tasks, jobs)

    arcs = {}
    for (label, record, _, data, _, _), (terms, free, worst, delay) in zip(tasks, fitted):
        free = dict(free, c_int=record.pop("free_c_int"))
        record.update(terms=terms, free_terms=free, worst_residual=worst,
                      recorded=[[*row[:3].tolist(), float(value)] for row, value in zip(data, delay)])
        arcs[label] = record
    return arcs


def predict(found, arcs, header, cell_name, key, edge, rule, vdd, alpha, stretch, slews, loads, exclude=(), state=None):
    """Delay and transition (ps) of one arc and output edge at a supply, from the anchors and the arc model: the
    default tables' slowest side state, or one state's own from its own anchors."""
    record = arcs[f"{cell_name} {key} {edge}"]
    arc = arc_model(record, record["terms"], header, state)
    by_alpha = found["cells"][cell_name]["arcs"][key]
    correction, choice = rule.split("-")

    # the supplies whose anchors carry the entry
    ordered = sorted((supply for supply in found["supplies"] if f"{supply['alpha']:.4g}" not in exclude),
                     key=lambda supply: supply["alpha"])
    below = [supply for supply in ordered if supply["alpha"] <= alpha]
    above = [supply for supply in ordered if supply["alpha"] >= alpha]
    if choice == "blend" and below and above and below[-1] is not above[0]:
        low, high = below[-1], above[0]
        weight = (alpha - low["alpha"]) / (high["alpha"] - low["alpha"])
        used = [(low, 1 - weight), (high, weight)]
    else:
        used = [(min(ordered, key=lambda supply: (abs(supply["alpha"] - alpha), supply["alpha"])), 1.0)]

    # one model run for the entries and every anchor point used
    grid_slews = np.repeat(np.asarray(slews, float), len(loads))
    grid_loads = np.tile(np.asarray(loads, float), len(slews))
    tables = [anchors.state_table(by_alpha[f"{supply['alpha']:.4g}"][edge], state) for supply, _ in used]
    points = [(np.full(len(grid_slews), vdd), grid_slews, grid_loads)]
    for (supply, _), table in zip(used, tables):
        anchor_slews, anchor_loads = np.asarray(table["slews"], float), np.asarray(table["loads"], float)
        points.append((np.full(len(anchor_slews) * len(anchor_loads), supply["vdd"]),
                       np.repeat(anchor_slews, len(anchor_loads)), np.tile(anchor_loads, len(anchor_slews))))
    supplies_all, slews_all, loads_all = (np.concatenate(column) for column in zip(*points))
    delay_all, transition_all = model.evaluate(arc, supplies_all, slews_all * 1e-12, loads_all * 1e-15)
    offset_all = model.offset(arc, supplies_all, slews_all * 1e-12)
    ends = np.cumsum([0] + [len(point[0]) for point in points])
    parts = [slice(start, end) for start, end in zip(ends[:-1], ends[1:])]
    target_delay, target_transition, target_offset = (values[parts[0]] for values in (delay_all, transition_all, offset_all))
    position = np.log(grid_slews / stretch)

    delay, transition = np.zeros(len(grid_slews)), np.zeros(len(grid_slews))
    for ((supply, weight), table, part) in zip(used, tables, parts[1:]):
        anchor_slews, anchor_loads = np.asarray(table["slews"], float), np.asarray(table["loads"], float)
        measured_delay = np.asarray(table["delay"], float).ravel() * 1e-12
        measured_transition = np.asarray(table["transition"], float).ravel() * 1e-12
        if correction == "ratio":
            shift = offset_all[part]
            fix_delay = (measured_delay - shift) / (delay_all[part] - shift)
            fix_transition = measured_transition / transition_all[part]
        else:
            fix_delay = (measured_delay - delay_all[part]) / supply["stretch"]
            fix_transition = (measured_transition - transition_all[part]) / supply["stretch"]

        # corrections are interpolated in log slew, on the slew axis normalised by the stretch
        axis = np.log(anchor_slews / supply["stretch"])
        shape = (len(anchor_slews), len(anchor_loads))
        at_delay = Table(axis, anchor_loads, fix_delay.reshape(shape)).interp(position, grid_loads)
        at_transition = Table(axis, anchor_loads, fix_transition.reshape(shape)).interp(position, grid_loads)
        if correction == "ratio":
            delay += weight * (target_offset + at_delay * (target_delay - target_offset))
            transition += weight * at_transition * target_transition
        else:
            delay += weight * (target_delay + at_delay * stretch)
            transition += weight * (target_transition + at_transition * stretch)
    shape = (len(slews), len(loads))
    return (delay * 1e12).reshape(shape), (transition * 1e12).reshape(shape)


def worst_entry(alpha, table, predicted):
    """The entry of one left-out anchor table furthest past the bound, over delay and transition."""
    found = None
    for quantity in ("delay", "transition"):
        measured = np.asarray(table[quantity], float)
        error = np.asarray(predicted[quantity], float) - measured
        scores = np.abs(error) / bound.of(measured)
        row, column = np.unravel_index(int(np.argmax(scores)), scores.shape)
        if found is None or scores[row, column] > found["score"]:
            found = {"score": float(scores[row, column]), "alpha": alpha, "quantity": quantity,
                     "slew": float(table["slews"][row]), "load": float(table["loads"][column]),
                     "error_ps": float(error[row, column]),
                     "percent": float(100 * error[row, column] / abs(measured[row, column])),
                     "bound_ps": float(bound.of(measured[row, column]))}
    return found


def states_of(anchor):
    """The tables that a scaled library writes for an arc and edge: the default (None), and each side state's
    own when there is more than one."""
    return [None, *range(len(anchor["states"]))] if "states" in anchor else [None]


def state_label(cell, key, state):
    if state is None:
        return "default"
    return logic.when([tuple(pair) for pair in cell["states"][key][state]])[0]


def gate_item(cell_name, key, edge):
    """Pending item of an arc and output edge; the two senses of a non-unate input share one."""
    pin, output, _ = key.split("/")
    return f"{cell_name}/{pin}-{output}/{edge}"


def rank(worst):
    """Sort key of a rule: most arcs within the bound first, then the least worst error among those kept."""
    kept = [point["score"] for point in worst.values() if point["score"] <= 1.0]
    return -len(kept), max(kept, default=0.0)


def choose_rule(found, fit, header, jobs=1, start=None):
    """Leaves out each inner training alpha in turn and predicts its anchors from the others by each rule.
    The rule that keeps the most arcs within the bound is chosen, so an arc that misses under every rule
    does not decide it, and the arcs that the chosen rule still misses are returned to be left out."""
    training = sorted(supply["alpha"] for supply in found["supplies"] if not supply["nominal"])
    worst = {rule: {} for rule in RULES}
    details = []
    for alpha in training[1:-1]:
        label = f"{alpha:.4g}"
        supply = next(supply for supply in found["supplies"] if f"{supply['alpha']:.4g}" == label)
        arcs = fit_library(found, fit, header, leave_out=label, jobs=jobs, start=start)
        for cell_name, cell in found["cells"].items():
            for key, by_alpha in cell["arcs"].items():
                for edge, anchor in by_alpha[label].items():
                    item = gate_item(cell_name, key, edge)
                    for state in states_of(anchor):
                        table = anchors.state_table(anchor, state)
                        for rule in RULES:
                            delay, transition = predict(found, arcs, header, cell_name, key, edge, rule, supply["vdd"],
                                                        alpha, supply["stretch"], table["slews"], table["loads"],
                                                        exclude=(label,), state=state)
                            point = dict(worst_entry(alpha, table, {"delay": delay, "transition": transition}),
                                         state=state_label(cell, key, state))
                            details.append({"alpha": alpha, "arc": f"{cell_name} {key} {edge}", "state": point["state"],
                                            "rule": rule, "worst": point["score"]})
                            if item not in worst[rule] or point["score"] > worst[rule][item]["score"]:
                                worst[rule][item] = point
    if not any(worst.values()):
        raise ScaleError("the leave-one-out choice judged no arc")
    rule = min(RULES, key=lambda name: (*rank(worst[name]), RULES.index(name)))
    scores = {name: {"kept": -rank(points)[0], "arcs": len(points), "worst_kept": rank(points)[1],
                     "worst": max(point["score"] for point in points.values())}
              for name, points in worst.items()}
    left_out = {item: point for item, point in sorted(worst[rule].items()) if point["score"] > 1.0}
    return rule, scores, details, left_out


def left_out_text(point):
    state = "" if point.get("state", "default") == "default" else f"when {point['state']}, "
    return (f"worst {point['percent']:+.1f}% ({point['error_ps']:+.2f} ps) at alpha {point['alpha']:g}, {state}"
            f"{point['quantity']}, slew {point['slew']:g} ps, load {point['load']:g} fF, bound {point['bound_ps']:.2f} ps")


def mapping_misses(left_out):
    return sorted(item for item in left_out if item.split("/")[0].split("_ASAP7_75t_")[0] in kit.MAPPING_CELLS)


def _unchanged(found, build, corner):
    fit, digest = anchors.device_fit(build, corner)
    if digest != found["device_fit_sha256"]:
        raise ScaleError(f"{device_checks.path(build, corner)} changed while fit-arcs ran; run it again")
    return fit


def run(base_library, corner, build, jobs):
    found = anchors.run(base_library, corner, build, jobs)
    anchors.write(found, build)
    fit = _unchanged(found, build, corner)
    header = header_of(base_library, found["flavour"], corner)
    _say("fitting arcs")
    arcs = fit_library(found, fit, header, jobs=jobs)
    _say("choosing the entry rule by leaving out one training alpha at a time")
    start = {label: record["free_terms"] for label, record in arcs.items()}
    rule, scores, details, left_out = choose_rule(found, fit, header, jobs, start)
    score = scores[rule]
    _say(f"rule {rule}: {score['kept']} of {score['arcs']} arcs and edges within the bound, "
         f"worst kept {score['worst_kept']:.2f} of it")
    for item, point in left_out.items():
        _say(f"left out of every scaled {found['flavour']} library: {item} {left_out_text(point)}")
    _unchanged(found, build, corner)
    result = {"format": FORMAT, "flavour": found["flavour"], "corner": corner, "header": header, "rule": rule,
              "scores": scores, "leave_one_out": details, "left_out": left_out, "arcs": arcs,
              "device_fit_sha256": found["device_fit_sha256"]}
    return write(result, build)


def path(build, flavour, corner):
    return Path(build) / "arcs" / f"{flavour}_{corner}.json"


def write(result, build):
    return files.write_json(path(build, result["flavour"], result["corner"]), result)


def load(build, flavour, corner):
    def validate(result):
        if result["format"] != FORMAT or result["flavour"] != flavour or result["corner"] != corner:
            raise ValueError("it is for another flavour, corner or format")
        if result["rule"] not in RULES:
            raise ValueError(f"unknown rule {result['rule']}")
        for item, point in result["left_out"].items():
            if not float(point["score"]) > 1.0:
                raise ValueError(f"{item} stands as left out with a score of {point['score']}")
            left_out_text(point)
        for record in result["arcs"].values():
            for name in TERMS:
                float(record["terms"][name])

    return files.read_json(path(build, flavour, corner), ScaleError, f"arc fit for {flavour} {corner}",
                           "run shallowsupply fit-arcs", validate)


def check(result, header):
    """The cached fit, evaluated by the shared R_TOT function, must give the delays recorded when it was made."""
    for label, record in result["arcs"].items():
        arc = arc_model(record, record["terms"], header)
        points = np.asarray(record["recorded"], float)
        delay, _ = model.evaluate(arc, *points[:, :3].T)
        error = delay / points[:, 3] - 1
        worst = int(np.argmax(np.abs(error)))
        if not abs(error[worst]) <= CHECK_LIMIT:
            raise ScaleError(f"arc fit check: {label} gives {delay[worst] * 1e12:.5g} ps at {points[worst, 0]:g} V, "
                             f"slew {points[worst, 1] * 1e12:.4g} ps, load {points[worst, 2] * 1e15:.4g} fF where the fit "
                             f"recorded {points[worst, 3] * 1e12:.5g} ps ({error[worst]:+.3%}, limit {CHECK_LIMIT:.1%})")


def prefix(flavour):
    return f"left_out:{flavour}/leave_one_out:"


def check_left_out(result, rows, stream=None):
    """Every arc that the leave-one-out gate left out must stand in the pending list with the gate's
    prefix, and no such row may stand for an arc that the gate keeps."""
    stream = sys.stdout if stream is None else stream
    mine = pending.scoped(rows, prefix(result["flavour"]), cells_of(result))
    status, hit = 0, set()
    for item, point in result["left_out"].items():
        key = prefix(result["flavour"]) + item
        listed = [row for row in mine if pending.matches(row, key)]
        hit.update(row.line for row in listed)
        word = "listed" if listed else "FAIL (left out, but not in the pending list)"
        status |= not listed
        print(f"{key}: {word}: {left_out_text(point)}", file=stream)
    for row in mine:
        if row.line not in hit:
            print(f"{row.key}: FAIL (pending row {row.line} stands for an arc that the gate keeps)", file=stream)
            status = 1
    score = result["scores"][result["rule"]]
    print(f"{prefix(result['flavour'])[:-1]}: rule {result['rule']}, {score['kept']} of {score['arcs']} kept, "
          f"{len(result['left_out'])} left out", file=stream)
    return int(status)


def cells_of(result):
    return sorted({label.split()[0] for label in result["arcs"]})


def check_command(args):
    result = load(args.build, args.flavour, args.corner)
    items = {}
    for label, record in result["arcs"].items():
        cell, key, edge = label.split()
        free = record["free_terms"]
        negative = {name: value for name, value in free.items() if value < 0}
        text = ", ".join(f"{name} {value:.3g} fF" if name == "c_int" else f"{name} {value:.0f} Ohm"
                         for name, value in free.items())
        if negative:
            text += "; held at zero: " + ", ".join(negative)
        items[f"{args.flavour}/{cell}/{key.replace('/', '-')}/{edge}"] = (not negative, f"free fit {text}")
    rows = pending.read()
    terms = f"own:arc_terms:{args.flavour}/"
    judged = [row for row in rows if not row.key.startswith("own:arc_terms:")] + pending.scoped(rows, terms, cells_of(result))
    status = pending.judge("arc_terms", items, judged)
    return status | check_left_out(result, rows)
