import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import kit
from . import FitError

PARAMETER = re.compile(r"([a-z_][a-z0-9_]*)\s*=\s*([^\s=]+)", re.IGNORECASE)

DECLARATION = re.compile(r"^`[MB]P[RI]\w*\(\s*(\w+)\s*,\s*([^,]+?)\s*,", re.MULTILINE)


@lru_cache(maxsize=None)
def defaults():
    """BSIM-CMG's own default of every numeric parameter, read from the kit's Verilog-A parameter list."""
    found = {}
    for name, value in DECLARATION.findall(kit.bsimcmg_parameters().read_text()):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    if "hfin" not in found or "rdsw" not in found:
        raise FitError(f"{kit.bsimcmg_parameters()}: no defaults for HFIN and RDSW")
    return found


SERIES = ("rdsw", "rdswmin")


def read_card(path):
    models = {}
    current = None
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".model"):
            fields = line.split(None, 3)
            if len(fields) < 3:
                raise FitError(f"{path}:{number}: .model line without a name and type")
            current = models.setdefault(fields[1].lower(), {})
            line = fields[3] if len(fields) > 3 else ""
        elif line.startswith("+"):
            if current is None:
                raise FitError(f"{path}:{number}: continuation outside a .model")
            line = line[1:]
        else:
            current = None
            continue
        for name, value in PARAMETER.findall(line):
            try:
                current[name.lower()] = float(value)
            except ValueError:
                current[name.lower()] = value
    return models


def parameters(models, model):
    if model not in models:
        raise FitError(f"model {model} is not in the model card")
    return models[model]


def _value(card, name):
    if name not in card and name not in defaults():
        raise FitError(f"model card parameter {name} has no value and no BSIM-CMG default")
    value = card.get(name, defaults().get(name))
    if isinstance(value, str):
        raise FitError(f"model card parameter {name} = {value} is not a number")
    return value


def _binned(card, name, length, fins):
    return (_value(card, name) + 1e-6 * _value(card, "l" + name) / length
            + _value(card, "n" + name) / fins + 1e-6 * _value(card, "p" + name) / (length * fins))


@dataclass(frozen=True)
class Geometry:
    length: float
    fins: int
    width: float
    l_eff: float
    l_eff_binning: float
    rdsw: float
    rdsw_model: float
    rdsw_hand: float

    def target_current(self, per_square=100e-9):
        return per_square * self.width / self.l_eff


def geometry(card, length, fins, temperature):
    geomod = int(_value(card, "geomod"))
    hfin, tfin = _value(card, "hfin"), _value(card, "tfin")
    if _value(card, "tfin_top") or _value(card, "tfin_base"):
        raise FitError("trapezoidal fins (TFIN_TOP, TFIN_BASE) are not handled")
    if geomod not in (0, 1, 2):
        raise FitError(f"GEOMOD {geomod} is not a fin geometry")
    # double, triple and quadruple gate: each top or bottom gate adds one TFIN
    width_fin = 2.0 * hfin + geomod * tfin - _value(card, "deltaw")

    # same steps as the body of bsimcmg.va: XL and LINT binned on drawn L, RDSW on Leff1
    xl = _binned(card, "xl", length, fins)
    lint = _binned(card, "lint", length, fins)
    dlbin = _binned(card, "dlbin", length, fins)
    gate = length + xl
    l_eff = gate - 2.0 * (lint + _value(card, "ll") * gate ** -_value(card, "lln"))
    l_eff_binning = gate + dlbin - 2.0 * (lint + _value(card, "ll") * (gate + dlbin) ** -_value(card, "lln"))
    if width_fin <= 0 or l_eff <= 0 or l_eff_binning <= 0:
        raise FitError(f"model card gives a fin width of {width_fin:g} m and L_eff of {l_eff:g} m")

    # RDSW is in ohm um^WR for one fin, so the device's S/D resistance is RDSW / (nfin (W/um)^WR)
    removed = _value(card, "rdsw") + _value(card, "rdswmin")
    binned = _binned(card, "rdsw", l_eff_binning, fins) + _value(card, "ardsw") * math.exp(-l_eff / _value(card, "brdsw"))
    binned = max(binned, 0.0) + max(_value(card, "rdswmin"), 0.0)
    wr = _binned(card, "wr", l_eff_binning, fins)
    heating = 1.0 + _binned(card, "prt", l_eff_binning, fins) * (temperature - _value(card, "tnom"))
    rdsw_hand = removed * heating / (fins * (width_fin * 1e6) ** wr)
    return Geometry(length, fins, fins * width_fin, l_eff, l_eff_binning, removed, binned, rdsw_hand)


def intrinsic_card(source, target):
    # only RDSW and RDSWMIN go to zero, so the kit's LRDSW leaves the intrinsic device about 4% (nmos)
    # and 20% (pmos) of RDSW_i at L = 20 nm. Zeroing LRDSW as well turns R_sat of the R pmos negative at TT.
    names = "|".join(SERIES)
    assignment = re.compile(rf"(?<![a-z0-9_])({names})\s*=\s*[^\s=]+", re.IGNORECASE)
    zeroed = " ".join(f"{name} = 0" for name in SERIES)
    lines = []
    for raw in Path(source).read_text().splitlines():
        stripped = raw.strip()
        if stripped.startswith("*") or not stripped:
            lines.append(raw)
            continue
        if stripped.lower().startswith(".model"):
            head = stripped.split(None, 3)
            rest = assignment.sub("", head[3]) if len(head) > 3 else ""
            lines.append(" ".join(head[:3] + [rest]).rstrip())
            lines.append(f"+{zeroed}")
            continue
        if stripped.startswith("+"):
            cleared = assignment.sub("", raw)
            lines.append(raw if cleared == raw else cleared.rstrip())
            continue
        lines.append(raw)
    text = "\n".join(lines) + "\n"
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    if not target.is_file() or target.read_text() != text:
        partial = target.with_name(f"{target.name}.{os.getpid()}.part")
        partial.write_text(text)
        partial.replace(target)
    return target
