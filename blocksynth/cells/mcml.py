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

BS_MCML_BIAS = Recipe(
    name="bs_mcml_bias",
    footprint="mcml_bias",
    function="VRFN and VRFP for up to 32 SRMCML tails from a 20 uA IREF",
    family="srmcml",
    role="block",
    outputs=("VRFN", "VRFP"),
    # the reference slice with R_ref, its tail and the reference diode, under the compensation capacitor's
    # PMOS; the replica of stage 2 with its resistors; the amplifier's tail bias and input pair; then its
    # output mirrors, the cascode and the sixteen output copies
    groups=(
        ("XMHF", "XRF1", "XRF2", "XMTF", "XRTF", "XMD", "XRD", "XRN", "XMC"),
        ("XMHR", "XMLR", "XRLR", "XMUR", "XMSR", "XMTR", "XRTR"),
        ("XMB1", "XRB1", "XMB2", "XMB3", "XMB4", "XMTA", "XMA1", "XMA2", "XMA3", "XMA4"),
        ("XMA7", "XMA8", "XMA9", "XMS1", "XMB5") + tuple(f"XMO{index}" for index in range(1, 17)),
    ),
)

RECIPES = {recipe.name: recipe for recipe in (BS_MCML_MUX2,)}
