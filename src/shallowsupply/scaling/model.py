from dataclasses import dataclass

import numpy as np

from ..cells import waveform
from ..cells.measure import Thresholds
from ..devices.model import r_tot

STEPS = 400
# smoothing width of the gate drive (V): 0.028 is kT/q times 1.1, but 0.04 gave the lowest
# leave-one-out score over the training alphas of INVx1 and NAND3xp33 L among 0.028, 0.04 and 0.05
SWING = 0.04


@dataclass
class Arc:
    """One arc and output edge: the pulling network with fitted terms, and the opposing network."""

    v_th: float
    terms: dict
    c_int: float
    oppose_v_th: float
    oppose_terms: dict
    thresholds: Thresholds
    shape_at: object


@dataclass
class Chain:
    """Two stages: the first drives the inner net, loaded by inner (F), and its output edge, taken as the
    driver waveform at its own transition, is the second stage's input edge."""

    first: Arc
    second: Arc
    inner: float


@dataclass
class Slowest:
    """Every side state of an arc; each point takes the largest delay and the largest transition, as the
    table entries do."""

    states: tuple


def _edges(arc, vdd):
    """The input edge at each supply of the flat array vdd: the shapes of the distinct supplies, and for each
    entry the index of its own."""
    supplies, index = np.unique(vdd, return_inverse=True)
    return [arc.shape_at(float(supply)) for supply in supplies], index


def _unit(arc, shapes, index, slew):
    """Seconds a unit of the driver waveform's time at each slew (s)."""
    return np.array([waveform.scale(arc.thresholds, 1.0, shape) for shape in shapes])[index] * slew


def offset(arc, vdd, slew):
    """Time from the input's delay threshold to its crossing of the pulling device's V_TH (of the first
    stage, in the first side state)."""
    if isinstance(arc, Slowest):
        return offset(arc.states[0], vdd, slew)
    if isinstance(arc, Chain):
        return offset(arc.first, vdd, slew)
    vdd, slew = np.broadcast_arrays(np.asarray(vdd, float), np.asarray(slew, float))
    form = vdd.shape
    vdd, slew = vdd.ravel(), slew.ravel()
    shapes, index = _edges(arc, vdd)
    share = np.minimum(arc.v_th / vdd, 1.0)
    found = np.empty(len(vdd))
    for number, shape in enumerate(shapes):
        mine = index == number
        found[mine] = waveform.time_at(share[mine], shape) - waveform.time_at(arc.thresholds.delay, shape)
    found = found * _unit(arc, shapes, index, slew)
    return found.reshape(form) if form else float(found[0])


def _saturated(terms, v_gs, v_th):
    # the gate drive is smoothed around V_TH, so that the device conducts near its V_TH
    # current there instead of stopping dead, which matters at large slews
    drive = SWING * np.logaddexp(0.0, (v_gs - v_th) / SWING)
    return drive / r_tot(terms, v_th + drive, v_th), drive


def _linear(v_ds, reciprocal):
    share = np.minimum(np.maximum(v_ds * reciprocal, 0.0), 1.0)
    return share * (2.0 - share)


def evaluate(arc, vdd, slew, load):
    """Delay and output transition (s) of an input edge of the driver waveform at slew (s) into load (F)."""
    if isinstance(arc, Slowest):
        found = [evaluate(state, vdd, slew, load) for state in arc.states]
        return np.max([each[0] for each in found], axis=0), np.max([each[1] for each in found], axis=0)
    if isinstance(arc, Chain):
        inner = np.broadcast_to(np.asarray(arc.inner, float), np.broadcast(np.asarray(vdd), np.asarray(slew),
                                                                               np.asarray(load)).shape)
        first_delay, first_transition = evaluate(arc.first, vdd, slew, inner)
        second_delay, transition = evaluate(arc.second, vdd, first_transition, load)
        return first_delay + second_delay, transition
    return _single(arc, vdd, slew, load)


def _single(arc, vdd, slew, load):
    vdd, slew, load = np.broadcast_arrays(np.asarray(vdd, float), np.asarray(slew, float), np.asarray(load, float))
    shape = vdd.shape
    vdd, slew, load = vdd.ravel(), slew.ravel(), load.ravel()
    edges, index = _edges(arc, vdd)
    unit = _unit(arc, edges, index, slew)
    # each edge's length from its start to the rail, and to its delay threshold, in its own units
    lengths = np.array([edge[-1][1] - edge[0][1] for edge in edges])[index]
    to_delay = np.array([waveform.time_at(arc.thresholds.delay, edge) - edge[0][1] for edge in edges])[index]
    ramp = lengths * unit
    capacitance = load + arc.c_int
    full, _ = _saturated(arc.terms, vdd, arc.v_th)
    end = ramp + 6.0 * capacitance * vdd / np.maximum(full, 1e-30)
    step = end / STEPS

    # gate drives depend on time only, so both networks' saturated currents are tabled first
    times = np.arange(STEPS + 1)[:, None] * step
    share = np.empty(times.shape)
    for number, edge in enumerate(edges):
        mine = index == number
        start = edge[0][1]
        share[:, mine] = np.interp((times[:, mine] / unit[mine]).ravel(), [time - start for _, time in edge],
                                   [level for level, _ in edge]).reshape(times[:, mine].shape)
    pull, pull_drive = _saturated(arc.terms, vdd * share, arc.v_th)
    hold, hold_drive = _saturated(arc.oppose_terms, vdd * (1.0 - share), arc.oppose_v_th)
    pull, hold = pull / capacitance, hold / capacitance
    pull_drive, hold_drive = 1.0 / pull_drive, 1.0 / hold_drive

    moved = np.zeros((STEPS + 1, len(vdd)))
    x = moved[0]
    for k in range(STEPS):
        first = pull[k] * _linear(vdd - x, pull_drive[k]) - hold[k] * _linear(x, hold_drive[k])
        guess = x + step * first
        second = pull[k + 1] * _linear(vdd - guess, pull_drive[k + 1]) - hold[k + 1] * _linear(guess, hold_drive[k + 1])
        x = np.maximum(np.minimum(x + 0.5 * step * (first + second), vdd), x)
        moved[k + 1] = x

    def crossing(level):
        target = level * vdd
        above = moved >= target
        if not above[-1].all():
            raise ArithmeticError("the arc model's output never reached the upper threshold")
        index = np.argmax(above, axis=0)
        before = moved[np.maximum(index - 1, 0), np.arange(len(vdd))]
        after = moved[index, np.arange(len(vdd))]
        fraction = np.where(after > before, (target - before) / np.where(after > before, after - before, 1.0), 0.0)
        return (index - 1 + fraction) * step

    levels = arc.thresholds
    delay = crossing(levels.delay) - to_delay * unit
    transition = crossing(levels.upper) - crossing(levels.lower)
    return delay.reshape(shape), transition.reshape(shape)
