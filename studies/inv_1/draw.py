"""Kit-width inverter drawing."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blocksynth import build, layout, place  # noqa: E402

OUT = ROOT / "build" / "inv_1_kit"
SCHEMATIC = "studies/inv_1/bs_inv_1.spice"


def main():
    recipe = layout.Recipe("bs_inv_1", function="Y = !A", counterpart="sg13g2_inv_1", logic={"Y": "!A"},
                           schematic_path=str(ROOT / SCHEMATIC))

    # draw it and write its layout and abstract
    print(f"drawing bs_inv_1 from {SCHEMATIC}", flush=True)
    build.build_cell(recipe, OUT)
    plan = layout.plan(recipe)
    print(f"bs_inv_1 needs {plan.sites} sites, {plan.width:.3f} um", flush=True)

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
