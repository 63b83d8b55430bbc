import numpy as np

from .parser import Complex, Group, LibertyError, Quoted, number_text

# delay and transition table of each output edge, and the edge and quantity of each table
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
TABLE_KINDS = {kind: (edge, quantity) for edge, kinds in EDGE_TABLES.items()
               for kind, quantity in zip(kinds, ("delay", "transition"))}


def numbers(texts, what="index"):
    # commas and blanks both part numbers, as in OpenSTA
    try:
        return [float(part) for text in texts for part in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what} holds a value that is not a number") from None


def _index(values, name):
    index = np.asarray(values, dtype=float)
    if index.ndim != 1 or index.size == 0:
        raise LibertyError(f"{name} must be a non-empty list of numbers")
    if np.any(np.diff(index) <= 0):
        shown = ", ".join(number_text(float(x)) for x in index)
        raise LibertyError(f"{name} is not strictly increasing: {shown}")
    return index


def _bracket(index, x):
    # outside the grid the edge interval is kept, so t runs past 0 or 1 and
    # the same formula extrapolates linearly
    x = np.asarray(x, dtype=float)
    last = len(index) - 1
    if last == 0:
        return np.zeros(x.shape, int), np.zeros(x.shape, int), np.zeros(x.shape)
    low = np.clip(np.searchsorted(index, x, side="right") - 1, 0, last - 1)
    t = (x - index[low]) / (index[low + 1] - index[low])
    return low, low + 1, t


class Table:
    def __init__(self, index_1, index_2, values):
        self.index_1 = _index(index_1, "index_1")
        self.index_2 = None if index_2 is None else _index(index_2, "index_2")
        try:
            self.values = np.asarray(values, dtype=float)
        except ValueError:
            raise LibertyError("values are not a regular grid of numbers") from None
        shape = (len(self.index_1),)
        if self.index_2 is not None:
            shape += (len(self.index_2),)
        if self.values.shape != shape:
            raise LibertyError(f"values have shape {self.values.shape}, the index wants {shape}")

    def __repr__(self):
        return f"Table({'x'.join(map(str, self.values.shape))})"

    @classmethod
    def from_group(cls, group, template=None):
        """Read a table group; an index it lacks comes from the template group."""
        try:
            indexes = []
            for name in ("index_1", "index_2"):
                texts = group.get(name, None)
                if texts is None and template is not None:
                    texts = template.get(name, None)
                indexes.append(None if texts is None else numbers(texts, name))
            if indexes[0] is None:
                raise LibertyError("no index_1 in the table or its template")

            texts = group.get("values", None)
            if texts is None:
                raise LibertyError("no values")
            rows = [numbers([row], "values") for row in texts]
            if len({len(row) for row in rows}) > 1:
                raise LibertyError("values rows differ in length")
            values = np.array(rows, dtype=float)
            if indexes[1] is None and 1 in values.shape:
                values = values.ravel()
            return cls(indexes[0], indexes[1], values)
        except LibertyError as error:
            raise LibertyError(f"{group.path}: {error}") from None

    def to_group(self, kind, template):
        def joined(numbers):
            return Quoted(", ".join(number_text(float(x)) for x in numbers))

        group = Group(kind, [template])
        group.add(Complex("index_1", [joined(self.index_1)]))
        if self.index_2 is None:
            group.add(Complex("values", [joined(self.values)]))
        else:
            group.add(Complex("index_2", [joined(self.index_2)]))
            group.add(Complex("values", [joined(row) for row in self.values]))
        return group

    def interp(self, x1, x2=None):
        """Bilinear inside the grid, linear from the edge interval outside it."""
        low_1, high_1, t1 = _bracket(self.index_1, x1)
        v = self.values
        if self.index_2 is None:
            result = (1 - t1) * v[low_1] + t1 * v[high_1]
        else:
            if x2 is None:
                raise LibertyError("a 2-D table needs x2")
            low_2, high_2, t2 = _bracket(self.index_2, x2)
            result = ((1 - t1) * (1 - t2) * v[low_1, low_2] + (1 - t1) * t2 * v[low_1, high_2]
                      + t1 * (1 - t2) * v[high_1, low_2] + t1 * t2 * v[high_1, high_2])
        return float(result) if np.ndim(result) == 0 else result


def lookup_template(library, name):
    for group in library.groups():
        if group.kind.endswith("_template") and group.name == name:
            return group
    raise LibertyError(f"{library.path}: no table template {name}")
