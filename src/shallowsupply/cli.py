import argparse
import os
import sys

from . import kit


def _fit_devices(args):
    from .devices import fit
    return fit.command(args)


def _check_devices(args):
    from .devices import checks
    return checks.command(args)


def _characterise(args):
    from .cells import characterise
    return characterise.command(args)


def _write(args):
    from .liberty import commands
    return commands.write(args)


def parser():
    top = argparse.ArgumentParser(prog="shallowsupply")
    top.add_argument("--kit", default=kit.KIT)
    top.add_argument("--build", default="build", help="build folder for runs, cache and fits")
    top.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help="ngspice workers")
    commands = top.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit-devices", help="fit the gate-drive model to each flavour's devices")
    fit.add_argument("--flavours", nargs="+", default=["R", "L", "SL"])
    fit.add_argument("--corner", default="TT")
    fit.set_defaults(run=_fit_devices)

    check = commands.add_parser("check-devices", help="judge the device fit's checks against the pending list")
    check.add_argument("--corner", default="TT")
    check.set_defaults(run=_check_devices)

    characterise = commands.add_parser("characterise", help="characterise a base NLDM library at the nominal supply")
    characterise.add_argument("--cells", required=True, help="cell list, one base name a line")
    characterise.add_argument("--flavour", required=True)
    characterise.add_argument("--corner", default="TT")
    characterise.add_argument("-o", "--output", required=True)
    characterise.set_defaults(run=_characterise)

    write = commands.add_parser("write", help="split a library into a header, one file a cell and a Makefile")
    write.add_argument("library")
    write.add_argument("-o", "--output", required=True)
    write.add_argument("--name", help="library file name made by make (default: the input's)")
    write.set_defaults(run=_write)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        kit.check_kit(args.kit)
        return args.run(args) or 0
    except Exception as error:
        if os.environ.get("SHALLOWSUPPLY_TRACE"):
            raise
        known = ("KitError", "NetlistError", "RunError", "LibertyError", "FitError", "CharacteriseError", "PendingError", "LogicError")
        if type(error).__name__ not in known:
            raise
        print(f"shallowsupply: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
