"""SRMCML cell recipes."""

from blocksynth.layout import Recipe

BS_MCML_MUX2 = Recipe(
    name="bs_mcml_mux2",
    footprint="mcml_mux2",
    function="Z = S ? D1 : D0, ZN = !Z, both released low while ACTIVE = 0",
    counterpart="sg13g2_mux2_1",
    family="srmcml",
    # sleep driver, bias isolation and kick cancellation, both header slices with their loads side by side,
    # stage 2's pull-down, then stage 1's pull-down at the far side, away from the nets that cross the cell
    groups=(
        ("XMNA", "XMPA", "XMSP", "XMSN", "XMWP", "XMWN", "XMCP", "XMDP", "XMDN", "XRDS", "XMDF"),
        ("XMH1", "XML1N", "XML1T", "XRL1N", "XRL1T"),
        ("XMH2", "XML2N", "XML2Z", "XRL2N", "XRL2Z"),
        ("XMD1", "XMS1", "XMD0", "XMS0", "XMF2", "XMG2", "XMT2", "XRT2"),
        ("XMN1", "XMF1", "XMT1", "XRT1"),
    ),
)

RECIPES = {recipe.name: recipe for recipe in (BS_MCML_MUX2,)}
