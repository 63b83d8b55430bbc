from ..liberty.parser import Attr, Complex, Group, Quoted
from ..liberty.table import EDGE_TABLES, TABLE_KINDS
from . import logic, measure, waveform



def _row(values):
    return Quoted(", ".join(f"{value:.6g}" for value in values))


def _table(kind, template, slews, loads, values):
    table = Group(kind, [template])
    table.add(Complex("index_1", [_row(slews)]))
    table.add(Complex("index_2", [_row(loads)]))
    table.add(Complex("values", [_row([values[(slew, load)] for load in loads]) for slew in slews]))
    return table


def template(name, slews, loads):
    group = Group("lu_table_template", [name])
    group.add(Attr("variable_1", "input_net_transition"))
    group.add(Attr("variable_2", "total_output_net_capacitance"))
    group.add(Complex("index_1", [_row(slews)]))
    group.add(Complex("index_2", [_row(loads)]))
    return group


def library_name(flavour, corner):
    return f"shallowsupply_{flavour}_{corner}_base"


def build(characteriser, results):
    name = library_name(characteriser.flavour, characteriser.corner)
    library = Group("library", [name])
    for item in characteriser.header.items:
        library.add(item.copy())
    grids = {}
    for result in results:
        for group in result.groups:
            key = (tuple(group.slews), tuple(group.loads))
            grids.setdefault(key, f"delay_template_{len(group.slews)}x{len(group.loads)}_{len(grids) + 1}")
    for (slews, loads), label in grids.items():
        library.add(template(label, slews, loads))
    waveform.put_in(library, characteriser.header.thresholds, [slew for slews, _ in grids for slew in slews],
                    characteriser.shape(characteriser.header.vdd))
    header_groups = {item.kind for item in characteriser.header.items if isinstance(item, Group)}
    for result in results:
        library.add(_cell(characteriser, result, grids, header_groups))
    return library


def _cell(characteriser, result, grids, header_groups):
    cell = Group("cell", [result.name])
    cell.add(Attr("area", f"{result.area:.6g}"))
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        supply = cell.add(Group("pg_pin", [pin]))
        supply.add(Attr("voltage_name", pin))
        supply.add(Attr("pg_type", kind))
    for output, function in result.outputs.items():
        pin = cell.add(Group("pin", [output]))
        pin.add(Attr("direction", "output"))
        pin.add(Attr("function", Quoted(function)))
        pin.add(Attr("related_power_pin", "VDD"))
        pin.add(Attr("related_ground_pin", "VSS"))
        if "output_voltage" in header_groups:
            pin.add(Attr("output_voltage", "default_VDD_VSS_output"))
        groups = [group for group in result.groups if group.arc.output == output]
        pin.add(Attr("max_capacitance", f"{max(max(group.loads) for group in groups):.6g}"))
        for group in groups:
            for timing in _timings(characteriser, group, grids[(tuple(group.slews), tuple(group.loads))]):
                pin.add(timing)
    for name in result.pins:
        rise, fall = result.capacitance[name]
        pin = cell.add(Group("pin", [name]))
        pin.add(Attr("direction", "input"))
        input_capacitance(pin, rise, fall)
        pin.add(Attr("related_power_pin", "VDD"))
        pin.add(Attr("related_ground_pin", "VSS"))
        if "input_voltage" in header_groups:
            pin.add(Attr("input_voltage", "default_VDD_VSS_input"))
    return cell


def input_capacitance(pin, rise, fall):
    """Sets an input pin's capacitance (fF) to the larger of its rise and fall values."""
    for name, value in (("capacitance", max(rise, fall)), ("rise_capacitance", rise), ("fall_capacitance", fall)):
        pin.set(name, f"{value:.6g}")


def _timings(characteriser, group, template):
    """The arc's default timing group, which holds the slowest side state entry by entry, and beside it, for an
    arc of more than one side state, a group with `when` for each state, so that min analysis and case analysis
    find the state's own tables."""
    merged = characteriser.tables(group)
    found = [_timing(group, template, {edge: merged[edge][0] for edge in merged})]
    if len(group.arc.states) > 1:
        for index, state in enumerate(group.arc.states):
            condition, sdf = logic.when(state)
            found.append(_timing(group, template, {edge: group.points[(index, edge)] for edge in merged}, condition, sdf))
    return found


def _timing(group, template, by_edge, condition=None, sdf=None):
    timing = Group("timing", [])
    timing.add(Attr("related_pin", Quoted(group.arc.pin)))
    if sdf is not None:
        timing.add(Attr("sdf_cond", Quoted(sdf)))
    timing.add(Attr("timing_sense", group.arc.sense))
    timing.add(Attr("timing_type", "combinational"))
    if condition is not None:
        timing.add(Attr("when", Quoted(condition)))
    for edge in ("rise", "fall"):
        output_edge = "rise" if measure.output_rises(group.arc, edge) else "fall"
        delay_kind, transition_kind = EDGE_TABLES[output_edge]
        table = by_edge[edge]
        timing.add(_table(delay_kind, template, group.slews, group.loads, {p: v[0] for p, v in table.items()}))
        timing.add(_table(transition_kind, template, group.slews, group.loads, {p: v[1] for p, v in table.items()}))
    order = tuple(TABLE_KINDS)
    tables = sorted(timing.groups(), key=lambda table: order.index(table.kind))
    timing.items = [item for item in timing.items if not isinstance(item, Group)] + tables
    return timing


def report(characteriser, results):
    lines = [f"# Base library, {characteriser.flavour} at {characteriser.corner}", "",
             f"Supply {characteriser.header.vdd:g} V, {characteriser.header.temp:g} C, "
             f"delay at {characteriser.header.thresholds.delay * 100:g}%, transition "
             f"{characteriser.header.thresholds.lower * 100:g} to {characteriser.header.thresholds.upper * 100:g}%. "
             f"New ngspice runs: {characteriser.runner.made}. Cache hits: {characteriser.runner.hits}.", "",
             "The default timing group of an arc holds, entry by entry, its slowest side state. An arc of more than "
             "one side state also has a timing group with `when` for each state, which holds that state's own "
             "tables.", "",
             "| cell | arc | side states | grid | entries set by each state | worst entry set by | midpoints still missing |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        for group in result.groups:
            merged = characteriser.tables(group)
            counts, worst = {}, []
            for edge in ("rise", "fall"):
                table, chosen = merged[edge]
                on_grid = [point for point in chosen if point[0] in group.slews and point[1] in group.loads]
                for point in on_grid:
                    counts[chosen[point]] = counts.get(chosen[point], 0) + 1
                largest = max(on_grid, key=lambda point: table[point][0])
                kind = EDGE_TABLES["rise" if measure.output_rises(group.arc, edge) else "fall"][0]
                worst.append(f"{kind}: state {chosen[largest] + 1}")
            states = "; ".join(f"{index + 1}: " + (" ".join(f"{pin}={level}" for pin, level in state) or "none")
                               for index, state in enumerate(group.arc.states))
            setting = ", ".join(f"state {index + 1}: {count}" for index, count in sorted(counts.items()))
            lines.append(f"| {result.name} | {group.arc.label} | {states} | {len(group.slews)}x{len(group.loads)} "
                         f"| {setting} | {', '.join(worst)} | {len(group.misses)} |")
    lines += ["", "Pin capacitance is the load that four copies of the pin, their outputs open, put on an INVx1 whose "
              "input is the driver waveform at the geometric middle of the first arc's slew index: the capacitor that "
              "gives that INVx1 the same delay, over four. The charge over a full swing stands beside it.", "",
              "| cell | pin | rise capacitance (fF) | fall capacitance (fF) | rise, full swing (fF) | fall, full swing (fF) |",
              "|---|---|---|---|---|---|"]
    for result in results:
        for pin, (rise, fall) in result.capacitance.items():
            swing = result.swing.get(pin)
            shown = f"{swing[0]:.4f} | {swing[1]:.4f}" if swing else " | "
            lines.append(f"| {result.name} | {pin} | {rise:.4f} | {fall:.4f} | {shown} |")
    lines += ["", "Power groups are not characterised, so the library holds none."]
    return "\n".join(lines) + "\n"


def most(counts):
    """Index of the largest count, the first among equals."""
    return max(range(len(counts)), key=lambda index: (counts[index], -index))


def fastest_counts(group, edge, points):
    """For each side state, the count of entries where its delay is the least, the first state among equals."""
    counts = [0] * len(group.arc.states)
    for point in points:
        delays = [group.points[(index, edge)][point][0] for index in range(len(counts))]
        counts[min(range(len(counts)), key=lambda index: delays[index])] += 1
    return counts


def side_states(characteriser, results):
    """For each arc and input edge, the side state that set the most entries of its default tables on the grid
    and the state that is fastest at the most, with the count of each state, as the timed-path check needs
    them."""
    cells = {}
    for result in results:
        arcs = []
        for group in result.groups:
            tables = {}
            for edge, (_, chosen) in characteriser.tables(group).items():
                on_grid = [point for point in chosen if point[0] in group.slews and point[1] in group.loads]
                counts = [0] * len(group.arc.states)
                for point in on_grid:
                    counts[chosen[point]] += 1
                fastest = fastest_counts(group, edge, on_grid)
                tables[edge] = {"state": most(counts), "entries": counts, "fastest": most(fastest),
                                "fastest_entries": fastest}
            arcs.append({"pin": group.arc.pin, "output": group.arc.output, "sense": group.arc.sense,
                         "states": [[[pin, level] for pin, level in state] for state in group.arc.states],
                         "tables": tables})
        cells[result.name] = arcs
    return {"flavour": characteriser.flavour, "corner": characteriser.corner, "vdd": characteriser.header.vdd,
            "cells": cells}
