from .parser import WORD, Attr, Comment, Complex, Group, LibertyError, Quoted, is_expression

_TABLE_PARTS = ("index_1", "index_2", "values")


def format_value(value):
    if isinstance(value, Quoted) or not WORD.fullmatch(value):
        return f'"{value}"'
    return value


def attribute_value(value):
    """Simple attribute values may also be unquoted expressions, such as !(A&B)."""
    if not isinstance(value, Quoted) and not WORD.fullmatch(value) and is_expression(value):
        return value
    return format_value(value)


def comment_text(comment):
    if "*/" in comment.text:
        raise LibertyError(f"comment {comment.text!r} holds */, so it would end early")
    return f"/*{comment.text}*/"


def is_table(group):
    return any(isinstance(item, Complex) and item.name == "values" for item in group.items)


def part_lines(item, pad):
    if item.name != "values":
        return [f"{pad}{item.name} ({', '.join(map(format_value, item.values))});"]
    rows = [format_value(row) for row in item.values]
    lines = [f"{pad}values ( \\"]
    lines += [f"{pad}  {row}, \\" for row in rows[:-1]]
    lines += [f"{pad}  {row} \\" for row in rows[-1:]]
    lines.append(f"{pad});")
    return lines


def table_lines(group, pad):
    lines = []
    for name in _TABLE_PARTS:
        item = group.find(name)
        if item is not None:
            lines += part_lines(item, pad)
    return lines


def lines(group, depth=0):
    pad = "  " * depth
    inner = pad + "  "
    out = [pad + comment_text(item) for item in group.items if isinstance(item, Comment) and item.place == "head"]
    out.append(f"{pad}{group.kind} ({', '.join(map(format_value, group.args))}) {{")
    parts = [item for item in group.items if not isinstance(item, Group) and item.name in _TABLE_PARTS]
    table = is_table(group)

    # parts in their usual order are written where they stand, with any comment between them
    names = [item.name for item in parts]
    in_order = names == sorted(set(names), key=_TABLE_PARTS.index) and all(type(item) is Complex for item in parts)
    for item in group.items:
        if isinstance(item, Group):
            out += lines(item, depth + 1)
        elif isinstance(item, Comment):
            if item.place is None:
                out.append(inner + comment_text(item))
        elif table and item.name in _TABLE_PARTS:
            if in_order:
                out += part_lines(item, inner)

            # otherwise index and values go out together where the first of them stood
            elif item is parts[0]:
                out += table_lines(group, inner)
        elif isinstance(item, Attr):
            out.append(f"{inner}{item.name} : {attribute_value(item.value)};")
        else:
            out.append(f"{inner}{item.name} ({', '.join(map(format_value, item.values))});")
    out.append(f"{pad}}}")
    return out


def dumps(group, depth=0):
    tail = [comment_text(item) for item in group.items if isinstance(item, Comment) and item.place == "tail"]
    return "\n".join(lines(group, depth) + tail) + "\n"


def write_library(group, path):
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(dumps(group))
