import json
import os
from pathlib import Path


def replace(path, text):
    """Writes text through a temporary file and a rename, so a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.part")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def write_json(path, data):
    return replace(path, json.dumps(data, indent=1) + "\n")


def read_json(path, error, what, hint, validate):
    """Reads a JSON file that a step wrote, raising error (an exception class) when it is missing or fails validate."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} at {path}; {hint}")
    try:
        data = json.loads(path.read_text())
        validate(data)
    except (ValueError, KeyError, TypeError, AttributeError) as problem:
        raise error(f"{what} {path} is garbled: {problem}") from None
    return data
