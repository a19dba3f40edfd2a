# ==============================================================================
# build.py    Layout of one cell from its xschem netlist
# ==============================================================================

import argparse
import sys
from pathlib import Path

from amaxon import AmaxonError, kit, magic
from amaxon.cells import recipe as recipe_of
from amaxon.layout import LayoutError, devices, floorplan
from amaxon.netlist import read_netlist

DRC_STYLE = "drc(full)"

DRC_SCRIPT = """\
select top cell
expand
drc style {style}
drc check
drc catchup
set report [open {path} w]
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{
        puts $report "$why\\t$box"
    }}
}}
close $report"""


def read_drc(path):
    """(rule, box in um) pairs from the report that DRC_SCRIPT writes."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"DRC report {path} does not exist")

    errors = []
    for line in path.read_text().splitlines():
        why, _, box = line.rpartition("\t")
        try:
            corners = [int(value) * 5 / 1000 for value in box.split()]
        except ValueError:
            raise LayoutError(f"{path}: garbled line {line!r}") from None
        if not why or len(corners) != 4:
            raise LayoutError(f"{path}: garbled line {line!r}")
        errors.append((why, tuple(corners)))
    return errors


def build(cell, netlist=None, root=".", recipe=None):
    """Write build/mag/CELL.mag, its device cells and build/gds/CELL.gds.

    recipe defaults to the one in amaxon/cells/CELL.py.
    """
    root = Path(root).resolve()
    netlist = Path(netlist) if netlist else root / "build/xschem" / f"{cell}.spice"
    mag_folder = root / "build/mag"
    gds = root / "build/gds" / f"{cell}.gds"
    runs = root / "build/magic" / cell

    recipe = recipe or recipe_of(cell)
    subckt = read_netlist(netlist, cell)
    kit.kit_path()

    # Device cells
    cells = [(f"{cell}_{device.name}", device, True)
             for device in subckt.devices.values()]
    cells += [(f"{cell}_{device.name}_bare", device, False)
              for device in subckt.devices.values()
              if device.model.kind == "pmos"]
    magic.run(devices.generation_script(cells), runs / "devices", mag_folder,
              outputs=[mag_folder / f"{name}.mag" for name, _, _ in cells])
    views, bare = {}, {}
    for name, device, tapped in cells:
        view = devices.read_view(mag_folder / f"{name}.mag",
                                 device.model.kind, tapped)
        (views if tapped else bare)[device.name] = view

    # Top cell
    drawing = floorplan.draw_cell(cell, subckt, recipe, views, bare)
    gds.parent.mkdir(parents=True, exist_ok=True)
    report = runs / "top" / "drc.txt"
    script = "\n".join([drawing.canvas.tcl(),
                        f"save {cell}",
                        f"gds write {{{gds}}}",
                        DRC_SCRIPT.format(style=DRC_STYLE, path=f"{{{report}}}")])
    magic.run(script, runs / "top", mag_folder,
              outputs=[mag_folder / f"{cell}.mag", gds, report])

    errors = read_drc(report)
    if errors:
        listed = "\n".join(f"  {why} at {box}" for why, box in errors[:20])
        raise LayoutError(f"{cell}: Magic finds {len(errors)} DRC errors "
                          f"({report}):\n{listed}")
    return drawing


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amaxon.build",
        description="Draw a cell's layout from its xschem netlist.")
    parser.add_argument("cell")
    parser.add_argument("--netlist",
                        help="default: build/xschem/CELL.spice")
    options = parser.parse_args(arguments)

    try:
        drawing = build(options.cell, options.netlist)
    except AmaxonError as error:
        print(f"amaxon.build: {error}", file=sys.stderr)
        return 1

    box = drawing.box
    print(f"{options.cell}: {box.width / 1000:.2f} um x "
          f"{box.height / 1000:.2f} um = {drawing.area_um2:.0f} um2, "
          f"{len(drawing.placed) + len(drawing.caps)} devices, "
          "Magic DRC clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
