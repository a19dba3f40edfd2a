# ==============================================================================
# devices.py    Kit devices from Magic's generators, and their pins
# ==============================================================================

from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from amaxon.layout import LayoutError
from amaxon.layout.geometry import (Rect, bounding, connected_groups,
                                    nanometres, turned, turned_point)

# ------------------------------------------------------------------------------
# Generator calls
# ------------------------------------------------------------------------------

# Every transistor has its gate contacts on top only, so that each of its
# pins can leave upwards. A pMOS gets metal on the top side of its n-tap
# ring to reach its well. An nMOS ring is tapped to the substrate, which
# the cell's own p-tap ring ties to the substrate net.
FET_SETTINGS = {"guard": 1, "topc": 1, "botc": 0, "full_metal": 1}
WELL_TAP     = {"viagt": 100}

# A pMOS that shares ring sides with the one on its left is drawn a second
# time without metal on its tap, because the two taps' contacts would come
# closer than mcon.2 allows. Its well is reached through the merged well.
BARE_TAP     = {"viagt": 0}

TCL_PROCEDURE = """\
proc amaxon_device {name generator overrides} {
    cellname create $name
    load $name
    set parameters [dict merge [sky130::${generator}_defaults] $overrides]
    set parameters [sky130::${generator}_check $parameters]
    dict for {key value} $overrides {
        if {[dict get $parameters $key] != $value} {
            error "$name: the generator changed $key from $value to\\
                   [dict get $parameters $key]"
        }
    }
    sky130::${generator}_draw $parameters
    property library sky130
    property gencell $generator
    property parameters $parameters
    save $name
}"""


def overrides(device, tapped=True):
    """Generator parameters that draw one copy of a netlist device.

    tapped is false for the bare variant of a pMOS.
    """
    kind = device.model.kind
    length = nanometres(device.length) / 1000
    if kind in ("nmos", "pmos"):
        finger_width = nanometres(round(device.finger_width, 6)) / 1000
        settings = {"w": finger_width, "l": length, "nf": device.fingers,
                    "m": 1, **FET_SETTINGS}
        if kind == "pmos":
            settings.update(WELL_TAP if tapped else BARE_TAP)
        return settings

    if kind == "mim":
        return {"w": nanometres(device.width) / 1000, "l": length,
                "nx": 1, "ny": 1}

    raise LayoutError(f"{device.name}: no drawing for {device.model.name}")


def tcl_value(value):
    if isinstance(value, float):
        return f"{value:.3f}"
    return str(value)


def generation_script(cells):
    """Tcl that draws and saves every (cell name, device) pair.

    A third item in a tuple, when present, is the tapped flag of
    overrides.
    """
    lines = [TCL_PROCEDURE]
    for name, device, *tapped in cells:
        lines.append(generator_call(name, device.model.name,
                                    overrides(device, *tapped)))
    return "\n".join(lines)


def generator_call(name, generator, settings):
    """Tcl that draws one cell with a generator of the kit."""
    pairs = " ".join(f"{key} {tcl_value(value)}"
                     for key, value in settings.items())
    return f"amaxon_device {name} {generator} {{{pairs}}}"


# ------------------------------------------------------------------------------
# Magic cell files
# ------------------------------------------------------------------------------

def read_mag(path):
    """Layer name to rectangles in nm, from a Magic .mag file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"cell file {path} does not exist")

    unit = 10
    layers = defaultdict(list)
    layer = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            unit = 10 * int(words[1]) // int(words[2])
        elif words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer not in (None, "checkpaint"):
            try:
                x0, y0, x1, y1 = (int(word) * unit for word in words[1:5])
            except ValueError:
                raise LayoutError(f"{path}:{number}: garbled rect") from None
            layers[layer].append(Rect(x0, y0, x1, y1))
    if not layers:
        raise LayoutError(f"{path} holds no shapes")
    return dict(layers)


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

METAL1    = ("metal1", "viali")
GATES     = ("polycont",)
DIFFUSION = ("mvndiffc", "mvpdiffc", "ndiffc", "pdiffc")
TAPS      = ("mvnsubdiffcont", "mvpsubdiffcont", "nsubdiffcont",
             "psubdiffcont")


@dataclass(frozen=True)
class Pin:
    """A place on a device's metal where a terminal is reached.

    rect is the metal of the terminal, and via the point for the via. The
    layer is metal1 for transistors, metal3 or metal4 for MIM plates.
    """

    terminal: str
    layer:    str
    rect:     Rect
    via:      tuple


@dataclass(frozen=True)
class BlockModel:
    name: str
    kind: str


@dataclass(frozen=True)
class Block:
    """Several netlist devices drawn as one cell and placed as one.

    nets maps each pin terminal of the block's view to its net, as a
    device's nets do.
    """

    name:    str
    model:   BlockModel
    nets:    dict
    members: tuple = ()
    count:   int   = 1
    fingers: int   = 1


# Spacing of the vias on the strips of a turned transistor
VIA_INSET = 160
VIA_STEP  = 800


@dataclass(frozen=True)
class View:
    """A generated device cell: its extent and its pins, in cell units.

    orientation is how the cell is placed (geometry.ORIENTATIONS), and
    the box and pins are given as they lie after it.
    """

    cell:        str
    box:         Rect
    pins:        tuple
    orientation: str  = "0"
    capm:        Rect = None

    def oriented(self, orientation):
        """The view of this cell placed in another orientation."""
        if self.orientation != "0":
            raise LayoutError(f"{self.cell} is already turned")
        pins = tuple(Pin(pin.terminal, pin.layer,
                         turned(pin.rect, orientation),
                         turned_point(pin.via, orientation))
                     for pin in self.pins)
        if orientation in ("90", "270"):
            pins = upright_vias(self.cell, pins)
        capm = self.capm and turned(self.capm, orientation)
        return View(self.cell, turned(self.box, orientation), pins,
                    orientation, capm)


def upright_vias(cell, pins):
    """Vias of a turned transistor, each in a column of its own.

    Standing pads (gate and tap) are reached at their middles, clear of
    the ends of the strips beside them. The source and drain strips lie
    flat and are reached at staggered points from the end away from the
    gate, so that the stub from a lower strip passes the strips above it
    on metal2.
    """
    standing = [pin for pin in pins if pin.rect.height > pin.rect.width]
    lying    = sorted((pin for pin in pins if pin not in standing),
                      key=lambda pin: pin.rect.y0)
    gate_x = sum(pin.rect.centre[0] for pin in standing) / max(len(standing),
                                                               1)

    placed = []
    for pin in standing:
        placed.append(Pin(pin.terminal, pin.layer, pin.rect, pin.rect.centre))
    for index, pin in enumerate(lying):
        if gate_x > pin.rect.centre[0]:
            x = pin.rect.x0 + VIA_INSET + index * VIA_STEP
        else:
            x = pin.rect.x1 - VIA_INSET - index * VIA_STEP
        if not pin.rect.x0 + VIA_INSET <= x <= pin.rect.x1 - VIA_INSET:
            raise LayoutError(f"{cell}: strips too short to turn")
        placed.append(Pin(pin.terminal, pin.layer, pin.rect,
                          (x, pin.rect.centre[1])))

    columns = sorted(pin.via[0] for pin in placed)
    if any(high - low < VIA_STEP // 2 for low, high in zip(columns,
                                                           columns[1:])):
        raise LayoutError(f"{cell}: pins of the turned device crowd one "
                          "column")
    return tuple(placed)


def shapes_of(layers, names):
    return [rect for name in names for rect in layers.get(name, [])]


def transistor_view(cell, layers, kind, tapped=True):
    """Pins of a transistor: gate pads, source and drain strips, well tap."""
    groups = connected_groups(shapes_of(layers, METAL1))
    gates     = shapes_of(layers, GATES)
    diffusion = shapes_of(layers, DIFFUSION)
    taps      = shapes_of(layers, TAPS)

    gate_pins, strips, tap_pins = [], [], []
    for group in groups:
        if any(group.overlaps(rect) for rect in gates):
            gate_pins.append(Pin("G", "metal1", group, group.centre))
        elif any(group.overlaps(rect) for rect in diffusion):
            strips.append(group)
        elif any(group.overlaps(rect) for rect in taps):
            # The via sits at the left end of the tap's metal, clear of the
            # drain and source pins above the diffusion.
            via = (group.x0 + 160, group.centre[1])
            tap_pins.append(Pin("B", "metal1", group, via))
        else:
            raise LayoutError(f"{cell}: metal1 at {group} belongs to no "
                              "terminal")

    if not gate_pins or len(strips) < 2:
        raise LayoutError(f"{cell}: the generator drew {len(gate_pins)} "
                          f"gates and {len(strips)} diffusion strips")
    if (kind == "pmos" and tapped) != bool(tap_pins):
        raise LayoutError(f"{cell}: {len(tap_pins)} well taps on metal for "
                          f"a {kind}")

    # Strips alternate between source and drain from the left
    strips.sort(key=lambda rect: rect.x0)
    diffusion_pins = [Pin("S" if index % 2 == 0 else "D", "metal1", strip,
                          strip.centre)
                      for index, strip in enumerate(strips)]
    pins = gate_pins + diffusion_pins + tap_pins
    return View(cell, bounding(rect for rects in layers.values()
                               for rect in rects), tuple(pins))


def mim_view(cell, layers):
    """Pins of a MIM capacitor: the top plate on metal4, the bottom on metal3."""
    contacts = layers.get("mimcapcontact", [])
    plates   = connected_groups(layers.get("metal3", []))
    tops     = [group for group in connected_groups(layers.get("metal4", []))
                if any(group.overlaps(rect) for rect in contacts)]
    if len(tops) != 1 or len(plates) != 1:
        raise LayoutError(f"{cell}: expected one top and one bottom plate, "
                          f"found {len(tops)} and {len(plates)}")

    top, bottom = tops[0], plates[0]
    box = bounding(rect for rects in layers.values() for rect in rects)
    return View(cell, box, (Pin("C0", "metal4", top, top.centre),
                            Pin("C1", "metal3", bottom, bottom.centre)),
                capm=bounding(layers.get("mimcap", [top])))


def read_view(path, kind, tapped=True):
    """The View of a generated device cell file."""
    path = Path(path)
    layers = read_mag(path)
    if kind in ("nmos", "pmos"):
        return transistor_view(path.stem, layers, kind, tapped)
    if kind == "mim":
        return mim_view(path.stem, layers)
    raise LayoutError(f"{path.stem}: no view for a {kind}")
