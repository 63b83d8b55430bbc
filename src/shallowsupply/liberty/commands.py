from pathlib import Path

from . import library
from .parser import read_library


def write(args):
    tree = read_library(args.library)
    name = args.name or Path(args.library).name.split(".")[0]
    path = library.split(tree, Path(args.output), name)
    print(path)
    return 0
