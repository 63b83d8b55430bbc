import hashlib
import json
import os
import tempfile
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


def check_output(path, error, inputs=()):
    """Refuses, before any run, an output folder that is one of the inputs or lies inside one, lies under a
    file, or cannot be written. Nothing is left behind by the check."""
    path = Path(path).resolve()
    for source in inputs:
        source = Path(source).resolve()
        if path == source or source in path.parents:
            raise error(f"output {path} is the input {source} or lies inside it; give another folder")
    existing = path
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if existing == path and not path.is_dir():
        raise error(f"output {path} is a file, not a folder")
    if not existing.is_dir():
        raise error(f"output {path} lies under {existing}, which is not a folder")

    # os.access answers yes to root on a read-only mount, so a file is made and removed instead
    try:
        handle, probe = tempfile.mkstemp(dir=existing, prefix=".write-check-")
    except OSError as problem:
        raise error(f"output {path} cannot be written: {problem.strerror} in {existing}") from None
    os.close(handle)
    os.unlink(probe)
    return path


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()
