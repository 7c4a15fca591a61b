"""SRMCML cell width by half."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocksynth import place  # noqa: E402
from blocksynth.breakdown import HALVES, breakdown, length  # noqa: E402, F401
from blocksynth.cells.mcml import BS_MCML_BIAS, BS_MCML_MUX2  # noqa: E402

# the SRMCML cells whose placement the study can break down
CELLS = {recipe.name: recipe for recipe in (BS_MCML_MUX2, BS_MCML_BIAS)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Break an SRMCML cell's placed width down by half.")
    parser.add_argument("cell", nargs="?", default=BS_MCML_MUX2.name, choices=sorted(CELLS),
                        help="the cell to place (default: %(default)s)")
    recipe = CELLS[parser.parse_args(argv).cell]
    print(f"placing {recipe.name}", flush=True)
    placement = place.place(recipe.schematic(), recipe.sites, groups=recipe.groups, ties=recipe.own_ties)
    print(f"{placement.sites} sites, {placement.width:.2f} um")
    for half, figures in breakdown(placement).items():
        print(f"{half} half: MOS {figures['mos']:.1f} sites, resistors {figures['resistors']:.1f} sites "
              f"({figures['resistor_count']}), ties {figures['ties']:.1f} sites ({figures['tie_count']}), "
              f"empty {figures['empty']:.1f} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
