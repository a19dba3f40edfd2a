# ==============================================================================
# build.py    Layout of one cell from its xschem netlist
# ==============================================================================

import argparse
import sys
from pathlib import Path

from amaxon import AmaxonError, census, kit, magic
from amaxon.cells import recipe as recipe_of
from amaxon.layout import LayoutError, devices, floorplan, mim, resistors
from amaxon.layout.assembly import Assembly, draw_assembly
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

    recipe defaults to the one in amaxon/cells/CELL.py. An Assembly
    recipe places cells already saved in build/mag instead of devices.
    """
    root = Path(root).resolve()
    netlist = Path(netlist) if netlist else root / "build/xschem" / f"{cell}.spice"
    mag_folder = root / "build/mag"
    gds = root / "build/gds" / f"{cell}.gds"
    runs = root / "build/magic" / cell

    recipe = recipe or recipe_of(cell)
    if isinstance(recipe, Assembly):
        drawing = draw_assembly(cell, read_netlist(netlist, cell), recipe,
                                mag_folder)
        write_checked(cell, [], drawing, runs, mag_folder, gds)
        return drawing

    subckt = floorplan.drawn_as_fingers(read_netlist(netlist, cell),
                                        recipe.fingers)
    kit.kit_path()

    # Device cells
    drawn = [device for device in subckt.devices.values()
             if device.model.kind != "resistor"]
    cells = [(f"{cell}_{device.name}", device, True) for device in drawn]
    cells += [(f"{cell}_{device.name}_bare", device, False)
              for device in drawn if device.model.kind == "pmos"]
    snakes = floorplan.snakes(recipe, subckt)
    snake_cells = {snake.name: f"{cell}_{snake.name}_snake"
                   for snake in snakes}
    script = [devices.generation_script(cells)]
    script += [devices.generator_call(snake_cells[snake.name],
                                      resistors.GENERATOR,
                                      resistors.snake_overrides(snake))
               for snake in snakes]
    names = [name for name, _, _ in cells] + list(snake_cells.values())
    magic.run("\n".join(script), runs / "devices", mag_folder,
              outputs=[mag_folder / f"{name}.mag" for name in names])
    views, bare = {}, {}
    for name, device, tapped in cells:
        view = devices.read_view(mag_folder / f"{name}.mag",
                                 device.model.kind, tapped)
        (views if tapped else bare)[device.name] = view
    for snake in snakes:
        resistors.check_snake(mag_folder / f"{snake_cells[snake.name]}.mag",
                              snake)

    # Resistor array and MIM grid
    blocks, array, grid = [], None, None
    if snakes:
        nets = {snake.name: subckt.device(snake.name).nets
                for snake in snakes}
        array = resistors.draw_array(f"{cell}_resistors", snakes, nets,
                                     snake_cells)
        blocks.append(array.canvas)
    if recipe.grid:
        units = {name: device for name, device in subckt.devices.items()
                 if device.model.kind == "mim"}
        grid = mim.draw_grid(f"{cell}_mims", recipe.grid,
                             {name: views[name] for name in units},
                             {name: (device.nets["C0"], device.nets["C1"])
                              for name, device in units.items()})
        blocks.append(grid.canvas)

    # Top cell
    drawing = floorplan.draw_cell(cell, subckt, recipe, views, bare, array,
                                  grid)
    write_checked(cell, blocks, drawing, runs, mag_folder, gds)
    return drawing


def write_checked(cell, blocks, drawing, runs, mag_folder, gds):
    """Save the blocks and the drawn cell, write its GDS and run Magic's DRC."""
    gds.parent.mkdir(parents=True, exist_ok=True)
    report = runs / "drc" / "drc.txt"
    saved = [line for block in blocks
             for line in (block.tcl(), f"save {block.name}")]
    script = "\n".join(saved + [drawing.canvas.tcl(),
                                f"save {cell}",
                                f"gds write {{{gds}}}"])
    magic.run(script, runs / "top", mag_folder,
              outputs=[mag_folder / f"{cell}.mag", gds])

    # Magic 8.3 can crash in a full DRC of a large cell drawn in the same
    # session, so the check reads the saved cell in a fresh one.
    script = "\n".join([f"load {cell}",
                        DRC_SCRIPT.format(style=DRC_STYLE,
                                          path=f"{{{report}}}")])
    magic.run(script, runs / "drc", mag_folder, outputs=[report])

    errors = read_drc(report)
    if errors:
        listed = "\n".join(f"  {why} at {box}" for why, box in errors[:20])
        raise LayoutError(f"{cell}: Magic finds {len(errors)} DRC errors "
                          f"({report}):\n{listed}")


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
        counts = census.drawn_counts("build/mag", options.cell)
    except AmaxonError as error:
        print(f"amaxon.build: {error}", file=sys.stderr)
        return 1

    box = drawing.box
    print(f"{options.cell}: {box.width / 1000:.2f} um x "
          f"{box.height / 1000:.2f} um = {drawing.area_um2:.0f} um2, "
          f"{len(drawing.placed) + len(drawing.caps)} {drawing.unit}, "
          "Magic DRC clean")
    print(f"{sum(counts.values())} devices as extracted")
    print("\n".join(census.table(counts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
