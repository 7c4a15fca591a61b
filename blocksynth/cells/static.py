"""Static cell recipes."""

from blocksynth.devices import Device
from blocksynth.layout import GatePad, Placement, Recipe, Tie

BS_TAP = Recipe(
    name="bs_tap",
    sites=2,
    ports=("VDD", "VSS"),
    ties=(Tie("VSS"), Tie("VDD")),
    function="well and substrate ties",
)

# the generator puts the drain strip left of the gate for one finger
BS_INV_1 = Recipe(
    name="bs_inv_1",
    sites=3,
    ports=("A", "Y", "VDD", "VSS"),
    n_row=(Placement(Device("MN", "sg13_lv_nmos", 0.74, 0.13), 0.72, ("Y", "VSS"), "A"),),
    p_row=(Placement(Device("MP", "sg13_lv_pmos", 0.89, 0.13), 0.72, ("Y", "VDD"), "A"),),
    pads=(GatePad("A", 0.975, (("MN", 0), ("MP", 0))),),
    function="Y = !A",
    counterpart="sg13g2_inv_1",
    logic={"Y": "!A"},
)

RECIPES = {recipe.name: recipe for recipe in (BS_TAP, BS_INV_1)}


def chosen(parser, names):
    """The named cells, or every cell; an unknown name stops the command."""
    unknown = [name for name in names if name not in RECIPES]
    if unknown:
        parser.error(f"no recipe for {', '.join(unknown)}")
    return list(names) or sorted(RECIPES)
