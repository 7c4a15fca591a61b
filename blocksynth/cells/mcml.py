"""SRMCML cell recipes."""

from blocksynth.layout import Recipe

BS_MCML_MUX2 = Recipe(
    name="bs_mcml_mux2",
    footprint="mcml_mux2",
    function="Z = S ? D1 : D0, ZN = !Z, both released low while ACTIVE = 0",
    counterpart="sg13g2_mux2_1",
    family="srmcml",
    # sleep driver, bias isolation and kick cancellation, stage 1's pull-down, stage 2's pull-down, then both
    # header slices with their loads, next to the load resistors that the upper lane holds past the gate band
    groups=(
        ("XMNA", "XMPA", "XMSP", "XMSN", "XMWP", "XMWN", "XMCP", "XMDP", "XMDN", "XRDS", "XMDF"),
        ("XMN1", "XMF1", "XMT1", "XRT1"),
        ("XMD1", "XMS1", "XMD0", "XMS0", "XMF2", "XMG2", "XMT2", "XRT2"),
        ("XMH2", "XML2N", "XML2Z", "XRL2N", "XRL2Z"),
        ("XMH1", "XML1N", "XML1T", "XRL1N", "XRL1T"),
    ),
)

RECIPES = {recipe.name: recipe for recipe in (BS_MCML_MUX2,)}
