import functools
import math
import re
from itertools import chain

from .parser import _TOKEN, Attr, Complex, Group, LibertyError

AXES = ("index_1", "index_2", "index_3")

# unit of each header attribute as OpenSTA names it (any case), and a usual value
UNITS = {"time_unit": ("s", "1ps"), "voltage_unit": ("V", "1V"), "current_unit": ("A", "1mA"),
         "pulling_resistance_unit": ("ohm", "1kohm"), "leakage_power_unit": ("W", "1nW")}

# OpenSTA lowers the prefix letter before it looks it up, so it reads 1MV as a
# millivolt; only the lower-case prefixes are taken, to avoid that misreading
_UNIT = re.compile(r"(?:1|10|100)([fpnumk]?)([A-Za-z]+)")

# lowest and highest value of numeric attributes
_ANY = (-math.inf, math.inf)
_AT_LEAST_ZERO = (0.0, math.inf)
_PERCENT = (0.0, 100.0)
LIMITS = {
    **dict.fromkeys(("area", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
                     "min_capacitance", "max_transition", "min_transition", "default_max_transition",
                     "max_fanout", "fanout_load", "nom_voltage", "voltage"), _AT_LEAST_ZERO),
    **dict.fromkeys((f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                                    "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                     for edge in ("rise", "fall")), _PERCENT),
    **dict.fromkeys(("nom_temperature", "temperature", "nom_process", "process", "slew_derate_from_library",
                     "cell_leakage_power"), _ANY),
}


DIRECTIONS = ("input", "output", "inout", "internal")

# a table whose rows all look like "0.5, -1.25, 3e-05" passes without a float being
# made, and the digit counts keep every such number finite. Any other table takes
# the slower path, which parts its rows as OpenSTA does
_NUMBER = r"-?[0-9]{1,200}+(?:\.[0-9]*+)?+(?:[Ee][-+]?[0-9]{1,2}+)?+"


@functools.cache
def _plain_rows(length):
    """Rows of length numbers each, joined by double quotes."""
    row = ", ".join([_NUMBER] * length)
    return re.compile(f'{row}(?:"{row})*+').fullmatch


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _is_unit(item):
    return not isinstance(item, Group) and (item.name in UNITS or item.name == "capacitive_load_unit")


class _Check:
    """One pass over a library. Items of an edited tree may have no place in a file."""

    def __init__(self, library, text=None, filename=None):
        self.library = library
        self.text = text
        self.filename = filename
        self.lengths = {}
        self.shapes = {}
        self.templates = {group.name: group for group in library.groups() if group.kind.endswith("_template")}

    def fail(self, group, message, offset):
        raise LibertyError(f"{group.path}: {message}", self.filename, self.line(offset))

    def row_offset(self, values, row):
        """Offset of one row of a values attribute, found again in the text."""
        if self.text is None or values.offset is None:
            return values.offset
        count = 0
        for match in _TOKEN.finditer(self.text, values.offset):
            kind = match.lastgroup
            if kind in ("string", "word"):
                if count == row + 1:
                    return match.start(kind)
                count += 1
            elif kind == "end" or match.group(kind) == ")":
                break
        return values.offset

    # numbers

    def numbers(self, group, text, what, offset):
        """The numbers of one row or index, parted by commas or blanks as OpenSTA parts them."""
        parts = text.replace(",", " ").split()
        for part in parts:
            try:
                number = float(part)
            except ValueError:
                number = None
            if number is None or "_" in part:
                self.fail(group, f"{what} holds {part}, which is not a number", offset)
            if not math.isfinite(number):
                self.fail(group, f"{what} holds {part}, which is not a finite number", offset)
        return [float(part) for part in parts]

    def index_length(self, group, item):
        text = " ".join(item.values)
        length = self.lengths.get(text)
        if length is None:
            index = self.numbers(group, text, item.name, item.offset)
            if not index:
                self.fail(group, f"{item.name} is empty", item.offset)
            for low, high in zip(index, index[1:]):
                if high <= low:
                    shown = ", ".join(f"{number:g}" for number in index)
                    self.fail(group, f"{item.name} is not strictly increasing: {shown}", item.offset)
            length = self.lengths[text] = len(index)
        return length

    def axes(self, group):
        axes = {}
        for item in group.items:
            if type(item) is Complex and item.name in AXES:
                if item.name in axes:
                    self.fail(group, f"{item.name} stands twice", item.offset)
                axes[item.name] = (item, self.index_length(group, item))
        return axes

    # tables

    def shape(self, group):
        """Index names, row count and row length that the table's values must have."""
        template_name = group.args[0] if group.args else None
        axes = {}
        if template_name is not None and template_name != "scalar":
            if template_name not in self.templates:
                self.fail(group, f"no table template {template_name}", group.offset)
            axes = self.axes(self.templates[template_name])
        axes.update(self.axes(group))

        # index_1 and on, without a gap
        names = [name for name in AXES if name in axes]
        if names != list(AXES[:len(names)]):
            self.fail(group, f"{names[-1]} without {AXES[len(names) - 1]}", axes[names[-1]][0].offset)

        # the last index runs along a row, and the others count the rows
        lengths = [axes[name][1] for name in names]
        return names, math.prod(lengths[:-1]), lengths[-1] if names else 1

    def table(self, group, values):
        key = [group.args[0] if group.args else None]
        for item in group.items:
            if type(item) is Complex and item.name in AXES:
                key += (item.name, *item.values)
        key = tuple(key)
        shape = self.shapes.get(key)
        if shape is None:
            shape = self.shapes[key] = self.shape(group)
        names, row_count, row_length = shape
        rows = values.values

        # whole table at once, and row by row only to name what is wrong
        if len(rows) == row_count:
            if _plain_rows(row_length)('"'.join(rows)):
                return
            split = [row.replace(",", " ").split() for row in rows]
            if set(map(len, split)) == {row_length} and "_" not in "".join(rows):
                try:
                    total = sum(map(float, chain.from_iterable(split)))
                except ValueError:
                    total = math.nan

                # a sum of finite numbers is finite unless it overflows, and then the rows are read one by one
                if total - total == 0:
                    return
        else:
            if not names:
                wanted = "a scalar table has one"
            elif len(names) == 1:
                wanted = "a table of one index has one"
            elif len(names) == 2:
                wanted = f"index_1 has {row_count}"
            else:
                wanted = f"index_1 times index_2 gives {row_count}"
            self.fail(group, f"values has {_count(len(rows), 'row')}, {wanted}", values.offset)
        for number, row in enumerate(rows):
            offset = self.row_offset(values, number)
            found = self.numbers(group, row, f"values row {number + 1}", offset)
            if len(found) != row_length:
                wanted = f"{names[-1]} has {row_length}" if names else "a scalar table holds one"
                self.fail(group, f"values row {number + 1} of {len(rows)} has {_count(len(found), 'number')}, "
                                 f"{wanted}", offset)

    # attributes

    def unit(self, item):
        name = item.name
        if name == "capacitive_load_unit":
            values = item.values if type(item) is Complex else None
            scale = None
            if values is not None and len(values) == 2:
                try:
                    scale = float(values[0])
                except ValueError:
                    scale = None
            if scale is None or not math.isfinite(scale) or scale <= 0 or values[1].lower() not in ("ff", "pf"):
                shown = f"({', '.join(values)})" if values is not None else item.value
                self.fail(self.library, f"capacitive_load_unit {shown} is not a number above zero and ff or pf, "
                                        f"such as (1, ff)", item.offset)
            return
        suffix, usual = UNITS[name]
        match = _UNIT.fullmatch(item.value) if type(item) is Attr else None
        if match is None or match.group(2).lower() != suffix.lower():
            shown = item.value if type(item) is Attr else f"({', '.join(item.values)})"
            self.fail(self.library, f"{name} \"{shown}\" is not 1, 10 or 100 with a prefix (f, p, n, u, m or k) "
                                    f"and {suffix}, such as {usual}", item.offset)

    def attribute(self, group, item):
        low, high = LIMITS[item.name]
        try:
            number = float(item.value)
        except ValueError:
            number = None
        if number is None or "_" in item.value or not math.isfinite(number):
            self.fail(group, f"{item.name} is {item.value}, not a finite number", item.offset)
        if number < low:
            self.fail(group, f"{item.name} is {item.value}, below {low:g}", item.offset)
        if number > high:
            self.fail(group, f"{item.name} is {item.value}, above {high:g}", item.offset)

    # groups

    def pin(self, group):
        # a pin of a bus or bundle may take its direction from that group, as the pins of the shipped bundles do
        item = group.find("direction")
        if item is None and group.parent is not None and group.parent.kind in ("bus", "bundle"):
            item = group.parent.find("direction")
        if item is None:
            self.fail(group, "no direction; give direction : input, output, inout or internal", group.offset)
        if type(item) is not Attr or item.value not in DIRECTIONS:
            shown = item.value if type(item) is Attr else f"({', '.join(item.values)})"
            self.fail(group, f"direction is {shown}, not input, output, inout or internal", item.offset)

    def unique_cells(self):
        seen = {}
        for cell in self.library.cells():
            if cell.name in seen:
                first = self.line(seen[cell.name].offset)
                where = f", first at line {first}" if first is not None else ""
                self.fail(cell, f"the cell stands twice{where}; keep one of them", cell.offset)
            seen[cell.name] = cell

    def line(self, offset):
        if self.text is None or offset is None:
            return None
        return self.text.count("\n", 0, offset) + 1

    def walk(self, group):
        values = None
        for item in group.items:
            kind = type(item)
            if kind is Group:
                if item.kind.endswith("_template"):
                    self.axes(item)
                    continue

                # pg_pin groups are left alone, because most shipped ones have no direction
                if item.kind == "pin":
                    self.pin(item)
                self.walk(item)
            elif item.name in LIMITS:
                if kind is Attr:
                    self.attribute(group, item)
            elif item.name == "values" and kind is Complex:
                values = item
        if values is not None:
            self.table(group, values)


def check_library(library, text=None, filename=None):
    """Stops at the first table, unit, number, pin direction or cell that OpenSTA would warn about or misread,
    and at a file whose outer group is not a library."""
    check = _Check(library, text, filename)
    if library.kind != "library":
        check.fail(library, f"the outer group is {library.kind}, not library; put the cells inside "
                            f"library (NAME) {{ ... }}", library.offset)
    check.unique_cells()
    for item in filter(_is_unit, library.items):
        check.unit(item)
    check.walk(library)
    return library


def check_edit(library, group, name):
    """Checks what an edit of attribute name in group reaches, as check_library would."""
    check = _Check(library)
    if group is library:
        for item in filter(_is_unit, library.items):
            if item.name == name:
                check.unit(item)

    if group.kind == "pin":
        check.pin(group)

    # a template reaches every table that names it, and a bus or bundle every pin in it
    check.walk(library if group.kind.endswith("_template") else group)
