import json
import math
from dataclasses import dataclass
from pathlib import Path

from .. import files, kit
from . import SpreadError
from .report import read_errors

REQUIRED = ("flavour", "corner", "alpha", "vdd", "v_th", "library", "cells")


@dataclass
class Folder:
    path: Path
    scale: dict

    @property
    def flavour(self):
        return self.scale["flavour"]

    @property
    def corner(self):
        return self.scale["corner"]

    @property
    def alpha(self):
        return float(self.scale["alpha"])

    @property
    def vdd(self):
        return float(self.scale["vdd"])

    @property
    def v_th(self):
        return float(self.scale["v_th"])

    @property
    def tag(self):
        return f"{self.flavour}/a{self.alpha:.2f}"

    @property
    def prefix(self):
        return f"left_out:{self.tag}:"

    @property
    def merged(self):
        return self.path / self.scale["library"]

    @property
    def unpruned(self):
        return self.path / (self.scale["library"] + ".unpruned")

    @property
    def spread(self):
        return self.path / "spread"

    @property
    def left_out(self):
        return self.path / "left_out.txt"

    @property
    def record(self):
        return self.spread / "record.json"

    def errors(self):
        """The rows of errors.csv, once record.json shows that they were measured on the library of this
        scale.json, so a folder scaled again over an old validation is never drawn under the new supply."""
        path = self.spread / "errors.csv"
        rerun = f"run shallowsupply spread {self.path} --vs-spice"
        if not path.is_file():
            raise SpreadError(f"{path} not found; run spread with --vs-spice first")
        if not self.record.is_file():
            raise SpreadError(f"{self.record} not found; {rerun}")
        try:
            record = json.loads(self.record.read_text())
            scale, errors = record["scale_sha256"], record["errors_sha256"]
        except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
            raise SpreadError(f"{self.record}: garbled ({error}); {rerun}") from None
        if scale != files.sha256(self.path / "scale.json"):
            raise SpreadError(f"{path} was not measured on the library that {self.path / 'scale.json'} describes; "
                              f"{rerun}")
        if errors != files.sha256(path):
            raise SpreadError(f"{path} is not the one that {self.record} holds; {rerun}")
        return read_errors(path)


def open_folder(path):
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise SpreadError(f"{path} is not a folder; give the scaled library's folder, which holds scale.json")
    if not path.is_dir():
        raise SpreadError(f"folder not found: {path}")
    scale_path = path / "scale.json"
    if not scale_path.is_file():
        raise SpreadError(f"{path} has no scale.json, so it is not a scaled library folder")
    try:
        scale = json.loads(scale_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SpreadError(f"{scale_path}: not JSON ({error})") from None
    if not isinstance(scale, dict):
        raise SpreadError(f"{scale_path}: not a JSON object")
    missing = [key for key in REQUIRED if key not in scale]
    if missing:
        raise SpreadError(f"{scale_path}: no {', '.join(repr(key) for key in missing)}")
    if scale["flavour"] not in kit.FLAVOURS:
        raise SpreadError(f"{scale_path}: flavour {scale['flavour']!r} is not one of {', '.join(kit.FLAVOURS)}")
    for key in ("alpha", "vdd", "v_th"):
        value = scale[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SpreadError(f"{scale_path}: {key} is not a positive number: {value!r}")
    name = scale["library"]
    if not isinstance(name, str) or "/" in name or not name.endswith(".lib"):
        raise SpreadError(f"{scale_path}: library {name!r} is not a .lib file name in the folder")
    if not isinstance(scale["cells"], dict):
        raise SpreadError(f"{scale_path}: cells is not an object")
    return Folder(path, scale)
