# ==============================================================================
# census.py    Device counts per kit model, drawn and extracted
# ==============================================================================

import argparse
import sys
from collections import Counter
from pathlib import Path

from amaxon import AmaxonError, kit
from amaxon.layout import LayoutError
from amaxon.layout.geometry import Rect, connected_groups
from amaxon.netlist import NetlistError, logical_lines, number_of, tokens


class CensusError(AmaxonError):
    """A cell or netlist whose devices cannot be counted."""


# Resistor layers of Magic, and the model of each body width in nm
BODY        = "xpolyres"
CONTACT     = "xpolycontact"
BODY_MODELS = {350: "sky130_fd_pr__res_xhigh_po_0p35"}


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

def read_cell(path):
    """Subcells with their array sizes, generator properties and the
    rectangles (nm) of resistor bodies and contacts painted in the cell.
    """
    path = Path(path)
    if not path.is_file():
        raise CensusError(f"cell file {path} does not exist")

    uses, properties = [], {}
    painted = {layer: [] for layer in (BODY, CONTACT)}
    section, unit = None, 10
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            try:
                unit = 10 * int(words[1]) // int(words[2])
            except (ValueError, IndexError, ZeroDivisionError):
                raise CensusError(f"{path}:{number}: garbled magscale") \
                    from None
        elif words[0] == "<<":
            section = words[1] if len(words) > 1 else None
        elif words[0] == "rect" and section in painted:
            try:
                x0, y0, x1, y1 = (int(word) * unit for word in words[1:5])
                painted[section].append(Rect(x0, y0, x1, y1))
            except (ValueError, LayoutError):
                raise CensusError(f"{path}:{number}: garbled rect") \
                    from None
        elif words[0] == "use":
            if len(words) < 2:
                raise CensusError(f"{path}:{number}: use names no cell")
            uses.append([words[1], 1])
        elif words[0] == "array" and uses:
            try:
                first_x, last_x, _, first_y, last_y, _ = \
                    (int(word) for word in words[1:7])
            except ValueError:
                raise CensusError(f"{path}:{number}: garbled array") \
                    from None
            uses[-1][1] = (abs(last_x - first_x) + 1) \
                * (abs(last_y - first_y) + 1)
        elif section == "properties" and words[0] == "string" \
                and len(words) > 2:
            properties[words[1]] = line.split(None, 2)[2]
    return [tuple(use) for use in uses], properties, painted


def parameters_of(text, path):
    """The generator's parameter dict of a cell, as strings."""
    try:
        words = tokens(text, 0)
    except NetlistError:
        raise CensusError(f"{path}: garbled parameters") from None
    if len(words) % 2:
        raise CensusError(f"{path}: parameters hold an odd number of words")
    return dict(zip(words[::2], words[1::2]))


def whole(parameters, key, path, default=None):
    if key not in parameters and default is None:
        raise CensusError(f"{path}: the parameters give no {key}")
    text = parameters.get(key, default)
    try:
        value = number_of(text, key, 0)
    except NetlistError:
        value = None
    if value is None or value != int(value) or value < 1:
        raise CensusError(f"{path}: {key} = {text} is not a positive "
                          "whole number")
    return int(value)


def generated_devices(model, parameters, path):
    """Devices that extraction finds in one generated cell.

    Every finger of a transistor extracts as a device of its own, and a
    snake resistor as one whatever its fingers.
    """
    count = whole(parameters, "m", path, "1")
    if model.kind in ("nmos", "pmos"):
        return count * whole(parameters, "nf", path)
    if model.kind == "resistor":
        snake = parameters.get("snake", "0") == "1"
        fingers = whole(parameters, "nx", path)
        return count if snake and fingers > 1 else count * fingers
    return count * whole(parameters, "nx", path) \
        * whole(parameters, "ny", path)


def painted_resistors(painted, path):
    """Resistors painted in a cell, one for each connected body.

    The model follows from the narrow side of the contacts at its ends.
    """
    counts = Counter()
    for body in connected_groups(painted[BODY]):
        widths = {min(contact.width, contact.height)
                  for contact in painted[CONTACT] if contact.touches(body)}
        if len(widths) != 1 or next(iter(widths)) not in BODY_MODELS:
            raise CensusError(f"{path}: resistor body at {body} has contacts "
                              f"{sorted(widths)} nm wide, which name no "
                              "model")
        counts[BODY_MODELS[widths.pop()]] += 1
    return counts


def generated_counts(properties, path):
    """Devices of a generated cell, from the generator's parameters."""
    try:
        model = kit.model(properties["gencell"])
    except kit.KitError as error:
        raise CensusError(f"{path}: {error}") from None
    if "parameters" not in properties:
        raise CensusError(f"{path}: generated cell has no parameters")
    parameters = parameters_of(properties["parameters"], path)
    return Counter({model.name: generated_devices(model, parameters, path)})


def drawn_counts(folder, cell):
    """Devices per kit model in folder/CELL.mag and its subcells.

    A generated cell counts by its parameters, and any other cell by the
    resistor bodies painted in it, as the resistor array holds its snakes
    flattened.
    """
    folder = Path(folder)
    cache = {}

    def visit(name, path):
        if name in path:
            raise CensusError(f"{name} holds itself")
        if name not in cache:
            mag = folder / f"{name}.mag"
            uses, properties, painted = read_cell(mag)
            if "gencell" in properties:
                counts = generated_counts(properties, mag)
            else:
                counts = painted_resistors(painted, mag)
            for child, copies in uses:
                for model, count in visit(child, path + (name,)).items():
                    counts[model] += copies * count
            cache[name] = counts
        return cache[name]

    counts = visit(cell, ())
    if not counts:
        raise CensusError(f"{cell} holds no device")
    return dict(counts)


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

def extracted_counts(path):
    """Devices per kit model in the subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CensusError(f"netlist {path} does not exist")

    counts, inside, closed = Counter(), False, False
    try:
        for number, line in logical_lines(path.read_text()):
            words = tokens(line, number)
            keyword = words[0].lower()
            if keyword == ".subckt":
                if inside or closed:
                    raise CensusError(f"{path}:{number}: a second .subckt")
                inside = True
            elif keyword == ".ends":
                if not inside:
                    raise CensusError(f"{path}:{number}: .ends with no "
                                      ".subckt")
                inside, closed = False, True
            elif inside and keyword[0] == "x":
                positional = [word for word in words[1:] if "=" not in word]
                if len(positional) < 2:
                    raise CensusError(f"{path}:{number}: {words[0]} has no "
                                      "nets or model")
                try:
                    model = kit.model(positional[-1])
                except kit.KitError as error:
                    raise CensusError(f"{path}:{number}: {error}") from None
                counts[model.name] += 1
    except NetlistError as error:
        raise CensusError(f"{path}: {error}") from None

    if not closed:
        raise CensusError(f"{path}: no complete .subckt block")
    if not counts:
        raise CensusError(f"{path}: the subcircuit holds no kit device")
    return dict(counts)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(counts):
    """Lines of model and count, sorted by model."""
    width = max(len(model) for model in counts)
    return [f"  {model:<{width}}  {counts[model]:>5}"
            for model in sorted(counts)]


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amaxon.census",
        description="Count the devices of extracted netlists per model.")
    parser.add_argument("netlists", nargs="+")
    options = parser.parse_args(arguments)

    try:
        for netlist in options.netlists:
            counts = extracted_counts(netlist)
            print(f"{netlist}: {sum(counts.values())} devices")
            print("\n".join(table(counts)))
    except AmaxonError as error:
        print(f"amaxon.census: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
