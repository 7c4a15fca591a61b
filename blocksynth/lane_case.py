"""Resistor lanes between flipped rows."""

import math
import time
from pathlib import Path

import klayout.db as db

from blocksynth import build, layout
from blocksynth.cells.static import BS_TAP
from blocksynth.template import LAYERS, TEMPLATE

NAME = "lane_rows"
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "place"

# the lanes' cell, with a tap beside it for the shared NWell, and the row flipped over it
MIDDLE = "lane_pair"
ABOVE = "p_row"

MERGED = ("Activ", "GatPoly", "Metal1", "Metal2", "pSD", "nSD", "EXTBlock", "SalBlock", "NWell", "PolyRes")


def case_recipe(name):
    return layout.Recipe(name, schematic_path=str(CASES / f"{name}.spice"))


def copies(width, pitch):
    """How many cells of one pitch cover the middle cell's width."""
    return math.ceil(width / pitch - 1e-9)


def compose():
    """The middle cell and a `bs_tap` beside it, with a row of `p_row` flipped about their VDD edge
    and a row of `bs_tap` flipped about their VSS edge, flattened into one cell that carries only
    the middle cell's labels."""
    target = db.Layout()
    target.dbu = layout.DBU
    top = target.create_cell(NAME)
    cells = {}
    for recipe in (case_recipe(MIDDLE), case_recipe(ABOVE), BS_TAP):
        _, cell = layout.build(recipe)
        copy = target.create_cell(recipe.name)
        copy.copy_tree(cell)
        cells[recipe.name] = (copy, layout.plan(recipe).width)

    # the middle row as drawn, the rows above and below mirrored about the shared rails
    middle, width = cells[MIDDLE]
    tap, tap_width = cells[BS_TAP.name]
    top.insert(db.CellInstArray(middle.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(layout.um(width), 0)))
    height = layout.um(TEMPLATE.height)
    for name, rail in ((ABOVE, 2 * height), (BS_TAP.name, 0)):
        cell, pitch = cells[name]
        for index in range(copies(width + tap_width, pitch)):
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, layout.um(index * pitch), rail)))

    # keep the middle cell's pins and labels only
    labels = [(name, [shape.text if shape.is_text() else shape.polygon
                      for shape in middle.shapes(target.layer(*LAYERS[name])).each()])
              for name in ("Metal1.pin", "Metal1.text", "Metal2.pin", "Metal2.text")]
    top.flatten(-1, True)
    for name in ("Metal1.pin", "Metal1.text", "Metal2.pin", "Metal2.text"):
        top.shapes(target.layer(*LAYERS[name])).clear()
    for name, shapes in labels:
        for shape in shapes:
            top.shapes(target.layer(*LAYERS[name])).insert(shape)

    # merge each drawing layer into clean polygons
    for name in MERGED:
        index = target.layer(*LAYERS[name])
        region = db.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    return target, top


def write(build_dir):
    """Write the case's GDS under the build folder."""
    start = time.monotonic()
    target, _ = compose()
    gds = Path(build_dir) / "gds" / f"{NAME}.gds"
    build.write_gds(target, gds)
    print(f"case {NAME}: {gds} in {time.monotonic() - start:.1f} s", flush=True)
