# Test block

The test block `bs_block` shows that the library's 2.94 um rows place and route in OpenROAD-flow-scripts, and that the result is clean in the kit's DRC and LVS. Signoff's `routed` check reads it. The block is a netlist of library cells in `block/bs_block.v`. Each of 16 lanes passes one bit of `a` through two `bs_inv_1` and one `bs_buf_1` to `y`, and `s` is buffered onto the net `spread`, which drives the 16 `bs_inv_1` that give `z`. The flow adds `bs_tap` and `bs_fill_1`, so the block holds every row cell of the library.

## Running the flow

You run the flow with `make block`. It builds the cells, writes the platform into `build/block/platform/`, runs OpenROAD-flow-scripts in `build/block/flow/`, and copies `6_final.odb` and `6_final.gds` into `build/block/`. `make test` runs it before signoff. `make block-report` also writes the figures below into this file.

The seed is fixed (`OR_SEED = 42` in the Makefile), and `NUM_CORES` is the `JOBS` of the Makefile, which is `nproc` unless you set it. Synthesis only copies the netlist, because the block is already made of library cells.

## Platform

The committed part of the platform is `block/platform/`. `python3 -m blocksynth.platform` copies it into `build/block/platform/` with the kit's technology LEF (`sg13g2_tech.lef`), the kit's KLayout technology, layer properties and layer map, the layer parasitics (`setRC.tcl`) of the flow's own `ihp-sg13g2` platform, and the library's views. The views are the committed `lef/` (merged into one `blocksynth.lef` with the site first), the committed corner libraries in `lib/`, and the cells' GDS from `build/gds/`. No kit cell is used.

| item | setting |
|---|---|
| site | `bs_site`, 0.48 x 2.94 um |
| horizontal tracks (Metal1, Metal3, Metal5) | 0.42 um pitch, the pin tracks of the row |
| vertical tracks (Metal2, Metal4) | 0.48 um pitch, the site width |
| taps | `bs_tap` in a checkerboard at a tap distance of 31 um, so every 62 um of a row and offset by 31 um in the next row, and at both ends of every row |
| fill | `bs_fill_1` |
| buffer for the resizer and the clock tree | `bs_buf_1` |
| power grid | 0.30 um Metal1 rails, 0.80 um Metal4 straps every 9.6 um, 0.80 um Metal5 straps every 11.76 um, pins on Metal5 |
| routing layers | Metal2 to Metal5 |
| timing library | `lib/blocksynth_typ_1p20V_25C.lib`; the slow and fast libraries are in the platform too |

The library has no tie cell and no antenna diode yet, so the flow skips tie repair and antenna repair. Signoff does not check antennas on this block.

The rows end in a `bs_tap`, because the NWell of a logic cell stops at its side, 0.195 um from the PMOS of `bs_buf_1`, which is less than NW.c. A tap at the row's end carries the NWell on.

## Taps and latch-up

Two neighbouring taps of a row leave a gap for the SRMCML mux `bs_mcml_mux2`, which is 125 sites (60.0 um) wide. tapcell rounds the distance down to whole sites (64 sites, 30.72 um), so the taps of a row sit 128 sites (61.44 um) apart and the free run between two of them is 126 sites (60.48 um). The bottom and top rows have one neighbour only, so tapcell taps them at every distance and they hold no such run. The core is 136 sites (65.28 um) wide and 8 rows tall. In `ROW_1`, `ROW_3` and `ROW_5` the first tap after the `bs_tap` at the row's left end sits 128 sites along, so each of these rows holds one run of 126 sites, and the static cells keep the rest of the core. You can place one mux in each of these runs once its layout exists, and a wider core gives more runs.

LU.b of the kit reads "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um", and the rule table holds it as 20.0 um. Because the rows alternate, every point of a row lies within 15.5 um along x of a tap in its own row or in a neighbouring row, one row height (2.94 um) away. The worst point is as far from the tap in its own row as from the tap in the next row, 15.64 um from both, which is (31 x 31 + 2.94 x 2.94) / 62 um. That leaves 4.36 um of the rule, and the same reasoning holds LU.b up to a tap distance of 39.78 um. signoff's `routed` check runs the kit's main deck on the routed block, and its latch-up table includes LU.b. `signoff run signoff/blocksynth.toml --only routed,drc` on 2026-12-23 found no violation of it.

## Nets that are never buffered

The nets named in `DONT_TOUCH_NETS` of `block/config.mk` are marked dont_touch by `block/dont_touch.tcl` after synthesis, so that the resizer never buffers, splits or resizes them. The flow stops if a named net is not in the block. Today the list holds `spread`. When the SRMCML cells are placed, VRFN and VRFP join it. `tests/test_block.py` checks that `spread` keeps its mark and exactly the pins it had after synthesis, and that an output net without the mark did change, because the flow buffers the ports.

## Figures

The table was written by `python3 -m blocksynth.block --doc doc/block.md` on 2026-12-23 from a `make block` run with `JOBS=8` on the machine's eight cores. The utilisation is worked out from the DEF and the LEF, and beside it is the figure in the flow's own report. `python3 -m blocksynth.block` stops the build if the two differ by more than 0.2 %.

<!-- block figures: written by python3 -m blocksynth.block --doc (make block-report); do not edit -->

| figure | value |
|---|---|
| `bs_buf_1` instances | 49 |
| `bs_fill_1` instances | 696 |
| `bs_inv_1` instances | 48 |
| `bs_tap` instances | 26 |
| rows | 8 |
| core area (um2) | 1535.4 |
| cell area without fill (um2) | 553.2 |
| utilisation, from the DEF and LEF | 36.0 % |
| utilisation, from the flow's report | 36.0 % |
| flow time on 8 cores | 1.0 minutes |

<!-- end of block figures -->

Of the `bs_buf_1`, 17 are in the netlist and the rest were added by the flow on the ports.
