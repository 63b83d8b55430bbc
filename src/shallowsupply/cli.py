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


def _fit_arcs(args):
    from .scaling import scale
    return scale.fit_command(args)


def _scale(args):
    from .scaling import scale
    return scale.command(args)


def _spread(args):
    from .spread import command
    return command.command(args)


def _corners(args):
    from .scaling import corners
    return corners.command(args)


def _check_arcs(args):
    from .scaling import fit
    return fit.check_command(args)


def _write(args):
    from .liberty import commands
    return commands.write(args)


def _subset(args):
    from .liberty import commands
    return commands.subset(args)


def _merge(args):
    from .liberty import commands
    return commands.merge(args)


def _edit(args):
    from .liberty import commands
    return commands.edit(args)


def _round_trip(args):
    from .liberty import commands
    return commands.round_trip(args)


def _map(args):
    from .mapping import check
    return check.command(args)


def _paths(args):
    from .paths import check
    return check.command(args)


def parser():
    top = argparse.ArgumentParser(prog="shallowsupply")
    top.add_argument("--kit", default=kit.KIT)
    top.add_argument("--build", default="build", help="build folder for runs, cache and fits")
    top.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice workers")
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

    arcs = commands.add_parser("fit-arcs", help="anchor runs at the training alphas and the arc fit")
    arcs.add_argument("base", help="base library folder or merged file")
    arcs.add_argument("--corner", default="TT")
    arcs.set_defaults(run=_fit_arcs)

    scale = commands.add_parser("scale", help="rescale a base library to V_DD = V_TH(1 + alpha)")
    scale.add_argument("base", help="base library folder or merged file")
    scale.add_argument("--alpha", type=float, required=True)
    scale.add_argument("--corner", default="TT")
    scale.add_argument("-o", "--output", required=True)
    scale.add_argument("--extrapolate", action="store_true",
                       help="scale at an alpha outside the span of the training alphas, and say so in the library")
    scale.set_defaults(run=_scale)

    corners = commands.add_parser("corners", help="write or check the signoff configuration of a scaled library from the device fit")
    corners.add_argument("--flavour", required=True)
    corners.add_argument("--alpha", type=float, required=True)
    corners.add_argument("--corner", default="TT")
    corners.add_argument("--cells", required=True, help="cell list of the scaled library")
    corners.add_argument("--folder", help="the scaled library's folder (default: low/FLAVOUR/aALPHA, or "
                                          "release/low/FLAVOUR/aALPHA with --release)")
    corners.add_argument("-o", "--output", help="configuration file (default: signoff/low_FLAVOUR.toml, or "
                                                "signoff/release_low_FLAVOUR_aALPHA.toml with --release)")
    corners.add_argument("--check", action="store_true", help="compare with the committed file instead")
    corners.add_argument("--release", action="store_true",
                         help="the release's library under release/low and signoff/release_low_FLAVOUR_CORNER.toml")
    corners.set_defaults(run=_corners)

    check_arcs = commands.add_parser("check-arcs", help="judge the arc fit's terms against the pending list")
    check_arcs.add_argument("--flavour", required=True)
    check_arcs.add_argument("--corner", default="TT")
    check_arcs.set_defaults(run=_check_arcs)

    spread = commands.add_parser("spread", help="hold scaled libraries against direct ngspice runs")
    spread.add_argument("folders", nargs="+")
    spread.add_argument("--vs-spice", action="store_true", help="run ngspice at the library's supply")
    spread.add_argument("--run", dest="run_name", help="the run named on the plots and tables (default: the commit)")
    spread.set_defaults(run=_spread)

    write = commands.add_parser("write", help="split a library into a header, one file a cell and a Makefile")
    write.add_argument("library")
    write.add_argument("-o", "--output", required=True)
    write.add_argument("--name", help="library file name made by make (default: the input's)")
    write.set_defaults(run=_write)

    subset = commands.add_parser("subset", help="take some cells out of a library")
    subset.add_argument("library", help="Liberty file or split library folder")
    subset.add_argument("--cells", nargs="+", required=True)
    subset.add_argument("-o", "--output", required=True)
    subset.set_defaults(run=_subset)

    merge = commands.add_parser("merge", help="join libraries whose headers agree and write the split layout")
    merge.add_argument("libraries", nargs="+", help="Liberty files or split folders, the first gives the header")
    merge.add_argument("-o", "--output", required=True, help="folder for the split layout")
    merge.add_argument("--name", required=True, help="library name, and the file name made by make")
    merge.set_defaults(run=_merge)

    edit = commands.add_parser("edit", help="set attributes by path, such as cell:X/pin:A/capacitance=0.5")
    edit.add_argument("library")
    edit.add_argument("expressions", nargs="+", metavar="PATH=VALUE", help="an empty value removes the attribute")
    edit.add_argument("-o", "--output", help="edited copy (default: edit in place)")
    edit.set_defaults(run=_edit)

    trip = commands.add_parser("round-trip", help="write Liberty in the split layout, join it with make, read it "
                                                  "back and compare it entry by entry")
    trip.add_argument("libraries", nargs="*",
                      help="Liberty files (default: every shipped NLDM file of the flavours at the corner)")
    trip.add_argument("--flavours", nargs="+", default=["R", "L", "SL"])
    trip.add_argument("--corner", default="TT")
    trip.add_argument("--work", default="build/roundtrip", help="folder for the copies and the timing runs")
    trip.add_argument("--design", action="append", default=[], metavar="FILE:TOP",
                      help="a design that OpenSTA times with the shipped files and with their copies")
    trip.add_argument("--timing", nargs="+", default=["L"], metavar="FLAVOUR",
                      help="flavours whose combinational files time each design (default: L)")
    trip.set_defaults(run=_round_trip)

    mapping = commands.add_parser("map", help="map a design onto libraries with yosys and abc, prove it and time it")
    mapping.add_argument("library", nargs="+", help="Liberty files or split library folders, mapped onto together")
    mapping.add_argument("--design", required=True, help="Verilog of the design")
    mapping.add_argument("--top", required=True)
    mapping.add_argument("--work", help="folder for the scripts, logs and mapped netlist (default: a temporary one)")
    mapping.add_argument("--paths", type=int, default=20, help="max and min paths that OpenSTA must report")
    mapping.set_defaults(run=_map)

    paths = commands.add_parser("paths", help="time mapped designs or gate-level netlists with OpenSTA and hold "
                                              "each driven path against an ngspice run of the whole netlist")
    paths.add_argument("libraries", nargs="+", help="library folders or files of one flavour, each timed apart")
    paths.add_argument("--design", action="append", default=[], metavar="FILE:TOP",
                       help="Verilog and its top, mapped onto the library")
    paths.add_argument("--netlist", action="append", default=[], metavar="FILE:TOP",
                       help="gate-level netlist of the library's own cells and its top, timed as it is; at least one "
                            "--design or --netlist is needed")
    paths.add_argument("--states", required=True,
                       help="side-state record (states.json) of the flavour's base characterisation")
    paths.add_argument("--corner", default="TT")
    paths.add_argument("--every", action="store_true",
                       help="simulate every driven path (default: the worst driven path of each class)")
    paths.add_argument("--count", type=int, help="paths an endpoint and edge that OpenSTA reports (default 1000)")
    paths.add_argument("--fanout", type=int, default=0, metavar="N",
                       help="INVx1 inputs that every output bit drives in place of the lumped load (default 0)")
    paths.add_argument("--slew-share", type=float, default=0.5, metavar="F",
                       help="launch transition at this share of the slew span that every used cell's tables share, "
                            "on a log scale (default 0.5, the middle)")
    paths.add_argument("--from", dest="launches", action="append", metavar="INPUT",
                       help="time only the paths launched at this input, the others held still (repeatable; default: every input)")
    paths.add_argument("--run", dest="run_name", help="the run named on the plot and report")
    paths.add_argument("-o", "--output", required=True, help="folder for the report, the plot and the runs")
    paths.set_defaults(run=_paths)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        kit.check_kit(args.kit)
        return args.run(args) or 0
    except KeyboardInterrupt:
        if os.environ.get("SHALLOWSUPPLY_TRACE"):
            raise
        print("shallowsupply: interrupted", file=sys.stderr)
        return 130
    except Exception as error:
        if os.environ.get("SHALLOWSUPPLY_TRACE"):
            raise
        known = ("KitError", "NetlistError", "RunError", "LibertyError", "FitError", "CharacteriseError", "PendingError", "LogicError", "ScaleError", "SpreadError", "MappingError", "PathError", "WaveformError")
        if type(error).__name__ not in known:
            raise
        print(f"shallowsupply: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
