import re
from dataclasses import dataclass
from functools import lru_cache

from .. import kit
from ..liberty.parser import Group, LibertyError, read_library
from ..liberty.table import numbers
from .measure import Thresholds

HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "capacitive_load_unit", "voltage_map", "default_fanout_load", "default_output_pin_cap", "default_max_transition",
    "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "nom_process", "nom_temperature", "nom_voltage",
)
HEADER_GROUPS = ("operating_conditions", "input_voltage", "output_voltage")
HEADER_LAST = ("default_operating_conditions",)
UNITS = {"time_unit": "1ps", "capacitive_load_unit": ["1", "ff"], "voltage_unit": "1V"}


@dataclass
class Header:
    items: list
    vdd: float
    temp: float
    thresholds: Thresholds


@lru_cache(maxsize=None)
def _parsed(path):
    return read_library(path)


def _same_everywhere(library, names, source):
    values = {name: library.get(name) for name in names}
    if len(set(map(str, values.values()))) != 1:
        raise LibertyError(f"{source}: {', '.join(names)} differ ({values}); rise and fall thresholds must agree")
    return float(next(iter(values.values())))


def read_thresholds(library, source):
    """Delay and slew trip points and the slew derate of a library, whose rise and fall values must agree."""
    delay = _same_everywhere(library, ("input_threshold_pct_rise", "input_threshold_pct_fall",
                                       "output_threshold_pct_rise", "output_threshold_pct_fall"), source)
    lower = _same_everywhere(library, ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"), source)
    upper = _same_everywhere(library, ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"), source)
    return Thresholds(delay / 100, lower / 100, upper / 100, library.number("slew_derate_from_library"))


class ShippedCell:
    def __init__(self, group):
        self.group = group

    def first_delay_table(self):
        for pin in self.group.groups("pin"):
            for timing in pin.groups("timing"):
                for kind in ("cell_rise", "cell_fall"):
                    for table in timing.groups(kind):
                        return table
        raise LibertyError(f"{self.group.path}: no delay table")

    def grid(self):
        table = self.first_delay_table()
        return numbers(table.get("index_1")), numbers(table.get("index_2"))


class Shipped:
    def __init__(self, flavour, corner):
        self.flavour, self.corner = flavour, corner
        self.files = kit.liberty_files(flavour, corner)
        self.lef = kit.lef(flavour)

    def libraries(self):
        for path in self.files:
            yield path, _parsed(str(path))

    def cell(self, name):
        for path, library in self.libraries():
            for group in library.cells():
                if group.name == name:
                    return ShippedCell(group)
        raise kit.KitError(f"cell {name} is not in the shipped Liberty for {self.flavour} {self.corner}")

    def header(self):
        for path, library in self.libraries():
            if any(True for _ in library.cells()):
                return self._header(library, path)
        raise LibertyError(f"no shipped library with cells for {self.flavour} {self.corner}")

    def _header(self, library, source):
        for name, unit in UNITS.items():
            value = library.get(name)
            given = [str(v).strip().lower() for v in value] if isinstance(value, list) else str(value).strip()
            wanted = [v.lower() for v in unit] if isinstance(unit, list) else unit
            if given != wanted:
                raise LibertyError(f"{source}: {name} is {value}; shallowsupply writes {unit}")
        items = []
        for item in library.items:
            if isinstance(item, Group):
                if item.kind in HEADER_GROUPS:
                    items.append(item.copy())
            elif item.name in HEADER_ATTRIBUTES:
                items.append(item.copy())
        for name in HEADER_LAST:
            item = library.find(name)
            if item is None:
                raise LibertyError(f"{source}: no {name}")
            items.append(item.copy())
        return Header(items, library.number("nom_voltage"), library.number("nom_temperature"),
                      read_thresholds(library, source))

    def area(self, name):
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
        if not match:
            raise kit.KitError(f"cell {name} is not in {self.lef}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise kit.KitError(f"{self.lef}: {name} has no SIZE")
        return round(float(size.group(1)) * float(size.group(2)), 6)
