"""Kit-width inverter drawing."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blocksynth import layout, lef, place  # noqa: E402

OUT = ROOT / "build" / "inv_1_kit"
SCHEMATIC = "studies/inv_1/bs_inv_1.spice"


def main():
    recipe = layout.Recipe("bs_inv_1", function="Y = !A", counterpart="sg13g2_inv_1", logic={"Y": "!A"},
                           schematic_path=str(ROOT / SCHEMATIC))

    # draw and plan
    print(f"drawing bs_inv_1 from {SCHEMATIC}", flush=True)
    drawing, cell = layout.build(recipe)
    plan = layout.plan(recipe)
    print(f"bs_inv_1 needs {plan.sites} sites, {plan.width:.3f} um", flush=True)

    # write the layout and its abstract
    gds = OUT / "gds" / "bs_inv_1.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    options = layout.db.SaveLayoutOptions()
    options.write_context_info = False
    drawing.write(str(gds), options)
    abstract = OUT / "lef" / "bs_inv_1.lef"
    abstract.parent.mkdir(parents=True, exist_ok=True)
    abstract.write_text(lef.write(recipe, cell))
    print(f"wrote {gds.relative_to(ROOT)} and {abstract.relative_to(ROOT)}", flush=True)

    # try the drawn inverter's three sites
    try:
        placement = place.place(recipe.schematic(), sites=3)
    except place.PlaceError as error:
        print(f"three sites do not fit: {error}", flush=True)
    else:
        print(f"three sites fit: the devices take {placement.width:.3f} um", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
