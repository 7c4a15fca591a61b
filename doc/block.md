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
| taps | `bs_tap` every 30 um in each row, staggered between rows, and at both ends of every row |
| fill | `bs_fill_1` |
| buffer for the resizer and the clock tree | `bs_buf_1` |
| power grid | 0.30 um Metal1 rails, 0.80 um Metal4 straps every 9.6 um, 0.80 um Metal5 straps every 11.76 um, pins on Metal5 |
| routing layers | Metal2 to Metal5 |
| timing library | `lib/blocksynth_typ_1p20V_25C.lib`; the slow and fast libraries are in the platform too |

The library has no tie cell and no antenna diode yet, so the flow skips tie repair and antenna repair. Signoff does not check antennas on this block.

The rows end in a `bs_tap`, because the NWell of a logic cell stops at its side, 0.195 um from the PMOS of `bs_buf_1`, which is less than NW.c. A tap at the row's end carries the NWell on.

## Nets that are never buffered

The nets named in `DONT_TOUCH_NETS` of `block/config.mk` are marked dont_touch by `block/dont_touch.tcl` after synthesis, so that the resizer never buffers, splits or resizes them. The flow stops if a named net is not in the block. Today the list holds `spread`. When the SRMCML cells are placed, VRFN and VRFP join it. `tests/test_block.py` checks that `spread` keeps its mark and exactly the pins it had after synthesis, and that an output net without the mark did change, because the flow buffers the ports.

## Figures

The table was written by `python3 -m blocksynth.block --doc doc/block.md` on 2026-12-23 from a `make block` run with `JOBS=8` on the machine's eight cores. The utilisation is worked out from the DEF and the LEF, and beside it is the figure in the flow's own report. `python3 -m blocksynth.block` stops the build if the two differ by more than 0.2 %.

<!-- block figures: written by python3 -m blocksynth.block --doc (make block-report); do not edit -->

| figure | value |
|---|---|
| `bs_buf_1` instances | 49 |
| `bs_fill_1` instances | 748 |
| `bs_inv_1` instances | 48 |
| `bs_tap` instances | 44 |
| rows | 14 |
| core area (um2) | 1659.6 |
| cell area without fill (um2) | 604.0 |
| utilisation, from the DEF and LEF | 36.4 % |
| utilisation, from the flow's report | 36.4 % |
| flow time on 8 cores | 0.6 minutes |

<!-- end of block figures -->

Of the `bs_buf_1`, 17 are in the netlist and the rest were added by the flow on the ports.
