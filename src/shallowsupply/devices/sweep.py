from dataclasses import dataclass

from .. import kit
from ..spice.runner import Job, render
from .card import Geometry

GATE_STEP = 0.001
LINEAR_DRAIN = 0.05


@dataclass(frozen=True)
class Device:
    flavour: str
    polarity: str
    geometry: Geometry

    @property
    def model(self):
        return kit.device_model(self.polarity, self.flavour)

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    @property
    def label(self):
        return f"{self.flavour} {self.polarity}mos ({self.model})"


def _number(value):
    return f"{value:.9g}"


def _common(device, card, temperature, title):
    return dict(title=title, card=card.resolve(), temperature=_number(temperature), model=device.model,
                length=f"{device.geometry.length:g}", fins=device.geometry.fins)


def _sweep_points(nominal):
    return int(round(nominal / GATE_STEP)) + 1


def sweep_job(device, card, inputs, corner):
    nominal, temperature = kit.NOMINAL[corner]
    points = _sweep_points(nominal)
    deck = render("device_sweep.sp", **_common(device, card, temperature, f"sweep {device.label} {corner}"),
                  drain=_number(device.sign * nominal), drain_linear=_number(device.sign * LINEAR_DRAIN),
                  gate_stop=_number(device.sign * (points - 1) * GATE_STEP), gate_step=_number(device.sign * GATE_STEP))
    expect = ("points_sat", "points_lin") + tuple(f"i{kind}_{k}" for kind in ("sat", "lin") for k in range(points))

    def check(result):
        for kind in ("sat", "lin"):
            if int(result[f"points_{kind}"]) != points:
                return f"{kind} sweep gave {int(result[f'points_{kind}'])} points, not {points}"
        return None

    return Job(f"sweep {device.label}", deck, inputs=inputs, expect=expect, check=check)


def sweep_curves(result, corner):
    points = _sweep_points(kit.NOMINAL[corner][0])
    gates = [k * GATE_STEP for k in range(points)]
    return (gates, [result[f"isat_{k}"] for k in range(points)], [result[f"ilin_{k}"] for k in range(points)])


def drive_job(device, card, inputs, corner, supplies, kind):
    temperature = kit.NOMINAL[corner][1]
    listed = " ".join(_number(device.sign * supply) for supply in supplies)
    deck = render("device_drive.sp", **_common(device, card, temperature, f"drive {device.label} {kind} {corner}"),
                  supplies=listed)
    expect = tuple(f"idsat_{k}" for k in range(len(supplies)))

    def check(result):
        low = [name for name in expect if not result[name] > 0]
        return f"no drain current at {', '.join(low)}" if low else None

    return Job(f"drive {device.label} {kind}", deck, inputs=inputs, expect=expect, check=check)


def drive_currents(result, count):
    return [result[f"idsat_{k}"] for k in range(count)]


def threshold_job(device, card, inputs, corner, v_th):
    nominal, temperature = kit.NOMINAL[corner]
    deck = render("device_threshold.sp", **_common(device, card, temperature, f"threshold {device.label} {corner}"),
                  drain=_number(device.sign * nominal), gate=_number(device.sign * v_th))
    return Job(f"threshold {device.label}", deck, inputs=inputs, expect=("ids",))
