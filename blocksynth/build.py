"""Cell build driver."""

import argparse
import sys
import time
from pathlib import Path

from blocksynth import lef, layout
from blocksynth.cells import mcml, static

# every static cell, and the SRMCML cells that route: the mux does not yet (signoff/pending)
RECIPES = {**static.RECIPES, mcml.BS_MCML_BIAS.name: mcml.BS_MCML_BIAS}


def write_gds(drawing, gds):
    gds.parent.mkdir(parents=True, exist_ok=True)
    options = layout.db.SaveLayoutOptions()
    options.write_context_info = False
    # leave the clock out of the GDS headers, so that a rebuild is byte-equal
    options.gds2_write_timestamps = False
    drawing.write(str(gds), options)


def build_cell(recipe, build_dir):
    start = time.monotonic()
    drawing, cell = layout.build(recipe)

    # write the layout and its abstract
    gds = build_dir / "gds" / f"{recipe.name}.gds"
    write_gds(drawing, gds)
    abstract = build_dir / "lef" / f"{recipe.name}.lef"
    abstract.parent.mkdir(parents=True, exist_ok=True)
    abstract.write_text(lef.write(recipe, cell))
    print(f"built {recipe.name}: {gds} and {abstract} in {time.monotonic() - start:.1f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the library's layouts and LEF abstracts.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--build", default="build", help="build folder")
    args = parser.parse_args(argv)
    names = static.chosen(parser, args.cells, RECIPES)
    build_dir = Path(args.build)

    # write the site once, then each cell
    (build_dir / "lef").mkdir(parents=True, exist_ok=True)
    (build_dir / "lef" / "bs_site.lef").write_text(lef.site())
    for name in names:
        build_cell(RECIPES[name], build_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
