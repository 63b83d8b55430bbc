from .parser import WORD, Attr, Complex, Group, Quoted

_TABLE_PARTS = ("index_1", "index_2", "values")


def format_value(value):
    if isinstance(value, Quoted) or not WORD.fullmatch(value):
        return f'"{value}"'
    return value


def is_table(group):
    return any(isinstance(item, Complex) and item.name == "values" for item in group.items)


def table_lines(group, pad):
    lines = []
    index_1 = group.find("index_1")
    if index_1 is not None:
        lines.append(f"{pad}index_1 ({', '.join(map(format_value, index_1.values))});")
    index_2 = group.find("index_2")
    if index_2 is not None:
        lines.append(f"{pad}index_2 ({', '.join(map(format_value, index_2.values))});")

    rows = [format_value(row) for row in group.get("values")]
    lines.append(f"{pad}values ( \\")
    lines += [f"{pad}  {row}, \\" for row in rows[:-1]]
    lines += [f"{pad}  {row} \\" for row in rows[-1:]]
    lines.append(f"{pad});")
    return lines


def lines(group, depth=0):
    pad = "  " * depth
    inner = pad + "  "
    out = [f"{pad}{group.kind} ({', '.join(map(format_value, group.args))}) {{"]
    parts = [item for item in group.items if not isinstance(item, Group) and item.name in _TABLE_PARTS]
    table = is_table(group)
    for item in group.items:
        if isinstance(item, Group):
            out += lines(item, depth + 1)
        elif table and item.name in _TABLE_PARTS:
            # index and values go out together where the first of them stood
            if item is parts[0]:
                out += table_lines(group, inner)
        elif isinstance(item, Attr):
            out.append(f"{inner}{item.name} : {format_value(item.value)};")
        else:
            out.append(f"{inner}{item.name} ({', '.join(map(format_value, item.values))});")
    out.append(f"{pad}}}")
    return out


def dumps(group, depth=0):
    return "\n".join(lines(group, depth)) + "\n"


def write_library(group, path):
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(dumps(group))
