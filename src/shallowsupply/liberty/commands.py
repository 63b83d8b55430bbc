import subprocess
from pathlib import Path

from .. import files
from . import library
from .parser import LibertyError, read_library
from .writer import dumps


def library_file(path):
    """A Liberty file, or the one library that make joined in a split folder."""
    path = Path(path)
    if not path.is_dir():
        return path
    found = [item for item in sorted(path.glob("*.lib")) if item.name not in ("header.lib", "footer.lib")]
    if len(found) != 1:
        names = [item.name for item in found]
        raise LibertyError(f"{path}: expected one joined library, found {names}; run make there")
    return found[0]


def write(args):
    tree = read_library(args.library)
    name = args.name or Path(args.library).name.split(".")[0]
    path = library.split(tree, Path(args.output), name)
    print(path)
    return 0


def subset(args):
    tree = read_library(library_file(args.library))
    path = files.replace(args.output, dumps(library.subset(tree, args.cells)))
    print(path)
    return 0


def merge(args):
    trees = [read_library(library_file(path)) for path in args.libraries]
    merged = library.merge(trees, args.name)
    path = library.split(merged, Path(args.output), args.name)
    try:
        subprocess.run(["make", "-s", "-C", str(args.output)], check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise LibertyError(f"make in {args.output} failed: {error}") from None
    print(path)
    return 0


def edit(args):
    source = Path(args.library)
    tree = read_library(source)

    # an edit in place would write plain text over gzip data
    if not args.output and source.read_bytes()[:2] == b"\x1f\x8b":
        raise LibertyError(f"{source} is gzip data; give -o for the edited copy")

    for expression in args.expressions:
        library.edit(tree, expression)
    print(files.replace(args.output or source, dumps(tree)))
    return 0
