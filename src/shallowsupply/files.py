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
