import re
import sys
from pathlib import Path

import numpy as np

from .. import files, kit
from ..cells import characterise, logic, measure
from ..devices import checks as device_checks
from ..liberty.parser import LibertyError, read_library
from ..liberty.table import EDGE_TABLES, Table
from . import ScaleError

FORMAT = 3
SUPPLY_TOLERANCE = 0.0005


def base_name(cell, flavour):
    suffix = f"_ASAP7_75t_{flavour}"
    if not cell.endswith(suffix):
        raise ScaleError(f"cell {cell} is not of flavour {flavour}")
    return cell[: -len(suffix)]


def library_flavour(library):
    found = {re.sub(r"^.*_ASAP7_75t_", "", cell.name) for cell in library.cells()}
    if len(found) != 1 or not found <= set(kit.FLAVOURS):
        raise ScaleError(f"{library.path}: cells of flavours {sorted(found)}; one flavour a library")
    return found.pop()


def device_fit(build, corner):
    """The device fit, and the SHA-256 of the file it was read from."""
    fit = device_checks.load_fit(build, corner)
    return fit, files.sha256(device_checks.path(build, corner))


def check_base(library, source, fit, corner):
    """The nominal anchor is the base table itself, so only a library at the nominal supply can be a base."""
    nominal = fit["nominal_supply"]
    try:
        voltage = library.number("nom_voltage")
    except LibertyError as error:
        raise ScaleError(f"{error}; give the base library that shallowsupply characterise wrote") from None
    if abs(voltage - nominal) > SUPPLY_TOLERANCE:
        raise ScaleError(f"{source}: nom_voltage {voltage:g} V, not the nominal {nominal:g} V of corner {corner}, so it "
                         "is not a base library; give the one that shallowsupply characterise wrote")


def stretch(fit, flavour, vdd):
    """Ratio of a gate's switching time at vdd to that at the nominal supply, as the sum over the flavour's
    nmos and pmos of V_DD/I_Dsat. Only the I_Dsat that the device fit measured is used, never the fitted
    R_TOT form, so the anchor slews do not move with the form. Between the measured supplies the log of
    the stretch is interpolated linearly in log alpha, and beyond them the end interval is extended."""
    record = fit["flavours"][flavour]
    v_th = record["v_th"]
    devices = list(record["devices"].values())
    measured = {}
    for index, supply in enumerate(record["supplies"]):
        currents = []
        for device in devices:
            point = device["points"][index]
            if abs(point["v_dd"] - supply["v_dd"]) > 1e-9 or not point["i_dsat"] > 0:
                raise ScaleError(f"device fit for {flavour}: no measured I_Dsat at {supply['v_dd']:g} V")
            currents.append(point["i_dsat"])
        measured[supply["v_dd"]] = sum(supply["v_dd"] / current for current in currents)
    nominal = fit["nominal_supply"]
    if nominal not in measured:
        raise ScaleError(f"device fit for {flavour}: no measured I_Dsat at the nominal {nominal:g} V")
    if not vdd > v_th:
        raise ScaleError(f"{vdd:g} V is not above V_TH {v_th:g} V of flavour {flavour}")
    if vdd in measured:
        return measured[vdd] / measured[nominal]

    supplies = sorted(measured)
    axis = np.log(np.array(supplies) / v_th - 1.0)
    values = np.log([measured[supply] / measured[nominal] for supply in supplies])
    where = np.log(vdd / v_th - 1.0)
    upper = int(np.clip(np.searchsorted(axis, where), 1, len(axis) - 1))
    share = (where - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    return float(np.exp(values[upper - 1] + share * (values[upper] - values[upper - 1])))


def supplies(fit, flavour):
    """Training supplies of a flavour: (alpha, vdd, is nominal)."""
    record = fit["flavours"][flavour]
    found = [(point["alpha"], point["v_dd"], not point["training"]) for point in record["supplies"]]
    if len([point for point in found if not point[2]]) != len(kit.TRAINING_ALPHAS):
        raise ScaleError(f"device fit for {flavour} does not hold the training alphas {kit.TRAINING_ALPHAS}")
    return found


def timing_groups(cell):
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            yield pin.name, timing


def condition(timing):
    """The side state that a timing group's `when` names, or None for the default group."""
    text = timing.get("when", None)
    if text is None:
        return None
    try:
        return logic.state_of(text)
    except logic.LogicError as error:
        raise ScaleError(f"{timing.path}: {error}") from None


def arc_name(pin, output, sense):
    return f"{pin}/{output}/{sense}"


def base_grids(cell):
    grids = {}
    for output, timing in timing_groups(cell):
        if condition(timing) is not None:
            continue
        table = Table.from_group(next(iter(timing.groups())))
        key = (timing.get("related_pin"), output, timing.get("timing_sense"))
        grids[key] = (list(map(float, table.index_1)), list(map(float, table.index_2)))
    return grids


def _edge_tables(timing):
    found = {}
    for edge, (delay_kind, transition_kind) in EDGE_TABLES.items():
        if not timing.groups(delay_kind):
            continue
        delay = Table.from_group(timing.group(delay_kind))
        transition = Table.from_group(timing.group(transition_kind))
        found[edge] = {"slews": list(map(float, delay.index_1)), "loads": list(map(float, delay.index_2)),
                       "delay": delay.values.tolist(), "transition": transition.values.tolist()}
    return found


def base_anchor(cell, key, states):
    """The nominal point of the anchors: the base table itself at the anchor slews, the default group's and, for
    an arc of more than one side state, each state's `when` group in the order of states."""
    default, by_state = None, {}
    for output, timing in timing_groups(cell):
        if (timing.get("related_pin"), output, timing.get("timing_sense")) != key:
            continue
        state = condition(timing)
        if state is None:
            default = _edge_tables(timing)
        elif state in by_state:
            raise ScaleError(f"{cell.name}: two timing groups of arc {key} have when {timing.get('when')}")
        else:
            by_state[state] = _edge_tables(timing)
    if default is None:
        raise ScaleError(f"{cell.name}: no arc {key}")
    wanted = [tuple(tuple(pair) for pair in state) for state in states] if len(states) > 1 else []
    if set(by_state) != set(wanted):
        raise ScaleError(f"{cell.name}: arc {key} has when groups for {sorted(by_state)}, and its side states are "
                         f"{wanted or 'one'}; characterise the base library again")
    for edge, table in default.items():
        if wanted:
            table["states"] = [{name: by_state[state][edge][name] for name in ("delay", "transition")}
                               for state in wanted]
    return default


def state_table(table, state):
    """One anchor table of an arc and edge: the default for state None, else that side state's own."""
    if state is None:
        return table
    if "states" not in table:
        if state == 0:
            return table
        raise ScaleError(f"the anchors hold one side state, not state {state + 1}")
    return dict(table, **table["states"][state])


def run(base_library, corner, build, jobs, progress=True):
    library = read_library(base_library)
    flavour = library_flavour(library)
    fit, digest = device_fit(build, corner)
    if flavour not in fit["flavours"]:
        raise ScaleError(f"device fit {device_checks.path(build, corner)} has no flavour {flavour}")
    check_base(library, base_library, fit, corner)
    characteriser = characterise.Characteriser(flavour, corner, build, jobs, progress)
    found = {"format": FORMAT, "flavour": flavour, "corner": corner, "base": str(base_library),
             "device_fit_sha256": digest, "v_th": fit["flavours"][flavour]["v_th"], "supplies": [], "cells": {}}
    for alpha, vdd, nominal in supplies(fit, flavour):
        found["supplies"].append({"alpha": alpha, "vdd": vdd, "nominal": nominal, "stretch": stretch(fit, flavour, vdd)})
    for cell in library.cells():
        base = base_name(cell.name, flavour)
        record = found["cells"].setdefault(cell.name, {"base": base, "capacitance": {}, "arcs": {}, "states": {}})
        grids = base_grids(cell)

        # the nominal point last, because its when groups are put in the order of the states that the runs find
        for supply in sorted(found["supplies"], key=lambda supply: supply["nominal"]):
            label = f"{supply['alpha']:.4g}"
            if supply["nominal"]:
                for key in grids:
                    states = record["states"].get(arc_name(*key))
                    if states is None:
                        raise ScaleError(f"{cell.name}: no run at a training alpha found arc {key}")
                    record["arcs"].setdefault(arc_name(*key), {})[label] = base_anchor(cell, key, states)
                record["capacitance"][label] = {pin.name: [pin.number("rise_capacitance"), pin.number("fall_capacitance")]
                                                for pin in cell.groups("pin") if pin.get("direction") == "input"}
                continue
            print(f"anchors: {cell.name} at alpha {supply['alpha']:g}, {supply['vdd']:g} V", file=sys.stderr, flush=True)
            wanted = {key: ([slew * supply["stretch"] for slew in slews], loads) for key, (slews, loads) in grids.items()}
            result = characteriser.cell(base, vdd=supply["vdd"], grids=wanted, midpoints=False, refine=False)
            record["capacitance"][label] = {pin: list(pair) for pin, pair in result.capacitance.items()}
            for group in result.groups:
                key = characterise.arc_key(group.arc)
                if key not in grids:
                    raise ScaleError(f"{cell.name}: arc {group.arc.label} at {supply['vdd']:g} V is not in the base library")
                tables = characteriser.tables(group)
                entry = {}
                for edge, (merged, _) in tables.items():
                    output_edge = "rise" if measure.output_rises(group.arc, edge) else "fall"
                    slews = sorted({slew for slew, _ in merged})
                    loads = sorted({load for _, load in merged})

                    def rows(points, index):
                        return [[points[(s, c)][index] for c in loads] for s in slews]

                    entry[output_edge] = {"slews": slews, "loads": loads, "delay": rows(merged, 0),
                                          "transition": rows(merged, 1)}
                    if len(group.arc.states) > 1:
                        entry[output_edge]["states"] = [
                            {"delay": rows(group.points[(state, edge)], 0), "transition": rows(group.points[(state, edge)], 1)}
                            for state in range(len(group.arc.states))]
                record["arcs"].setdefault(arc_name(*key), {})[label] = entry
                record["states"][arc_name(*key)] = [list(map(list, state)) for state in group.arc.states]
    return found


def path(build, flavour, corner):
    return Path(build) / "arcs" / f"{flavour}_{corner}_anchors.json"


def write(found, build):
    return files.write_json(path(build, found["flavour"], found["corner"]), found)


def load(build, flavour, corner):
    def validate(found):
        if found["format"] != FORMAT or found["flavour"] != flavour or found["corner"] != corner:
            raise ValueError("it is for another flavour, corner or format; run shallowsupply fit-arcs again")
        check_digest(found)
        found["cells"].items()

    return files.read_json(path(build, flavour, corner), ScaleError, f"anchor file for {flavour} {corner}",
                           "run shallowsupply fit-arcs", validate)


def check_digest(record):
    """The anchors must name the device fit they were run with, by its SHA-256."""
    digest = record.get("device_fit_sha256")
    if digest is None:
        raise ValueError("it does not say which device fit it was made with; run shallowsupply fit-arcs again")
    if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
        raise ValueError(f"device_fit_sha256 {digest!r} is not a SHA-256; run shallowsupply fit-arcs again")
