# ==============================================================================
# kit.py    Device models, size bins and the PDK location
# ==============================================================================

import math
import os
from dataclasses import dataclass
from pathlib import Path

from amaxon import AmaxonError

KIT = "sky130A"


class KitError(AmaxonError):
    """A missing PDK or a device that the kit cannot build."""


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Model:
    """One device model of the kit with the sizes that its bins cover.

    Lengths and widths are in um. A transistor's width range applies to
    one finger. A resistor has fixed widths instead of a width range.
    """

    name:      str
    kind:      str
    terminals: tuple
    length:    tuple
    width:     tuple = ()
    widths:    tuple = ()


# Transistor ranges are the nominal edges of the bins in
# libs.tech/combined/continuous/models_fet.spice, whose last bins reach 1 %
# further. The MIM sides are the limits of Magic's generator for the device.
MODELS = {
    model.name: model for model in (
        Model("sky130_fd_pr__nfet_g5v0d10v5", "nmos",     ("D", "G", "S", "B"),
              length=(0.5, 20.0), width=(0.42, 1000.0)),
        Model("sky130_fd_pr__pfet_g5v0d10v5", "pmos",     ("D", "G", "S", "B"),
              length=(0.5, 20.0), width=(0.42, 1000.0)),
        Model("sky130_fd_pr__nfet_03v3_nvt",  "nmos",     ("D", "G", "S", "B"),
              length=(0.5, 0.9),  width=(0.42, 100.0)),
        Model("sky130_fd_pr__res_xhigh_po",   "resistor", ("R0", "R1", "SUB"),
              length=(0.5, math.inf),
              widths=(0.35, 0.69, 1.41, 2.85, 5.73)),
        Model("sky130_fd_pr__res_xhigh_po_0p35", "resistor",
              ("R0", "R1", "SUB"),
              length=(0.5, math.inf), widths=(0.35,)),
        Model("sky130_fd_pr__cap_mim_m3_1",   "mim",      ("C0", "C1"),
              length=(2.0, 30.0), width=(2.0, 30.0)),
    )
}

# Sizes are compared on the 5 nm manufacturing grid
TOLERANCE = 0.0025


def model(name):
    """The kit model called name, or KitError for any other device."""
    if name not in MODELS:
        raise KitError(f"{name} is not one of the kit's models: "
                       + ", ".join(MODELS))
    return MODELS[name]


def check_size(device_model, length, width):
    """Raise KitError unless length and width (um) lie in the model's bins."""
    low, high = device_model.length
    if not low - TOLERANCE <= length <= high + TOLERANCE:
        raise KitError(f"{device_model.name}: L = {length:g} um is outside "
                       f"{low:g} um to {high:g} um")

    if device_model.widths:
        if not any(abs(width - fixed) <= TOLERANCE
                   for fixed in device_model.widths):
            allowed = ", ".join(f"{fixed:g}" for fixed in device_model.widths)
            raise KitError(f"{device_model.name}: W = {width:g} um is not one "
                           f"of the fixed widths {allowed} um")
        return

    low, high = device_model.width
    if not low - TOLERANCE <= width <= high + TOLERANCE:
        raise KitError(f"{device_model.name}: W = {width:g} um is outside "
                       f"{low:g} um to {high:g} um")


# ------------------------------------------------------------------------------
# PDK location
# ------------------------------------------------------------------------------

def pdk_root():
    """The folder that $PDK_ROOT names."""
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError("PDK_ROOT is not set")

    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT ({root}) is not a folder")
    return root


def kit_path(name=KIT):
    """The kit's folder under $PDK_ROOT, or KitError when it is missing."""
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name} is not installed under PDK_ROOT "
                       f"({path} is missing)")
    return path


def magic_rcfile(name=KIT):
    """Magic's start-up file of the kit."""
    path = kit_path(name) / "libs.tech" / "magic" / f"{name}.magicrc"
    if not path.is_file():
        raise KitError(f"kit {name} has no Magic start-up file ({path})")
    return path
