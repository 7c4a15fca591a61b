"""Static cell recipes."""

from blocksynth.layout import Recipe, Tie
from blocksynth.template import TEMPLATE

BS_TAP = Recipe(
    name="bs_tap",
    footprint="tap",
    sites=TEMPLATE.tap_sites,
    ties=(Tie("VSS"), Tie("VDD")),
    function="well and substrate ties",
    role="tap",
)

# rails, NWell and pSD only, so that a row gap keeps its wells and implants
BS_FILL_1 = Recipe(
    name="bs_fill_1",
    footprint="fill",
    sites=1,
    function="row fill",
    counterpart="sg13g2_fill_1",
    role="fill",
)

BS_INV_1 = Recipe(
    name="bs_inv_1",
    footprint="inv",
    function="Y = !A",
    counterpart="sg13g2_inv_1",
    logic={"Y": "!A"},
)

BS_BUF_1 = Recipe(
    name="bs_buf_1",
    footprint="buf",
    function="X = A",
    counterpart="sg13g2_buf_1",
    logic={"X": "A"},
)

RECIPES = {recipe.name: recipe for recipe in (BS_TAP, BS_FILL_1, BS_INV_1, BS_BUF_1)}


def chosen(parser, names, recipes=RECIPES):
    """The named cells, or every cell of the recipes; an unknown name stops the command."""
    unknown = [name for name in names if name not in recipes]
    if unknown:
        parser.error(f"no recipe for {', '.join(unknown)}")
    return list(names) or sorted(recipes)
