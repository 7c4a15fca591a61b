# blocksynth

blocksynth draws a small IHP SG13G2 cell library from Python: power-gated single-rail MOS current-mode logic (SRMCML) multiplexers with sleep headers, their bias cell, an SRMCML-to-CMOS tri-state driver, and the static cells that a routed block needs. Each cell is a hand-written schematic in `cells/` plus a short placement recipe in `blocksynth/cells/`. The synthesiser builds the kit's devices with Magic, places and routes them with klayout.db on a 2.94 um row template, and writes the LEF abstract from the layout.

Today the library holds `bs_tap` (well and substrate ties) and `bs_inv_1` (Y = !A). Everything else of releases 0.1 to 0.3 is listed in `signoff/pending`.

## Set-up

The machine must have the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`), Magic 8.3, KLayout, ngspice 45, Python 3.11 and the `signoff` command. Two commands do the rest:

    make        # sets up build/venv and builds every cell into build/gds and build/lef
    make test   # runs pytest, then signoff run signoff/blocksynth.toml

The first `make` creates a Python environment in `build/venv` and installs the package and its test tools there from PyPI. `make` stops with a message that names the kit or the tool that is missing, and installs `patch` with apt-get where it is absent.

`make views` copies the rebuilt LEF over the committed files in `lef/` and rewrites the size table below. `make rules` regenerates `blocksynth/rules_sg13g2.json` from the kit's DRC deck. The synthesiser takes every width, space and enclosure from that table.

## Sign-off

`signoff` is a tool the project needs. It runs the kit's DRC and LVS, extraction, abutment, LEF, logic and the specification benches, and its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. `signoff/blocksynth.limits.toml` is the locked specification and must not be edited.

## Template

| item | value |
|---|---|
| cell height | 2.94 um, seven Metal1 tracks of 0.42 um |
| site | `bs_site`, 0.48 um wide |
| rails | Metal1, 0.30 um wide, VSS centred on y = 0 and VDD on y = 2.94 |
| signal pins | Metal1, on tracks y = 0.42 to 2.52 |
| bias tracks | Metal2, VRFN over y = 0.42 and VRFP over y = 2.52 |
| gate contacts | between y = 1.30 and 1.64 |
| NWell | y = 1.47 to 0.31 um above the VDD rail's edge |
| pSD | y = 1.47 to the VDD rail's edge, over PMOS active |
| taps | `bs_tap` at most every 30 um of row |

## Cells

The sizes below are read from the committed LEF in `lef/` and from the kit's `sg13g2_stdcell.lef`. The kit's rows are taller than this template's, so compare areas rather than widths.

<!-- size table: written by python3 -m blocksynth.sizes (make views) from lef/ and the kit's LEF; do not edit -->
| cell | function | size (um) | area (um2) | kit cell | kit size (um) | kit area (um2) | area against the kit cell |
|---|---|---|---|---|---|---|---|
| `bs_inv_1` | Y = !A | 1.44 x 2.94 | 4.23 | `sg13g2_inv_1` | 1.44 x 3.78 | 5.44 | 78 % |
| `bs_tap` | well and substrate ties | 0.96 x 2.94 | 2.82 | none |  |  |  |
<!-- end of size table -->

| cell | devices | signoff checks passed (`.ci/run` on a fresh clone, 2026-12-22) |
|---|---|---|
| `bs_tap` | a substrate tie with two contacts, a well tie with one | drc, lvs, pex, lef, abutment |
| `bs_inv_1` | NMOS 0.74/0.13 um, PMOS 0.89/0.13 um | drc, lvs, pex, lef, original, abutment, logic |

`bs_inv_1` takes three sites because its gate contact sits beside the gate, on the source strip, so that the output strip runs straight from the NMOS drain to the PMOS drain.
