"""Static cell recipes."""

from blocksynth.devices import Device
from blocksynth.layout import GatePad, Placement, Recipe, Tie

BS_TAP = Recipe(
    name="bs_tap",
    footprint="tap",
    sites=2,
    ports=("VDD", "VSS"),
    ties=(Tie("VSS"), Tie("VDD")),
    function="well and substrate ties",
    role="tap",
)

# rails, NWell and pSD only, so that a row gap keeps its wells and implants
BS_FILL_1 = Recipe(
    name="bs_fill_1",
    footprint="fill",
    sites=1,
    ports=("VDD", "VSS"),
    function="row fill",
    counterpart="sg13g2_fill_1",
    role="fill",
)

# the output strip sits left of the gate, the source strip and gate pad right of it
BS_INV_1 = Recipe(
    name="bs_inv_1",
    footprint="inv",
    sites=3,
    ports=("A", "Y", "VDD", "VSS"),
    n_row=(Placement(Device("MN", "sg13_lv_nmos", 0.74, 0.13), 0.72, ("Y", "VSS"), "A"),),
    p_row=(Placement(Device("MP", "sg13_lv_pmos", 0.89, 0.13), 0.72, ("Y", "VDD"), "A"),),
    pads=(GatePad("A", 0.975, (("MN", 0), ("MP", 0))),),
    function="Y = !A",
    counterpart="sg13g2_inv_1",
    logic={"Y": "!A"},
)

# a small first stage turned round so that its output column meets the second stage's gate pad
BS_BUF_1 = Recipe(
    name="bs_buf_1",
    footprint="buf",
    sites=5,
    ports=("A", "X", "VDD", "VSS"),
    n_row=(
        Placement(Device("MN1", "sg13_lv_nmos", 0.55, 0.13), 0.72, ("VSS", "n"), "A"),
        Placement(Device("MN2", "sg13_lv_nmos", 0.74, 0.13), 1.80, ("VSS", "X"), "n"),
    ),
    p_row=(
        Placement(Device("MP1", "sg13_lv_pmos", 0.74, 0.13), 0.72, ("VDD", "n"), "A"),
        Placement(Device("MP2", "sg13_lv_pmos", 0.89, 0.13), 1.80, ("VDD", "X"), "n"),
    ),
    pads=(
        GatePad("A", 0.465, (("MN1", 0), ("MP1", 0))),
        GatePad("n", 1.545, (("MN2", 0), ("MP2", 0))),
    ),
    function="X = A",
    counterpart="sg13g2_buf_1",
    logic={"X": "A"},
)

RECIPES = {recipe.name: recipe for recipe in (BS_TAP, BS_FILL_1, BS_INV_1, BS_BUF_1)}


def chosen(parser, names):
    """The named cells, or every cell; an unknown name stops the command."""
    unknown = [name for name in names if name not in RECIPES]
    if unknown:
        parser.error(f"no recipe for {', '.join(unknown)}")
    return list(names) or sorted(RECIPES)
