# blocksynth

blocksynth draws a small IHP SG13G2 cell library from Python: power-gated single-rail MOS current-mode logic (SRMCML) multiplexers with sleep headers, their bias cell, an SRMCML-to-CMOS tri-state driver, and the static cells that a routed block needs. Each cell is a hand-written schematic in `cells/` plus a recipe of a few lines in `blocksynth/cells/`. The synthesiser derives the placement from the schematic, draws the kit's devices and wires them with klayout.db on a 2.94 um row template, and writes the LEF abstract from the layout.

Today the library holds `bs_tap` (well and substrate ties), `bs_fill_1` (row fill), `bs_inv_1` (Y = !A) and `bs_buf_1` (X = A), each with LEF, Liberty at three corners, a Verilog model and a datasheet in `doc/datasheets/`. A small block of these cells and the bias cell is placed and routed by OpenROAD-flow-scripts on the project's own platform (`doc/block.md`). The SRMCML mux `bs_mcml_mux2` exists as a sized schematic with its benches, but not yet as a layout. Its bias cell `bs_mcml_bias` is drawn as a block with its LEF, passes signoff's layout checks, and has Liberty at three corners, in files of its own, and a datasheet. Everything else of releases 0.1 to 0.3 is listed in `signoff/pending`.

## Set-up

The machine must have the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`), Magic 8.3, KLayout, ngspice 45, OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3.11 and the `signoff` command. Two commands do the rest:

    make        # sets up build/venv, builds every cell and its views into build/
    make test   # routes the test block, runs pytest, then signoff run signoff/blocksynth.toml

Of these tools, Magic serves only inside signoff's extraction. The placer draws every transistor and resistor itself, from the rule table on the kit's layers, and LVS reads them as the kit's devices. Magic's device generator draws each device with strips of its own, so shared diffusion, the Gat.d cut at a width step and contacts held inside the narrower of two actives would each need its shapes edited afterwards (design review D1).

The first `make` creates a Python environment in `build/venv` and installs the package and its test tools there from PyPI. `make` stops with a message that names the kit or the tool that is missing, and installs `patch` with apt-get where it is absent.

`make views` copies the rebuilt LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and `verilog/`, rewrites the size table below and writes the datasheets. signoff's `rebuilt` check fails when a committed view differs from the one just built. `make rules` regenerates `blocksynth/rules_sg13g2.json` from the kit's DRC deck. The synthesiser takes every width, space and enclosure from that table.

## Sign-off

`signoff` is a tool the project needs. It runs the kit's DRC and LVS, extraction, abutment, LEF, logic, Liberty, the arcs against fresh ngspice runs and the specification benches, and its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. `signoff/blocksynth.limits.toml` is the locked specification and must not be edited.

## Template

| item | value |
|---|---|
| cell height | 2.94 um, seven Metal1 tracks of 0.42 um |
| site | `bs_site`, 0.48 um wide |
| rails | Metal1, 0.30 um wide, VSS centred on y = 0 and VDD on y = 2.94 |
| signal pins | Metal1, on tracks y = 0.42 to 2.52 |
| bias tracks | Metal2, 0.20 um wide, VRFN at y = 0.44 and VRFP at y = 2.50 |
| Metal2 tracks | y = 0.85, 1.26, 1.68 and 2.09, on the Via2 rows, spaced so that a Via1 or Via2 landing on one track keeps Mn.b from a wire on the next |
| resistor lanes | lower lane, body from y = 0.42 to 0.92, for a resistor whose body is on VSS; upper lane over NWell, body from y = 1.77 to 2.27, for one whose body is on VDD |
| gate contacts | between y = 1.30 and 1.64 |
| NWell | y = 1.47 to 0.31 um above the VDD rail's edge |
| pSD | y = 1.47 to 0.16 um above the row's top edge, over PMOS active |
| taps | `bs_tap` every 69.12 um of row (a tap distance of 35 um, 72 sites), offset by half that in the next row, and at each end of a row |

## Cells

The sizes below are read from the committed LEF in `lef/` and from the kit's `sg13g2_stdcell.lef`. The kit's rows are taller than this template's, so compare areas rather than widths.

<!-- size table: written by python3 -m blocksynth.sizes (make views) from lef/ and the kit's LEF; do not edit -->
| cell | function | size (um) | area (um2) | kit cell | kit size (um) | kit area (um2) | area against the kit cell |
|---|---|---|---|---|---|---|---|
| `bs_buf_1` | X = A | 1.92 x 2.94 | 5.64 | `sg13g2_buf_1` | 1.92 x 3.78 | 7.26 | 78 % |
| `bs_fill_1` | row fill | 0.48 x 2.94 | 1.41 | `sg13g2_fill_1` | 0.48 x 3.78 | 1.81 | 78 % |
| `bs_inv_1` | Y = !A | 1.44 x 2.94 | 4.23 | `sg13g2_inv_1` | 1.44 x 3.78 | 5.44 | 78 % |
| `bs_tap` | well and substrate ties | 0.96 x 2.94 | 2.82 | none |  |  |  |
<!-- end of size table -->

| cell | devices | signoff checks passed (`.ci/run` on a fresh clone, 2026-12-23) |
|---|---|---|
| `bs_tap` | a substrate tie and a well tie, one contact each | drc, lvs, pex, lef, abutment, liberty, routed |
| `bs_fill_1` | none; rails, NWell and pSD only | drc, lvs, pex, lef, abutment, liberty, routed |
| `bs_inv_1` | NMOS 0.74/0.13 um, PMOS 0.89/0.13 um | drc, lvs, pex, lef, original, abutment, logic, liberty, arcs, routed |
| `bs_buf_1` | first stage NMOS 0.55/0.13 um and PMOS 0.74/0.13 um, second stage NMOS 0.74/0.13 um and PMOS 0.89/0.13 um | drc, lvs, pex, lef, original, abutment, logic, liberty, arcs, routed |

## Layout synthesis

A recipe names what the schematic cannot say: the function, the kit counterpart, the role, the footprint, the sites of a cell with no devices, and groups of device names that stay together. It holds no coordinate. `blocksynth/place.py` reads `cells/CELL.spice` and places the devices:

- Each device is split into fingers no wider than its row allows (0.86 um of NMOS, 0.89 um of PMOS), and never into fewer than its `ng`. A schematic states as `ng` the fingers its device is drawn with, because the kit's model takes `ng` as the finger count and narrow fingers carry less current for their width (design review F26); `place.unstated_folds` lists a device drawn in more fingers than its `ng`, and a test holds every library schematic to none. A PMOS finger stops where its gate's end cap keeps half of Gat.b from the VDD edge, because the row above is flipped about that edge and its end caps stand at the same height. pSD.i alone would allow 1.02 um. Where the width does not divide on the 0.005 um grid, the middle fingers are one grid step wider (2 um in three fingers is 0.665, 0.67 and 0.665 um).
- Each NMOS finger is paired with a PMOS finger on the same gate net, so that both sit in one column.
- A search orders both rows so that neighbours share a source or drain strip, with the fewest breaks. A quick pass that tries the cheapest move first sets a bound, and a second pass visits the schematic's devices in order and keeps the first order within that bound, so a rebuild is byte-equal.
- The recipe's groups are placed left to right, each ordered on its own. Devices that no group names come last.
- Every active of a row is aligned to the row's band-side edge. At a width step the wider active is cut back to Gat.d from the narrower gate, and the shared contacts stay inside the narrower active. A junction between two equal fingers on a net that nothing else touches gets no contact. Two fingers that the search lets share a strip get strips of their own where the other row's columns or the lane push them as far apart as a break would stand.
- A strip whose narrower active cannot hold a contact inside the row's contact zone gets a dogbone. That is every device narrower than 0.30 um (Cnt.a plus twice Cnt.c), such as the mux's weak paths. Its active runs on from the row's band-side edge towards the rail until one contact fits Cnt.c inside it, and it steps out Gat.d from the poly of the finger that it widens past, so the column beside a dogbone is 0.03 um wider.
- The gate-contact band (y = 1.30 to 1.64) holds one run of poly per gate net and one pad per run, at least 0.48 um apart. A VRFN or VRFP gate of a device narrow enough is contacted below or above its active and dropped onto its bias track with Via1. Each pad slides along its poly away from the columns where other nets cross the band or where a strip of a net with other strips must leave.
- Straight `rhigh` and `rppd` resistors lie along x in one of two lanes, and the resistor's body terminal picks the lane. A body on VSS puts it in the lower lane (body from y = 0.42 to 0.92 um), under PMOS columns or beyond the NMOS, where its SalBlock keeps Sal.d below the band's poly and its EXTBlock keeps EXTB.c below the PMOS pSD. A body on VDD puts it in the upper lane over the NWell (body from y = 1.77 to 2.27 um), where its EXTBlock keeps EXTB.c from the pSD that a flipped row above draws 0.16 um past the shared VDD edge. The upper lane lies only where no PMOS, well tie, band pad or NMOS poly that rises into the band stands within the clearances, and the p row's pSD is cut back EXTB.c around it. Each head carries one contact 0.2 um from the SalBlock (Rhi.d, Rppd.c), its Metal1 covers any track wire that would pass within M1.b, and the implants reach Rhi.c (Rppd.b) past the poly: pSD and an equal nSD for an `rhigh`, pSD alone for an `rppd`. Neighbours of one model abut their implants; an `rppd` beside an `rhigh` keeps pSD.b and EXTB.b, because over an `rhigh` pSD must equal nSD (Rhi.b). Each model's least width and length come from its own rules (Rhi.a and Rhi.f, Rppd.a and Rppd.e). A group's lower-lane resistors are laid before the next group's NMOS, and the upper lane is laid last, each resistor as near its nets as a free stretch allows.
- No cell draws pSD within 0.09 um of its VSS edge, so that a flipped row's lower-lane EXTBlock, 0.22 um above the shared edge, keeps EXTB.c. `bs_tap` keeps its substrate tie's pSD 0.155 um above the rail's centre.
- The cell takes the fewest sites that hold its actives, pads, resistors and ties.

A recipe of the SRMCML family carries its own ties, because signoff judges such a cell between two taps of its own row only. The placer stands one-contact tie columns in the row of their own kind: a P+ substrate tie with its own pSD in the NMOS row, joined to VSS on Metal1, and an N+ well tie in the PMOS row, where the row's pSD is cut around it, joined to VDD. A tie goes at a row's start, at a break between fingers or at its end, and clear of the lower lane's resistors. Where none of those reaches, it splits a strip that two fingers share on the row's own rail (VSS in the NMOS row, VDD in the PMOS row), so that each side keeps a contacted strip and the tie stands between; it never splits a strip of another net. The placer takes the fewest ties that bring every point of every active within LU.b (NMOS) or LU.a (PMOS) of a tie, both read from the rule table, and it stops with a message that names the device when a run of shared strips with no rail strip is too long for one tie.

`blocksynth/route.py` wires the strips, pads and resistor heads with a maze router on the Metal1 tracks, the Metal2 tracks and every strip and pad column, with Via1 between the two. A step is taken only where its wire and landings keep the rule table's spacing from every shape of another net, and Metal2 stays off every input pad so that a block router can drop a via onto it. A wire that meets a shape of its own net must lie within that shape's width or pass its whole length, and a path takes a second via only after a run long enough for V1.b and the metal's least area. A strip on VRFN or VRFP reaches its bias track by a Via1 drop. At the least width the synthesiser routes the content centred and at either side of the cell, each with the pads slid and with the pads at their fingers, and keeps the layout with the least Metal2, then the fewest vias. Where none routes it tries one to three more sites, then more room between the band's runs. `bs_buf_1` keeps only X on Metal2, in one vertical run at its strip column, and its own Metal2 is part of the X pin.

A recipe of the SRMCML family (`family="srmcml"`) also wires on Metal3, along all six tracks from 0.42 to 2.52 and vertically between them, so that a net can change track without a Via2 and Metal2 hop. Via2 reaches tracks 0.84, 1.26, 1.68 and 2.10 from Metal2 rows 0.85, 1.26, 1.68 and 2.09. Tracks 0.42 and 2.52 lie over the bias tracks, where no Metal2 can carry a Via2, so a wire reaches them only by a jog. Metal3 keeps half of Mn.b inside the cell's top and bottom edges, because a flipped row shares them, and a jog through a pin's access window is refused. Such a cell is routed by negotiation. In each round every net is routed again, and a wire may cross another net's wire at a price that grows by 1.3 each round, while a place where wires crossed gains a history cost. The rounds end when no wires cross, or fail after 40. In the same search each signal pin gets its access point, a node on track 1.26 or 1.68 where the block's Via1, Via2 and Via3 fit with the Metal2 grown along its vertical track and the Metal3 grown to 0.72 um along its track, or a point on a bias track where a Via2 fits. Every Metal3 shape of a cell goes under OBS in its LEF. Static cells keep Metal1 and Metal2, and their layouts are byte-equal to those drawn before Metal3 was added.

The router is built in stages: `Grid` holds the columns, rows and shapes and decides whether a step is legal, `Search` finds the cheapest path under the via rules, `Access` finds each pin's access point, `Negotiation` rips up and routes again the nets that cross, and `Mend` closes gaps and grows small pieces. The search keeps one state for a node once the run since the last via is as long as any via off that layer needs, and it drops a state when one already taken at the node cost no more, counting a possible bend, and allows every via that it allows. History is charged to a node and to the nodes of its column on rows less than a wire away, such as a Metal1 track and the Via1 row beside it. The search never steps straight back, which would lengthen a run without drawing metal, and a later path of a net starts from its earlier paths with the run that each stretch reached between vias, so that a via taken there finds metal of its least area. The price of crossing grows by 1.25 each round, for at most 100 rounds, and once ten or fewer nets cross, every step within 0.9 um of a crossing gains history too. `Mend` fills a gap between two boxes in line with the box between them, or else with one run over both. On a 185-site placement of `bs_mcml_mux2` one round of negotiation took about 12 s on one core, against about 57 s before these changes (2026-12-24, the same placement replayed with each router).

The placer stops with the file, the line and the cell for a model that is not a MOS device, an `rhigh` or an `rppd` of the kit, a resistor under its model's least width or length, a resistor that is bent or whose body is on a net other than VSS or VDD, a missing `.ends`, a port that no device touches, `m=`, two nets that differ only in case, a group that names a device the schematic lacks or names one twice, and a kit with no device list. It refuses a transmission gate (an NMOS and a PMOS across the same two nets), because it orders pull-up and pull-down networks only.

`make cells` (`python3 -m blocksynth.build`) prints a line per cell with its time. On 2026-12-23 on this machine each library cell was drawn in 0.2 s or less, and signoff's `drc` of the four cells together took 6 s, well under the minute that one cell may take.

### The SRMCML mux

`bs_mcml_mux2` has a recipe (`blocksynth/cells/mcml.py`) whose five groups run, from the left, the sleep driver with the bias switches, weak paths, kick dummies and the loadbias capacitor, stage 1's pull-down with its tail and tail resistor, stage 2's pull-down, and then both header slices with their loads, next to the load resistors. The four load resistors have their bodies on VDD and lie in the upper lane, and XRDS and the two tail resistors lie in the lower lane. With its four ties (two substrate and two well ties) the mux is placed in 195 sites (93.60 um). The single gate band sets that width. Every MOS finger of the mux is contacted in the band, because its tails and loads are gated by the cell's own `tailbias` and `loadbias` and are too wide for a contact at their outer ends, and the pad runs of different nets cannot overlap, so its pads run from 1.8 to 66.8 um. The upper lane may lie only where the band holds no pad, so the load resistors sit beyond it. The free run between the block's taps is 142 sites at a tap distance of 35 um, so the mux does not fit it (design review S7). A tap distance of 37 um (152 sites) would not hold it either; it needs the double-height cell of the plan, with two gate bands.

The width breakdown, from `python3 studies/mux_breakdown.py` at af275f0 (each finger's active and gate with 0.1 um either side, resistor bodies without heads, tie columns), is:

| half | MOS | resistors | ties | empty |
|---|---|---|---|---|
| lower (NMOS row and lower lane) | 80.9 sites | 33.3 sites (3 in the lower lane) | 1.2 sites (2) | 79.5 sites |
| upper (PMOS row and upper lane) | 57.3 sites | 40.8 sites (4 in the upper lane) | 1.2 sites (2) | 95.6 sites |

The mux does not route yet either. With the faster search, the jogs, the six Metal3 tracks and the router's present constants, a 193-site placement routed in 74 rounds at 75b7d9a (743 s on one core); on scratch runs its drawing was clean in signoff's `drc`, `lef`, `original`, `abutment` and `pex` at 5f4f9d3, but `lvs` showed that a well tie's cut took the upper-lane resistors' implant and that an internal net of folded devices lay on uncontacted strips (design review F16 and F17). With both fixed (af275f0) the mux takes 195 sites, and 100 rounds left 11 nets crossing (design review M1 gives the runs, all of 2026-12-24). `tests/test_mux_layout.py` places the mux, checks its lanes, ties and strips, and keeps its width and its routing (8 rounds) as listed misses, so the mux is not built by `make cells`, and its signoff items stay in `signoff/pending`. `studies/mux_route.py` places the groups in another order and negotiates, and lists where nets still cross.

### The bias cell

`bs_mcml_bias` has a recipe in `blocksynth/cells/mcml.py` whose four groups run, from the left, the reference slice (R_ref, its tail and the reference diode) under the compensation capacitor XMC, the replica of stage 2 with its resistors, the amplifier's tail bias and input pair, and then its output mirrors, the cascode and the sixteen output copies. The synthesiser places it from `cells/bs_mcml_bias.spice` as sized. Its six `rhigh` and the two 19.6 um `rppd` segments of R_ref have their bodies on VSS and lie in the lower lane. XMC, a 40/1 um PMOS, folds into 45 fingers of 0.89 um, which share VDD strips over about 62 um. No start, break or end of the PMOS row reaches the middle of XMC, so a well tie stands in a split VDD strip inside it. With four substrate and six well ties the cell is placed in 386 sites (185.28 um), against the architecture's estimate of about 130 um. That estimate had one lane and counted neither XMC nor the eight output copies on each mirror side. The width breakdown, from `python3 studies/mux_breakdown.py bs_mcml_bias` at ca8ad22, is:

| half | MOS | resistors | ties | empty |
|---|---|---|---|---|
| lower (NMOS row and lower lane) | 139.4 sites | 135.5 sites (8 in the lower lane) | 2.5 sites (4) | 108.6 sites |
| upper (PMOS row and upper lane) | 233.9 sites | 0.0 sites | 3.7 sites (6) | 148.3 sites |

The lower half's content alone is about 277 sites, so one row with one gate band cannot hold the cell in much under 280 sites. The cell is a block with its wells tied inside, so its width costs area but needs no free run between taps: 185.28 x 2.94 um is 545 um2, or 34.0 um2 for each of 16 muxes.

It routes on Metal1 to Metal3 by negotiation in 17 rounds, in 374 s on one core (a build on 2026-12-24 of the working tree that ca8ad22 committed). Without groups the placement takes 380 sites, and 46 rounds left 20 nets crossing before the run was stopped; with the recipe's groups the nets cross each other over shorter spans. `make cells` builds the cell with the library, and `lef/bs_mcml_bias.lef` is its abstract: CLASS BLOCK with no site, IREF an input on Metal1 and Metal2, VRFN and VRFP outputs on their Metal2 tracks over the full width. signoff judges it as a block (`row = false`): `drc` finds no violation, `lvs` matches 47 devices and 5 ports, `pex` finds 213 fF of wiring, and `lef` and `original` pass (2026-12-24, on the drawing built from the working tree that ca8ad22 committed). The kit's own KLayout LVS (`run_lvs.py --run_mode=deep`) matches the cell as well when it is given the schematic in the CDL form that its reader takes, with each `X` line of a MOS or resistor written as an `M` or `R` line (2026-12-25, on the drawing that `make` built at fee7838). Given `cells/bs_mcml_bias.spice` as it is, its reader keeps no circuit of the schematic, and it reports that the netlists do not match. It has no logic, so the `bias_loop` bench stands in for `logic` and `arcs`, and that bench now runs on the netlist that `signoff extract` writes from the layout, with the 16 muxes still on their schematic. Its Liberty and datasheet are described under "The bias cell's views" below. The test block places it in the middle of its last row, and signoff's `routed` check passes with it there (`doc/block.md`, "The bias cell in the block"). Its VRFN and VRFP have no load in the block until an SRMCML cell routes (`signoff/pending`).

### Placement test cases

The schematics in `tests/cases/place/` that `signoff/cases.toml` lists are drawn by `make cases` (`python3 -m blocksynth.cases`) and judged by `signoff run signoff/cases.toml --only drc,lvs`, which `make test` runs as well. The other schematics there (`long_gate`, `driven`, `widest`, `outer_same`, `outer_two`, `mos_caps`, `lane_pair`, `p_row`, `tie_unreached` and the refused inputs under `errors/`) serve the tests only, and `lane_pair` and `p_row` are the cells that `lane_rows` is composed of. `tests/test_place.py` checks their column order, shared strips, finger counts and pad slots.

| case | what it holds | sites | drawn in (`make cases` at 6e343cc, 2026-12-24) |
|---|---|---|---|
| `nand2` | a series NMOS stack, its internal junction without contact | 4 | 0.1 s |
| `nor2` | a series PMOS stack | 4 | 0.0 s |
| `diffpair` | an NMOS pair on a shared tail under two PMOS loads, one break | 11 | 11.6 s |
| `folded` | an inverter folded into three NMOS and three PMOS fingers | 5 | 0.1 s |
| `steps` | a narrow, wide, narrow chain in each row | 5 | 0.0 s |
| `stage2` | shaped like the mux's stage 2: six NMOS gates on six nets, two VRFP loads, a three-finger header | 22 | 53.1 s |
| `series_r` | an inverter whose pull-down reaches Y through a 3 um `rhigh` in the lower lane | 12 | 0.2 s |
| `two_lanes` | an inverter whose pull-down reaches Y through an `rhigh` on VSS in the lower lane and whose pull-up reaches it through an `rhigh` on VDD in the upper lane | 13 | 0.1 s |
| `pin_stack` | no devices: a block router's Via1, Via2 and Via3 on an input pad on track 1.26, between full-width bias tracks, in a 1.14 um gap of the cell's Metal3 | 8 | 0.0 s |
| `lane_rows` | `lane_pair` (a resistor in each lane) and a `bs_tap`, under a flipped row of `p_row` cells (four 0.89 um PMOS fingers each) and over a flipped row of `bs_tap` | three rows | 0.2 s |
| `via2_rows` | no devices: a Via2 on each Metal2 row, its landing beside another net's wire on the next track, between full-width bias tracks | 12 | 0.0 s |
| `metal3_jog` | no devices: two strips of one net walled apart on Metal1 and Metal2 and joined by a vertical Metal3 jog | 10 | 0.0 s |
| `dogbone` | a 0.15 um device with a long gate in each row, beside a wider device | 20 | 0.2 s |
| `dogbone_edge` | 0.30 and 0.295 um devices in each row | 4 | 0.1 s |
| `tie_inside` | an SRMCML-family case whose NMOS ends 19.9945 um from one substrate tie, which is all it gets | 44 | 0.0 s |
| `tie_past` | the same with its NMOS ending 20.0045 um away, so it gets two substrate ties | 46 | 0.1 s |
| `lane_tie` | `two_lanes` as an SRMCML-family case, whose well tie stands between its PMOS and its upper-lane resistor (drawn at 5f4f9d3) | 14 | 0.0 s |
| `folded_series` | a two-high NMOS stack of folded devices, whose internal net lies on five strips, each contacted (drawn at af275f0) | 12 | 1.1 s |
| `rppd_mixed` | an inverter whose pull-down reaches Y through a 3 um `rppd` and a 1 um `rhigh` in the lower lane, their implants kept pSD.b apart | 18 | 0.1 s |
| `rppd_upper` | an inverter whose pull-up reaches Y through a 3 um `rppd` on VDD in the upper lane | 13 | 0.1 s |
| `tie_split` | an SRMCML-family case with a 40/1 um PMOS capacitor on VDD, shaped like the bias cell's compensation, in 45 fingers over 62 um, and a 30/1 um NMOS capacitor on VSS under it; a well tie stands in a split VDD strip and a substrate tie in a split VSS strip | 136 | 0.3 s |

The first eighteen are clean in signoff's `drc` and `lvs` at af275f0, and `rppd_mixed`, `rppd_upper` and `tie_split` were clean in both on 2026-12-24 (drawn from the working tree after eec9239, a signoff configuration that listed only them and `lane_rows`). `diffpair` and `stage2` share no gate net between their rows, so their pad runs keep the rows apart, and they routed only after several tries, which is where their time goes. The machine was shared with other runs, so the times are a guide only.

`pin_stack` is drawn shape by shape by `blocksynth/stack_case.py` instead of being placed from its schematic, which has ports and no devices. `tests/test_pin_stack.py` checks its widths, spaces, via enclosures and least areas against the rule table. `via2_rows` and `metal3_jog` are drawn by `blocksynth/metal_cases.py`, and the jog is found by the router itself. `tests/test_metal_cases.py` checks their widths, spaces, least areas and via enclosures. `lane_rows` is composed by `blocksynth/lane_case.py` of cells that the synthesiser draws, placed flipped about the shared rails at multiples of each cell's own width and then flattened, and signoff judges it as a block (`row = false`).

### Pin access

In an SRMCML cell the full-width bias tracks keep Metal2 from leaving a pin, and every Metal3 shape is an OBS, so a block router reaches a signal pin with a stack of Via1, Via2 and Via3 on track 1.26 or 1.68. The stack's Metal3 grows to 0.72 um along the track for Mn.d and needs Mn.b to the cell's Metal3 at both ends, 1.14 um of free track in all. The stack's Metal2 landing must also keep Mn.b from every Metal2 shape of the cell that it does not touch, the pin's own included. A bias pin is reached by a Via2 on its own track. `python3 -m blocksynth.access LEF [MACRO]` reads a cell's LEF and prints the first access point of each signal pin, and it exits non-zero when a pin has none or when the LEF holds something that it cannot read.

### Two versions of the inverter

`bs_inv_1` was drawn twice and compared with the kit's `sg13g2_inv_1` at the kit's table point of 0.0186 ns and 0.001 pF in the typical libraries (`studies/inv_1_compare.md`, `python3 studies/inv_1_compare.py`, 2026-12-23).

| version | sites | area (um2) | worst delay (ns) | area x worst delay against the kit |
|---|---|---|---|---|
| NMOS 0.74 um, PMOS 0.89 um (kept) | 3 | 4.23 | 0.0209 | 0.79 |
| the kit's widths, PMOS 1.12 um as two fingers of 0.56 um | 4 | 5.64 | 0.0186 | 0.94 |
| `sg13g2_inv_1` | 3 | 5.44 | 0.0206 | 1.00 |

The kit-width version does not fit in three sites: its two fingers need 1.56 um. Its 33 % more area buys only 11 % less worst delay, so the library keeps the narrower PMOS.

## SRMCML circuits

`cells/bs_mcml_mux2.spice` and `cells/bs_mcml_bias.spice` are sized on their schematics, and `studies/mcml_sizing.md` gives the sizes and the figures at tt, ss and ff. The ports are:

| cell | port | kind |
|---|---|---|
| `bs_mcml_mux2` | D0, D1, S | SRMCML inputs, a 1 at the driving cell's virtual rail and a 0 about 0.4 V below it; full CMOS levels are legal too |
| `bs_mcml_mux2` | ACTIVE | CMOS input; 1 wakes the cell, 0 turns its header slices off and opens its bias switches |
| `bs_mcml_mux2` | Z, ZN | SRMCML outputs, Z = S ? D1 : D0 and ZN = !Z, both released low while ACTIVE = 0 |
| both | VRFN, VRFP | bias nets from one `bs_mcml_bias` |
| `bs_mcml_bias` | IREF | 20 uA into the cell, which sits at about 0.92 V at ss |

One bias cell serves at most 32 SRMCML tails (16 muxes) and 0.5 pF of wire on each of VRFN and VRFP. bs_mcml_mux2 has no timing yet, and at its present sizing it does not reach the stated swing when its select input toggles at GHz rates. Keep the VDD and VSS of every mux within 15 mV of the bias cell's rails.

The four benches under `benches/` are `[[bench]]` entries of `signoff/blocksynth.toml`: `swing`, `neighbour`, `header` and `bias_loop`. `python3 -m blocksynth.figures` reads each run's log and waveforms and prints the figures. `benches/decks.py` writes `swing.sp`, `neighbour.sp` and `bias_loop.sp`, and a test fails when a committed deck differs from its output. While a cell has no layout, run a bench on the schematics with

    signoff sim signoff/blocksynth.toml swing --schematic

`make test` runs them too, inside `signoff run`, and each row stays in `signoff/pending` until the extracted cells meet it. `python3 studies/bias_loop_ac.py` checks the bias loop's phase margin a second way, with the loop opened at the replica load, and prints the loop's error and the amplifier's offset. The benches are the slowest part of `make test`. On 2026-12-23 a fresh-clone `.ci/run` at e36d94b under `taskset` on 2 cores took 19.7 minutes, of which signoff's spec check took 16.6 minutes. The neighbour bench then grew to three fixtures and moved to `reltol` 1e-4, and with its 15 neighbour instances a corner of the deck took 12 to 17 minutes on one core (`studies/mcml_sizing.md`, "Load resistors on VDD"). Each fixture now holds one neighbour instance, and F elements draw 14 times its VRFN and VRFP currents from the bias nets. At ss this gives every figure of the 15 instances within 0.001 mV (`python3 studies/neighbour_lumped.py`, `studies/mcml_sizing.md`, "Lumped neighbours"), and a corner takes about 1.5 minutes on one core.

At fee7838 on 2026-12-24, a fresh-clone `.ci/run` with an empty HOME under `taskset -c 0,1` (2 cores) took 42.6 minutes (2553 s) and ended with rc 0: `make` took 8.6 minutes (517 s) and `make test` the rest, with 750 tests passed and 3 listed misses. signoff's spec check took 25.8 minutes (1548 s), `logic` 449 s and `arcs` 449 s, as its `report.json` gives them; the spec check printed `OPEN spec 6 of 23 items passed`, with every row that has a bench met on the schematics except the three misses that `signoff/pending` lists. For its first 26 minutes the machine's other six cores ran the same head's `.ci/run` under `taskset -c 2-7`, which took 26.0 minutes (1558 s, spec check 609 s) and ended with rc 0; two studies then ran on four of them. So `.ci/run` on 2 cores ends within the hour that CI may take, with 17 minutes to spare. Before the `bias_loop` deck was lumped (2f889dc), the spec check alone took 35.9 minutes (2153 s) on 2 cores.

The committed decks hold these elements outside their `.control` blocks (ae03650):

| deck | bias cells | muxes | sources | capacitors | devices in the cells |
|---|---|---|---|---|---|
| `swing.sp` | 1 | 12 | 16 (15 V, 1 I) | 0 | 443 |
| `neighbour.sp` | 3 | 6 | 34 (19 V, 3 I, 6 B, 6 F) | 9 | 339 |
| `header.sp` | 1 | 1 | 4 (3 V, 1 I) | 0 | 80 |
| `bias_loop.sp` | 3 | 4 | 24 (11 V, 5 I, 8 F) | 4 | 273 |

A mux holds 33 devices (26 MOS and 7 resistors) and a bias cell 47 (39 MOS and 8 resistors). With its 15 neighbour instances the neighbour deck held 48 muxes, 22 sources and 1725 devices, and with its 16 muxes on each of two bias cells the `bias_loop` deck held 32 muxes, 8 sources and 1197 devices.

## Test block

`make block` places and routes `bs_block`, a netlist that uses every logic cell and the bias cell, with OpenROAD-flow-scripts on the platform in `block/platform/`. The flow adds the taps and fill. signoff's `routed` check runs the kit's DRC and LVS on the result. `doc/block.md` describes the platform and the nets that are never buffered, and gives the block's figures.

## Timing and power views

`make` extracts each cell with `signoff extract` and simulates exactly that netlist with ngspice at the three corners of the locked limits. It writes `build/lib/blocksynth_typ_1p20V_25C.lib`, `blocksynth_slow_1p08V_125C.lib` and `blocksynth_fast_1p32V_m40C.lib`, then `build/verilog/CELL.v` with specify delays taken from the typical tables. Each ngspice run has one thread and its own folder under `build/char/`, and a pool of `JOBS` workers (default `nproc`) shares the cores. A run that fails or prints a figure that cannot be read stops the build and names the cell, corner and arc.

| item | value |
|---|---|
| delay thresholds | 50 % of VDD at input and output |
| transition thresholds | 20 % and 80 % of VDD, `slew_derate_from_library` 1 |
| driver | a straight ramp that takes the transition divided by 0.6 from rail to rail, written in each library as `normalized_driver_waveform` |
| input transition index | 0.01, 0.04, 0.15, 0.5 and 1.5 ns |
| load index | 0.001, 0.005, 0.02, 0.06 and 0.15 pF |
| rise_power | energy drawn from VDD over the edge, less C_load VDD^2 |
| fall_power | energy drawn from VDD over the edge |
| leakage | power of every source at the operating point of each input state, so the inputs' gate leakage is counted |
| pin capacitance | charge over swing of a 0.01 ns edge, with the other inputs at the state of the pin's first arc |

Leakage is taken out of both energies. Two operating points give the VDD current of the states before and after the edge, which is counted up to and after the input's 50 % crossing.

Characterising the four cells at three corners takes 30 ngspice runs. On 2026-12-22 on this machine, `python3 -m blocksynth.characterise --jobs 2` under `taskset -c 0,1` (2 cores) took 36.7 s, and `make views` with 8 workers on 8 cores characterised them in 14.9 s. The budget for the whole library at three corners is 15 minutes on 2 cores.

### The bias cell's views

`make` also runs `python3 -m blocksynth.bias`, which simulates the extracted `bs_mcml_bias` at its full load at each corner and writes `build/char/bias.json`. The load is the one that design review R3 sets: 0.5 pF of wire on each of VRFN and VRFP and 16 awake muxes (32 tails), with data at the weakest stated levels (a 1 at VDD - 0.03 V, a 0 at VDD - 0.35 V). The muxes are their schematic, `cells/bs_mcml_mux2.spice`, because the mux has no extracted netlist yet. IREF takes 20 uA from a supply of its own, so the VDD current is the cell's alone. Each corner takes two ngspice runs:

| figure | how it is found |
|---|---|
| VRFN, VRFP and IREF voltages, VDD current | operating point at the full load |
| load pin capacitance of VRFN and VRFP | four more muxes, one for each pin awake and asleep, whose bias pins copy the bias nets through a voltage-controlled source and a series source with the AC stimulus; the imaginary part of that source's current at 1 MHz, over 2 pi f |
| `max_capacitance` of VRFN and VRFP | 0.5 pF plus 16 times the larger of the two states' pin capacitance |
| IREF capacitance | an AC current into IREF at 1 MHz: the imaginary part of the admittance over 2 pi f. XRN joins IREF to VRFN, so this is mostly VRFN's load |
| `cell_leakage_power` | VDD times the VDD current, IREF's own power left out |

`python3 -m blocksynth.liberty` writes them into `build/lib/bs_mcml_bias_typ_1p20V_25C.lib`, `bs_mcml_bias_slow_1p08V_125C.lib` and `bs_mcml_bias_fast_1p32V_m40C.lib`, one library a corner with only this cell. The cell has no timing, so these libraries carry no delay thresholds, driver waveform or table templates, and they define attributes of their own (`bias_voltage` and `load_pin_capacitance` on VRFN and VRFP, `supply_current`, `iref_current`, `iref_voltage`, `load_wire_capacitance` and `load_muxes` on the cell) that the static cells' libraries lack. That is why the cell has files of its own; `signoff/blocksynth.toml` lists both libraries at each corner. The cell is marked `dont_touch` and `dont_use`, IREF is an input with a capacitance, and VRFN and VRFP are outputs. signoff's `liberty` check passed for `bs_mcml_bias` at tt, ss and ff (`signoff run signoff/blocksynth.toml --only liberty` on 2026-12-24, on the working tree before these files were committed); its logic and arcs are judged by the `bias_loop` bench instead. `doc/datasheets/bs_mcml_bias.md` gives the figures, the load and the width breakdown.

On 2026-12-24 on this machine, `python3 -m blocksynth.bias --jobs 2 --force` under `taskset -c 6,7` (2 cores, with a CI run on the other cores) took 22.0 s for its six runs.

## Hand checks

signoff simulates the tables again, and `make handcheck` checks the libraries against figures found another way: the input capacitance and one internal energy at the typical corner, and every leakage state at every corner. The factor in each band is tight enough that a doubled or halved figure, or the rise and fall energies exchanged, falls outside it, which `tests/test_handcheck.py` shows.

| figure of `bs_inv_1` | library | found another way | ratio | band | method |
|---|---|---|---|---|---|
| A capacitance | 2.842 fF | 3.51 fF | 0.810 | 0.67 to 1.5 | gate area times the kit's oxide capacitance (toxo of 2.2404 nm and 1.9704 nm) |
| Y rise internal energy at 0.15 ns and 0.02 pF | 3.489 fJ | 3.486 fJ | 1.001 | 0.9 to 1.1 | VDD charge of a pulse edge in a second deck, less C_load VDD^2 |
| leakage at tt when !A | 33.34 pW | 33.34 pW | 1.000 | 0.98 to 1.02 | operating point, power of every source |
| leakage at tt when A | 69.32 pW | 69.32 pW | 1.000 | 0.98 to 1.02 | operating point, power of every source |
| leakage at ss when !A | 130.7 pW | 130.7 pW | 1.000 | 0.98 to 1.02 | operating point, power of every source |
| leakage at ss when A | 379.1 pW | 379.1 pW | 1.000 | 0.98 to 1.02 | operating point, power of every source |
| leakage at ff when !A | 52.29 pW | 52.29 pW | 1.000 | 0.98 to 1.02 | operating point, power of every source |
| leakage at ff when A | 147.3 pW | 147.3 pW | 1.000 | 0.98 to 1.02 | operating point, power of every source |

These figures come from `make handcheck` on 2026-12-23. The gate capacitance by hand leaves out the overlap and Miller charge and counts the whole gate area as oxide capacitance over the whole swing, so a ratio under 1 is expected.

`make handcheck` checks the bias cell's typical library too. Its VRFN and VRFP voltages come from a second deck with the extracted cell alone, since the load's gates draw no current. Its load pin capacitance comes from the charge that a 10 mV step of VRFN or VRFP, over 1 ns and held for 290 ns, puts into one mux schematic, awake and asleep, with the other bias pin held at its library voltage; the larger state is compared, as the library takes it. The supply current and IREF's capacitance are compared with hand sums.

| figure of `bs_mcml_bias` | library | found another way | ratio | band | method |
|---|---|---|---|---|---|
| VDD current | 101.3 uA | 127.5 uA | 0.794 | 0.67 to 1.5 | copies of IREF by W/L with every mirror saturated: XMTR, XMTF and XMB1 20 uA each, XMB3 and the amplifier's tail 10 uA each, XMB5 2.5 uA, XMA7 5 uA and eight output copies 40 uA |
| IREF capacitance | 1.330 pF | 1.589 pF | 0.837 | 0.67 to 1.5 | VRFN's load through XRN: 0.5 pF of wire, 16 muxes at the library's VRFN pin capacitance, and the gate area of XMD, XMTR, XMTF and XMB1 times the oxide capacitance |
| VRFN | 0.8735 V | 0.8736 V | 1.000 | 0.98 to 1.02 | operating point of the extracted cell with IREF and no load |
| VRFP | 0.1768 V | 0.1767 V | 1.001 | 0.98 to 1.02 | the same operating point |
| VRFN load pin capacitance | 60.36 fF | 62.65 fF | 0.963 | 0.9 to 1.1 | charge over a 10 mV step into a mux schematic |
| VRFP load pin capacitance | 100.9 fF | 101.9 fF | 0.991 | 0.9 to 1.1 | charge over a 10 mV step into a mux schematic |

These figures come from `python3 -m blocksynth.handcheck` on 2026-12-24, against the libraries that this change commits. The hand sum of the supply current assumes every mirror in saturation. XMB1 is not: XMB2's diode drop leaves it little drain voltage, and the drop across its source resistor, against that of XMD's, shows that it carries 14.3 uA, not 20 uA (an operating point of the cell alone at tt). Scaling the XMB1 branch and all that copies it by that 0.716 gives 102.7 uA, near the simulated 101.3 uA (design review F27). `tests/test_handcheck.py` shows that each figure doubled or halved, and VRFN and VRFP exchanged, falls outside its band.
