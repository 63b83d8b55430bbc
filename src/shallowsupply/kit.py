import os
from pathlib import Path

KIT = "asap7"
FLAVOURS = {"R": "rvt", "L": "lvt", "SL": "slvt"}
LIBERTY_FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = ("TT", "FF", "SS")
NOMINAL = {"TT": (0.7, 25.0), "FF": (0.77, 0.0), "SS": (0.63, 100.0)}
TRAINING_ALPHAS = (0.3, 0.5, 0.7, 1.0, 1.3)

# ABC cannot map a design without an inverter, a two-input nand and a buffer
MAPPING_CELLS = ("INVx1", "NAND2xp33", "BUFx8")


class KitError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name} is not supported; shallowsupply serves {KIT} only")


def check_flavour(flavour):
    if flavour not in FLAVOURS:
        raise KitError(f"flavour {flavour} is not one of R, L, SL")
    return flavour


def check_corner(corner):
    if corner not in CORNERS:
        raise KitError(f"corner {corner} is not shipped by the kit (TT, FF, SS)")
    return corner


def _root(variable):
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"environment variable {variable} is not set")
    return Path(value)


def _existing(path, what):
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def model_card(corner):
    check_corner(corner)
    return _existing(_root("PDK_ROOT") / KIT / "models" / "ngspice" / f"7nm_{corner}.pm", "model card")


def osdi():
    return _existing(_root("PDK_ROOT") / KIT / "models" / "osdi" / "bsimcmg.osdi", "BSIM-CMG OSDI")


def bsimcmg_parameters():
    return _existing(_root("PDK_ROOT") / KIT / "bsimcmg" / "bsimcmg_parameters.include", "BSIM-CMG parameter list")


def cell_netlist(flavour):
    check_flavour(flavour)
    return _existing(_root("PDK_ROOT") / KIT / "netlist" / f"asap7sc7p5t_28_{flavour}.sp", "cell netlist")


def lef(flavour):
    check_flavour(flavour)
    return _existing(_root("FLOW_HOME") / "platforms" / KIT / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef", "cell LEF")


def liberty_files(flavour, corner):
    check_flavour(flavour)
    check_corner(corner)
    folder = _root("FLOW_HOME") / "platforms" / KIT / "lib" / "NLDM"
    found = sorted(folder.glob(f"asap7sc7p5t_*_{LIBERTY_FLAVOURS[flavour]}_{corner}_nldm_*.lib*"))
    if not found:
        raise KitError(f"no shipped Liberty for {flavour} {corner} in {folder}")
    return found


def cell_name(base, flavour):
    return f"{base}_ASAP7_75t_{check_flavour(flavour)}"


def device_model(polarity, flavour):
    return f"{polarity}mos_{FLAVOURS[check_flavour(flavour)]}"
