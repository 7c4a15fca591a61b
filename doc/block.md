# Test block

The test block `bs_block` shows that the library's 2.94 um rows place and route in OpenROAD-flow-scripts, and that the result is clean in the kit's DRC and LVS. Signoff's `routed` check reads it. The block is a netlist of library cells in `block/bs_block.v`. Each of 16 lanes passes one bit of `a` through two `bs_inv_1` and one `bs_buf_1` to `y`, and `s` is buffered onto the net `spread`, which drives the 16 `bs_inv_1` that give `z`. The bias cell `bs_mcml_bias` takes its reference current from the block input `IREF`. The flow adds `bs_tap` and `bs_fill_1`, so the block holds every row cell of the library and the bias cell.

## Running the flow

You run the flow with `make block`. It builds the cells, writes the platform into `build/block/platform/`, runs OpenROAD-flow-scripts in `build/block/flow/`, and copies `6_final.odb` and `6_final.gds` into `build/block/`. `make test` runs it before signoff. `make block-report` also writes the figures below into this file.

The seed is fixed (`OR_SEED = 42` in the Makefile), and `NUM_CORES` is the `JOBS` of the Makefile, which is `nproc` unless you set it. Synthesis only copies the netlist, because the block is already made of library cells.

## Platform

The committed part of the platform is `block/platform/`. `python3 -m blocksynth.platform` copies it into `build/block/platform/` with the kit's technology LEF (`sg13g2_tech.lef`), the kit's KLayout technology, layer properties and layer map, the layer parasitics (`setRC.tcl`) of the flow's own `ihp-sg13g2` platform, and the library's views. The views are the committed `lef/` (merged into one `blocksynth.lef` with the site first), the committed corner libraries in `lib/`, with the bias cell's own library at each corner beside the row cells' one, and the cells' GDS from `build/gds/`. No kit cell is used.

| item | setting |
|---|---|
| site | `bs_site`, 0.48 x 2.94 um |
| horizontal tracks (Metal1, Metal3, Metal5) | 0.42 um pitch, the pin tracks of the row |
| vertical tracks (Metal2, Metal4) | 0.48 um pitch, the site width |
| taps | `bs_tap` in a checkerboard at a tap distance of 35 um (72 sites), so every 69.12 um of a row and offset by half that in the next row, and at both ends of every row |
| fill | `bs_fill_1` |
| buffer for the resizer and the clock tree | `bs_buf_1` |
| power grid | 0.30 um Metal1 rails, 0.80 um Metal4 straps every 9.6 um, 0.80 um Metal5 straps every 11.76 um, pins on Metal5 |
| routing layers | Metal2 to Metal5 |
| timing library | `lib/blocksynth_typ_1p20V_25C.lib` and `lib/bs_mcml_bias_typ_1p20V_25C.lib`; the slow and fast libraries are in the platform too |

The library has no tie cell and no antenna diode yet, so the flow skips tie repair and antenna repair. Signoff does not check antennas on this block.

The rows end in a `bs_tap`, because the NWell of a logic cell stops at its side, 0.195 um from the PMOS of `bs_buf_1`, which is less than NW.c. A tap at the row's end carries the NWell on.

## Taps and latch-up

The taps stand in a checkerboard at a tap distance of 35 um. tapcell rounds the distance down to whole sites (72 sites, 34.56 um), so the taps of a row sit 144 sites (69.12 um) apart, the next row's taps sit halfway between, and the free run between two taps of a row is 142 sites (68.16 um). Every SRMCML cell must fit that run. The bottom and top rows have one neighbour only, so tapcell taps them at every distance and they hold no such run. The core is 416 sites (199.68 um) wide and 8 rows tall, so that its last row holds the bias cell. The figures below name the rows that hold a run of 142 sites, and the static cells keep the rest of the core. `python3 -m blocksynth.block` stops the build when no row of the routed block holds such a run, and the figures below name the rows that do.

LU.b of the kit reads "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um", and the rule table holds it as 20.0 um. A point of a row lies between a tap of its own row and a tap of a neighbouring row, one row height (2.94 um) away and 34.56 um further along. The worst point is as far from one as from the other, (34.56 x 34.56 + 2.94 x 2.94) / 69.12 = 17.4 um from both, which leaves 2.6 um of the rule. signoff's `routed` check runs the kit's main deck on the routed block, and its latch-up table includes LU.b.

## Wide blocks

A cell wider than the free run, such as the bias cell `bs_mcml_bias`, is placed as a block before the taps, and the rows are cut around it. The platform's `tapcell.tcl` uses a halo of 0 on `cut_rows` and `tapcell`, and the block goes into the first or last row. `TAP_HALO` (in um) replaces that halo, for a study only.

`python3 studies/wide_block_rows.py` shows why. It runs the flow's floorplan, macro and tap steps on the platform with a LEF-only stand-in 75.36 um wide and one row tall (`tests/cases/wide_block/`), in a core of 7 rows of 400 sites, and prints the free runs of every row. At 68cd239 on 2026-12-24 it gave:

| stand-in | halo | inner rows without a run of 142 sites |
|---|---|---|
| middle row (row 3) | 2 um, tapcell's own default | rows 1, 2, 4 and 5 |
| last row (row 6) | 0 | row 5 |

With the stand-in in the middle row, the halo cuts rows 2, 3 and 4, and rows 1 and 5 border the cut and get a tap at every distance over their whole width. Rows 2 and 4 keep one run of 132 sites beside the cut. With the stand-in in the last row and no halo, only row 5, the row under the stand-in, gets a tap at every distance, again over its whole width. The last row therefore costs one row of free runs, not none, and you must leave that row to static cells (design review F18). `tests/test_wide_block.py` runs the study, and its test that the last row costs no row is a listed miss.

## The bias cell in the block

`block/place_bias.tcl` is the flow's `MACRO_PLACEMENT_TCL`. It places the one `bs_mcml_bias` of the netlist in the row with the greatest y, in that row's orientation, in the middle of the row on whole sites, and fixes it there before the rows are cut and tapped. It stops the flow when the netlist holds no bias cell or more than one, when the cell is not a whole number of sites wide, and when the row is narrower than the cell. In the 416-site rows the cell takes 386 sites from site 15, and the cut leaves a piece of 15 sites on either side, which tapcell ends with a `bs_tap` against the cell. The row under the cell gets a tap at every distance (design review F18), so it holds no free run.

The cell's VDD and VSS pins are its own 0.30 um Metal1 rails over its whole width. The flow's grid ends its own Metal1 rails 0.235 to 0.36 um short of the cell on either side, lays no Metal1 to Metal4 via over the cell, and left out the one via stack that would have stood over the cell's left edge (PDN-0195 in the flow's log of the run that wrote the figures below), so no strap lands on the cell. The Metal4 and Metal5 straps pass over it. Its rails join the grid at both ends, through the rails of the `bs_tap` that abuts it on each side, which the grid's rails overlap. By hand, a 185.28 um rail of 0.30 um is 618 squares of Metal1, or 83 ohm at the kit's 0.135 ohm a square. Fed from both ends, the cell's 101.3 uA from VDD at tt (its datasheet) drops at most 101.3 uA x 83 ohm / 4 = 2.1 mV at the middle, if it were all drawn there, and 1.1 mV if it were drawn evenly along the rail; VSS carries the same current and the reference current besides. That is a hand figure and not a run: the block's IR-drop check is still to be built (`project:block:ir_drop`).

VRFN and VRFP have no load in the block yet, because no SRMCML cell routes (`project:block:bias_cell`). `IREF` is a block input that goes to the cell's IREF pin alone, as a dont_touch net.

## Nets that are never buffered

The nets named in `DONT_TOUCH_NETS` of `block/config.mk` are marked dont_touch by `block/dont_touch.tcl` after synthesis, so that the resizer never buffers, splits or resizes them. The flow stops if a named net is not in the block. Today the list holds `spread` and `IREF`, so that the flow puts no buffer on the bias cell's reference current. When the SRMCML cells are placed, VRFN and VRFP join it. `tests/test_block.py` checks that each named net keeps its mark and exactly the pins it had after synthesis, and that an output net without the mark did change, because the flow buffers the ports.

## Figures

The table was written by `python3 -m blocksynth.block --doc doc/block.md` on 2026-12-25 from a `make block-report` run with `JOBS=4` under `taskset -c 4-7` (four cores, which a CI run on all eight cores shared), on the working tree that the commit placing the bias cell in the block holds. The bias cell's 545 um2 is part of the cell area. The utilisation is worked out from the DEF and the LEF, and beside it is the figure in the flow's own report. `python3 -m blocksynth.block` stops the build if the two differ by more than 0.2 %.

<!-- block figures: written by python3 -m blocksynth.block --doc (make block-report); do not edit -->

| figure | value |
|---|---|
| `bs_buf_1` instances | 49 |
| `bs_fill_1` instances | 2522 |
| `bs_inv_1` instances | 48 |
| `bs_mcml_bias` instances | 1 |
| `bs_tap` instances | 40 |
| rows | 8 |
| core area (um2) | 4696.5 |
| cell area without fill (um2) | 1137.4 |
| utilisation, from the DEF and LEF | 24.2 % |
| utilisation, from the flow's report | 24.2 % |
| rows with a free run of 142 sites | `ROW_1`, `ROW_2`, `ROW_3`, `ROW_4`, `ROW_5` |
| flow time on 4 cores | 0.8 minutes |

<!-- end of block figures -->

Of the `bs_buf_1`, 17 are in the netlist and the rest were added by the flow on the ports.
