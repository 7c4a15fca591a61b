# SRMCML sizing

This study sizes `bs_mcml_mux2` and `bs_mcml_bias` on their schematics (`cells/bs_mcml_mux2.spice`, `cells/bs_mcml_bias.spice`) and gives the figures that justify the sizes at tt, ss and ff. Neither cell has a layout yet, so every figure here is a schematic figure, and signoff keeps each row open until the extracted cells pass it.

Unless a figure names another run, the swing, header and bias_loop figures come from one run on 2026-12-24 at commit 197b6cf, which you can repeat with

    signoff run signoff/blocksynth.toml --only spec -j 2

and the neighbour figures from `signoff sim signoff/blocksynth.toml neighbour --schematic --samples 0` at commit 0d79417 on the same day, whose deck differs from 197b6cf's only by the IREF wire of each fixture. Both leave their decks, logs and `spec/values.csv` under `build/`. The corners are those of the locked limits: tt at 1.20 V and 25 C, ss at 1.08 V and 125 C with resistors and capacitors at wcs, and ff at 1.32 V and -40 C at bcs.

## The gate

Each stage follows the single-rail gate of "Modeling and Sizing of Power-Gating Single-Rail MOS Current Mode Logic" (section 2): two PMOS loads on VRFP, an NMOS pull-down network on the NOR side, one feedback NMOS on the OR side whose gate is the NOR node, and a tail on VRFN, all under a header slice of their own. Stage 1 buffers S into `st` and `sn`. In stage 2, ZN falls for (S . D1) + (!S . D0), with the select device at the bottom of each series pair. Z is the OR node of stage 2. An in-cell inverter drives both header slices from ACTIVE, which is a CMOS pin.

Seven changes against the starting point of the architecture were needed to meet the swing band, the sensitivity row and the neighbour rows. "Designs tried", "Sensitivity" and "Sleep state" below explain why.

1. Every load is a PMOS on VRFP in series with an rhigh resistor of about 17 kOhm, which carries most of the swing. The PMOS then trims only the corner spread, deep in its linear region.
2. Every tail, the bias diode among them, is an NMOS of 2/1 um with an rhigh resistor of about 14 kOhm in its source.
3. The feedback device of stage 2 sits on a second NMOS whose gate is the stage's virtual rail, so that the Z path loads the tail like the two data pairs do. The upper devices of each stage-2 stack are 4 um wide.
4. Each cell has its own bias nodes `loadbias` and `tailbias` behind switches that open while ACTIVE = 0. `loadbias` carries a 5/1 um PMOS capacitor to VDD.
5. Two dummy devices cancel the charge that sleep entry takes from the bias nodes, and two weak devices always join the nodes to VRFP and VRFN, so a sleeping cell holds the right levels from power-up and through a sleep of any length.
6. The amplifier of the bias cell is a current-mirror amplifier whose input pair runs from its own low-voltage tail bias, with eight output copies of each mirror side.
7. The NMOS mirror diode of the amplifier sits under a cascode whose gate follows VRFP, so that the diode's drain runs near the output copies' drain voltage.

## Device sizes

All transistors are `sg13_lv_nmos` or `sg13_lv_pmos`. Resistors are the kit's `rhigh` and `rppd`, 0.5 um wide.

| cell | device | W/L (um) | role |
|---|---|---|---|
| mux | XMNA, XMPA | 0.5/0.13, 0.89/0.13 | ACTIVE inverter, drives `sleep` |
| mux | XMH1, XMH2 | 2.67/0.13 in 3 fingers | one header slice per tail |
| mux | XML1N, XML1T, XML2N, XML2Z | 1.1/0.3 | loads on `loadbias` |
| mux | XRL1N, XRL1T, XRL2N, XRL2Z | rhigh, l = 4.9 | series part of each load |
| mux | XMN1, XMF1 | 1/0.13 | stage-1 input and feedback |
| mux | XMD1, XMD0 | 4/0.13 in 2 fingers | stage-2 data devices |
| mux | XMS1, XMS0 | 2/0.13 | stage-2 select devices |
| mux | XMF2, XMG2 | 4/0.13 in 2 fingers, 2/0.13 | stage-2 feedback and its series device |
| mux | XMT1, XMT2 | 2/1 | tails on `tailbias` |
| mux | XRT1, XRT2 | rhigh, l = 5 | tail degeneration |
| mux | XMSP, XMSN | 0.5/0.13 | bias switches (NMOS on ACTIVE, PMOS on `sleep`) |
| mux | XMWP, XMWN | 0.15/8 NMOS (gate VDD), 0.15/4 PMOS (gate VSS) | weak paths from `loadbias` to VRFP and from `tailbias` to VRFN |
| mux | XMCP | 5/1 | local capacitor on `loadbias` |
| mux | XMDP, XMDN | 3.6/0.3 PMOS, 2/0.9 NMOS | dummies on `loadbias` and `tailbias`, source and drain on `sleepd` |
| mux | XRDS, XMDF | rhigh l = 6, 0.5/0.13 | delay `sleepd` behind `sleep`, and pull it down as soon as ACTIVE rises |
| bias | XMD, XRD, XRN | 2/1, rhigh l = 5, rhigh l = 0.96 | degenerated diode for IREF, and the resistor that parts IREF from VRFN |
| bias | XMHR, XMLR, XRLR, XMUR, XMSR, XMTR, XRTR | as the mux | replica of the stage-2 conducting path, data and select gates on the replica's virtual rail |
| bias | XMHF, XRF1, XRF2, XMTF, XRTF | header, 2 x rppd l = 19.6, tail | reference level, IREF x R_ref |
| bias | XMB1, XRB1, XMB2, XMB3, XMB4, XMTA | 2/1, rhigh l = 5, 1/1, 0.5/1, 2/1, 2/1 | 10 uA tail for the input pair |
| bias | XMA1, XMA2 | 4/0.5 | input pair |
| bias | XMA3, XMA4, XMA7, XMO1, XMO2, XMO5, XMO6, XMO9, XMO10, XMO13, XMO14 | 1/1 | PMOS mirrors, eight output copies |
| bias | XMA8, XMO3, XMO4, XMO7, XMO8, XMO11, XMO12, XMO15, XMO16 | 2/0.5 | NMOS mirror, eight output copies |
| bias | XMA9, XMS1, XMB5 | 2/0.5 NMOS, 4/0.5 PMOS, 0.5/4 PMOS | cascode on the mirror diode, and the follower of VRFP that sets its gate |
| bias | XMC | 40/1 | compensation capacitor from VRFP to VDD, about 0.6 pF |

The placer puts the mux in 180 sites (86.4 um), against 121 sites (58.08 um) before these changes. The kick dummies, the weak paths and XRDS take about 57 sites of that, and the wider stage-2 devices and longer resistors the rest. The bias cell has no layout yet. Its width was estimated at about 130 um before the changes, which add about 16 um of NMOS width (four output copies, the cascode and the wider replica device) and 9.3 um of resistor length to its lower half.

## Figures

| figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| `swing.dv_min_v`, all five rail-offset copies (V) | 0.32 at least | 0.394 | 0.418 | 0.349 | met |
| `swing.dv_max_v`, all five copies (V) | 0.48 at most | 0.425 | 0.470 | 0.381 | met |
| swing of the copy on the bias cell's rails (V) | | 0.408 to 0.412 | 0.437 to 0.450 | 0.364 to 0.366 | |
| `swing.sensitivity` (V/V) | 1.5 at most | 0.95 | 1.38 | 1.02 | met |
| VRFP (V) | | 0.136 | 0.209 | 0.331 | |
| VRFN (V) | | 0.867 | 0.914 | 0.773 | |
| `header.drop_mv` (mV) | 30 at most | 13.8 | 17.7 | 9.4 | met |
| `bias_loop.phase_margin_deg`, no load (deg) | 45 at least | 74.3 | 48.7 | 74.1 | met |
| `bias_loop.phase_margin_deg`, full load (deg) | 45 at least | 76.3 | 76.3 | 76.3 | met (no overshoot) |
| `bias_loop.settle_ns`, worst case (ns) | 200 at most | 218.9 | 229.4 | 157.5 | missed at tt and ss |
| `neighbour.dv_min_v`, every case (V) | 0.32 at least | 0.384 | 0.422 | 0.344 | met |
| `neighbour.dv_max_v`, every case (V) | 0.48 at most | 0.443 | 0.450 | 0.407 | met |
| `neighbour`, case `sleep` (V) | | 0.384 to 0.443 | 0.424 to 0.450 | 0.344 to 0.406 | |
| `neighbour`, case `steady` (V) | | 0.402 to 0.442 | 0.422 to 0.450 | 0.361 to 0.405 | |
| `neighbour`, case `powerup` (V) | | 0.402 to 0.442 | 0.423 to 0.450 | 0.361 to 0.407 | |

The settling miss is new in this pass. On the kept loads, tails and amplifier the loop settled in 172.3 ns at tt before the sleep state was added (`signoff sim ... bias_loop` of aaee64b), and the tail dummies then added about 1.8 um2 of inverted gate per mux on VRFN, which slows VRFN at the full load, and VRFP follows it. With XMDN at half its width the settling was 206.8 ns at tt and the awake mux reached 0.478 V at tt in the neighbour bench, and with no tail dummy the settling was 194.9 ns but the awake mux reached 0.508 V (runs at tt and ss in scratch copies on 2026-12-24, not kept). No tail dummy size meets both rows, so the kept design holds the neighbour rows and misses `bias_settle`. A faster VRFN driver in the bias cell is the lever, and it is not built yet.

The swing bench drives each mux from two muxes at the weakest stated levels (1 = VDD - 0.03 V, 0 = VDD - 0.35 V) and loads it with a third. It runs five copies at once: one on the bias cell's rails, and four with their VDD and VSS moved by 15 mV in each combination. `sensitivity` is the largest change of an output's mean swing against the copy on the bias cell's rails, per volt of offset. The miss at ss comes from the copy with both rails 15 mV low, where the tail sees 15 mV more gate voltage and the load 15 mV less: its swing is 0.486 to 0.495 V.

The phase margin comes from the overshoot of VRFP after a 0.2 uA step into the reference node, read as a second-order loop. No overshoot reads as 76.3 degrees, which is a lower bound. The loop-gain check below compares it with a second simulation. The full load is 16 awake muxes (32 tails) with 0.5 pF of wire on each of VRFN and VRFP, and that case does not overshoot at any corner. Settling is timed from power-up and, in a third case, from IREF arriving 300 ns after the supply, both at the full load. It is limited by the slew of the output stage into the full load and by VRFN's own settling, which is why the output stage has eight copies.

The neighbour bench runs one awake mux at the full load in each of three fixtures (section "Sleep state") and samples its swing in every 2 ns bit around each wake. Its largest time step is 10 ns, so that the 100 us sleep runs in large steps. Each fixture holds one neighbour instance that stands for 15 (section "Lumped neighbours"), and a corner takes about 1.5 minutes on one core.

### Load resistors on VDD

The four load resistors (XRL1N, XRL1T, XRL2N and XRL2Z) have their body on VDD, so that they can lie in the upper resistor lane over the NWell. The rhigh model joins its body only through the resistor's capacitance and its depletion terms, and the kit sets the depletion factor near zero (`dfinf` of 1e-4), so the figures should not move. They were run again on the schematics after the change, with each neighbour figure's change against the table under Figures in parentheses:

| figure | tt | ss | ff |
|---|---|---|---|
| `swing.dv_min_v` (V) | 0.394 | 0.418 | 0.349 |
| `swing.dv_max_v` (V) | 0.425 | 0.470 | 0.381 |
| `swing.sensitivity` (V/V) | 0.95 | 1.38 | 1.02 |
| `neighbour.dv_min_v` (V) | 0.387 (+2.7 mV) | 0.421 (-0.7 mV) | 0.345 (+0.7 mV) |
| `neighbour.dv_max_v` (V) | 0.441 (-2.2 mV) | 0.446 (-4.1 mV) | 0.408 (+0.7 mV) |

Every swing figure equals the one under Figures to the millivolt, and the least swing over the 30 mismatch samples is 0.361 V (sample 24) as before. The swing figures come from `signoff sim signoff/blocksynth.toml swing --schematic` at commit 28cbe4c.

With the bodies on VDD the neighbour bench stopped with "timestep too small" at the power-up fixture's IREF node, 24 ns into the run at tt and at ss, although the shunt and the IREF wire were in place. The neighbour deck therefore runs at `reltol` 1e-4 (commit 193e527), and its figures come from `signoff sim signoff/blocksynth.toml neighbour --schematic --corner C`, one corner a run, at that commit. With its 15 neighbour instances a corner then took 12 to 17 minutes on one core. The neighbour changes in the table are those of the tighter tolerance, not of the bodies: the previous schematics (commit 0954f62) with the new deck gave the same figures within 0.2 mV, 0.387 and 0.441 V at tt and 0.421 and 0.446 V at ss, and the ff run with the bodies on VDD and the previous deck gave 0.344 and 0.407 V.

## Loop gain

`python3 studies/bias_loop_ac.py` opens the loop at the gate of the replica load, keeps it closed at DC through an inductor, and runs an AC analysis of the loop gain on the schematic, with no load and with the full load. It also prints the loop's error and the amplifier's offset (section "Second pass: the loop's error"). On 2026-12-23, at commit aaee64b, which has the kept bias cell and the kept mux without its sleep state, it gave:

| corner | load | loop gain at 1 kHz (dB) | crossover (MHz) | phase margin (deg) | V(rl) - V(ref) (mV) |
|---|---|---|---|---|---|
| tt | no | 10.2 | 16.4 | 93.3 | -7.63 |
| tt | full | 10.2 | 4.6 | 103.6 | -7.64 |
| ss | no | 21.1 | 38.5 | 52.4 | -3.74 |
| ss | full | 21.1 | 12.0 | 79.7 | -3.75 |
| ff | no | 10.3 | 23.1 | 91.7 | +0.25 |
| ff | full | 10.3 | 6.7 | 102.6 | +0.24 |

The sleep state adds only capacitance on the bias nets, so the no-load rows and the errors hold for the kept cells. The full-load rows were not repeated with it. The bench's no-load reading (48.7 degrees at ss) lies 3.7 degrees below the open-loop figure, so it errs on the safe side. The loop gain is lower at tt and ff than at ss, because the loads' PMOS carries only a small share of the swing there and VRFP sits low (0.136 V at tt), where the output copies are deep in their linear region.

## Mismatch

The `mcml_swing_mismatch` row draws 30 mismatch samples at tt. The least `dv_min_v` over the samples is 0.361 V (sample 24), against 0.32 V. Over the 30 samples, `dv_min_v` has a mean of 0.391 V and a standard deviation of 16.8 mV. The rhigh resistors are the likely main cause, because the kit gives rhigh a relative mismatch of 5 % against 1.5 % for rppd, and they carry most of the load and of the tail's source voltage. This was not separated by a run of its own, nor was the mismatch of the shorter 0.3 um loads.

## Hand check

The loop sets ΔV = IREF x R_ref. From the kit's rppd sheet resistance (260 ohm per square at typ, 286 at wcs, 234 at bcs, `cornerRES.lib`), the effective width w + 0.006 um and an end resistance of 35 ohm um / w at each end of both segments:

| corner | R_ref by hand | IREF x R_ref | swing of the copy on the bias cell's rails | ratio |
|---|---|---|---|---|
| tt | 20.42 kOhm | 0.408 V | 0.408 to 0.412 V | 1.000 to 1.009 |
| ss | 22.44 kOhm | 0.449 V | 0.437 to 0.450 V | 0.974 to 1.002 |
| ff | 18.41 kOhm | 0.368 V | 0.364 to 0.366 V | 0.989 to 0.995 |

A factor of 2 in R_D, or a bench that read the wrong edge, would land far outside this agreement. The range at ss is the spread between Z and ZN of the copy on the bias cell's rails (12.4 mV). The loop's error of the first pass (8.8 mV at tt and 14.3 mV at ss) is now 7.6 and 3.7 mV.

## Designs tried

The first four rows are exploratory DC operating points of the mux with the replica loop closed by an ideal amplifier, on 2026-12-22, in scratch decks that are not kept in the repository. They swept the offset copies as the swing bench does, and they only chose the direction of each change. The last three rows are runs of the committed swing and bias_loop benches on 2026-12-22 and 2026-12-23 with the change applied to the schematics, which were then put back.

| design | swing over the offset copies (V) | sensitivity | why it was left |
|---|---|---|---|
| plain PMOS loads 1/0.5, tails 1/1 with no degeneration, as in the architecture | tt 0.140 to 0.846; at ff the copy with both rails low stopped switching | up to 20 | each load works near saturation, where its incremental resistance is about twice its mean resistance, and a 15 mV VSS offset moved a 1/1 tail's current by 8.5 % at tt |
| PMOS 1/0.5 with a 12 kOhm rppd in series | tt 0.366 to 0.464 | about 3 | the tail's sensitivity to VSS remained, and 23 um of rppd per load does not suit a compact cell |
| as above, with 8 kOhm rppd tail degeneration | tt 0.375 to 0.429, ss 0.403 to 0.514 | about 1.6 at tt | Z and ZN differed by 60 mV at ss, because the feedback device alone leaves the tail more drain voltage than a data pair |
| rhigh in series and as degeneration, feedback device on a series device | tt 0.368 to 0.408, ss 0.394 to 0.441, ff 0.333 to 0.383 | 1.3 to 1.7 | kept; then tuned to the sizes above with the real amplifier |
| tails 4/2 with 14 kOhm degeneration (committed benches) | ss up to 0.496 | ss 2.17 | VRFN carries twice the gate area, so full-load settling grew to 325 ns at ss |
| stage-2 pairs 4/0.13 (committed benches) | ss up to 0.520 | ss 2.01 | the ss swing rose further, which was not analysed |
| NMOS mirror and output copies 4/1 in the bias amplifier (committed benches) | ss up to 0.489 | ss 2.20 | still a miss, and full-load settling at ss grew to 196.6 ns against 200 ns, with the no-load phase margin at 48.8 degrees |

Near the edge of its linear region a PMOS load multiplies any offset of its source-gate voltage, as design review row B1 expected. With the series resistor the PMOS carries less than half of the swing and works deep in its linear region, and the VDD part of the sensitivity falls to about 0.3. What remains is the VSS part, 1.1 to 1.4 in the exploratory runs: VRFN is sent as a voltage, so 15 mV of VSS offset moves every tail's current by the gate-source change over the tail's effective overdrive. More degeneration needs more drain voltage, which the ss corner does not have (the stage-2 tail node sits at 0.37 V there).

### Second pass: the sensitivity

The first pass left the sensitivity at 1.62 (tt), 2.29 (ss) and 1.64 (ff). The offset copies split it into its two parts. At tt the copy with both rails 15 mV high moved the swing by -23 mV and the copy with VDD high and VSS low by +12 mV, so the VDD part was about -0.37 V/V and the VSS part about -1.17 V/V. The worst copy adds both, so their sizes must sum to 1.5 or less. Each row below is a run of the committed swing bench on changed schematics, with every tail copy of the bias cell changed alike.

| design | sensitivity tt / ss / ff (V/V) | `dv_max_v` tt / ss / ff (V) | run folder (not kept) | why it was left |
|---|---|---|---|---|
| wide tails 10/1 in weak inversion with 4.5 um of rhigh | 1.69 / 2.19 / 1.66 | 0.445 / 0.516 / 0.396 | `build/w10l1r45` | at 125 C the tail still needs 0.20 V of drain voltage, so little headroom is freed for the resistor |
| stage-2 pairs 4/0.13, tails 2/2 with 5 um of rhigh | 1.23 / 1.87 / 1.27 | 0.436 / 0.492 / 0.382 | `build/p4r5` | misses at ss, and VRFN (the IREF pin) reaches 1.027 V at ss with VDD at 1.08 V |
| tails 2/1 with 5 um, loads 1.8/0.5 with 5 um of rhigh, stage-2 upper devices 4/0.13 | 0.94 / 1.27 / 0.99 | 0.432 / 0.472 / 0.383 | `build/D4` | full-load settling 317.9 ns at tt, because the weaker loop gain of a load with less PMOS share slows VRFP |
| as above with loads 1.1/0.3, eight output copies and a 40/1 capacitor, 5 um load resistors | 0.95 / 1.34 / 1.00 | 0.432 / 0.474 / 0.384 | `build/final` | VRFP sits at 0.105 V at tt, where the loop gain at 1 kHz is only 2.5 dB, so the loop has almost no range left |
| the same with 4.9 um load resistors (kept) | see "Figures" | | | kept |
| the same with 4.8, 4.7, 4.4 and 4.0 um load resistors | ss 1.45, 1.54, 1.82, 2.39 | ss 0.472, 0.473, 0.478, 0.487 | `/tmp/rl_*` scratch copies | the PMOS share grows as the resistor shortens, and with it the VDD part |

These runs were made in scratch copies of the repository on 2026-12-23, and their folders are not kept. Two exploratory runs with ideal sources showed the bound. A tail gate that follows its own VSS exactly still gave 1.43 at ss, because the tail also loses 15 mV of drain voltage, and a tail that ignores its VSS completely gave 0.81, all of it from VDD. The stage-2 tail node sits at only 0.39 V at ss, so degeneration of any kind cannot take the VSS part under about swing / 0.39 V = 1.2. The kept design therefore cuts the VDD part too: with about 5 um of rhigh the PMOS carries a small share of each load, and the wider upper devices of the stage-2 stacks give the tail more drain voltage. With 5 um resistors the VDD part was about 0.1 to 0.3 and the VSS part about 0.9 to 1.1.

A tail bias that follows the cell's own VSS needs a current, not a voltage, at each cell. A current line to each mux, feeding a local diode built like a tail, was tried on a scratch test cell with a new pin and a PMOS copy per mux in the bias cell. With 4/1 tails and diode, 3 um of rhigh and 8/1 copies it gave 0.20 at tt and 0.54 at ss, and the ff operating point did not converge. With the kept 2/1 tails the line's PMOS copy ran out of headroom at ss. The line needs a pin and a routed net per mux, so it stays a proposal. A divider from VRFN to the cell's VSS was judged on paper only: it takes DC current out of IREF's diode, and any useful ratio needs VRFN above VDD at ss.

### Second pass: the loop's error

`python3 studies/bias_loop_ac.py` also prints the replica level's error V(rl) - V(ref) at the closed loop's operating point, and the amplifier's input offset with VRFP held by a source at that level (the input difference at which the source carries no current). The two agree at every corner, so the error is the amplifier's offset. On the first-pass cells (2026-12-23) the error was -8.78 mV (tt), -14.32 mV (ss) and +2.18 mV (ff). The NMOS output copies run at VRFP's drain voltage and the mirror diode at its own gate voltage, about 0.34 V, so the copies carry less than the diode (design review Q4).

| design | error tt / ss / ff (mV) | `settle_ns` tt / ss (ns) | why it was left |
|---|---|---|---|
| a PMOS-input amplifier that compares the diode's drain with VRFP and drives the mirror gate | +0.23 / +0.80 / no operating point | | the inner loop had 36.5 degrees at ss, and the AC deck at ss found a false state with VRFP at 0 V |
| a 4/0.5 cascode on the diode whose gate a small amplifier drives, so that the diode's drain equals VRFP | +0.06 / -0.28 / +2.47 | 203.6 / 234.5 | settling misses. With an exact loop VRFP follows VRFN, which settles in about 30 to 43 ns at the full load. On the kept tails and loads it still gave 216.2 ns at tt (`build/b3` of a scratch copy) |
| a cascode on the diode whose gate is one PMOS follower shift above VRFP (kept, with the follower 4/0.5 and its source 0.5/4) | -5.82 / -9.49 / +2.74 on the first-pass cells | 189.2 / 197.8 | kept, because it holds every bias_loop row |

The first two rows are exploratory decks of the bias cell alone on 2026-12-23, not kept. The follower's shift tracks VRFP over the corners without a second loop, so the loop keeps its margin. It removes only part of the error, because an exact hold makes the settling miss. On the kept cells the error is given under "Loop gain".

## Neighbour decision

Without isolation, 15 muxes entering sleep together pulled VRFP from 0.18 to 0.00 V and VRFN from 0.80 to 0.63 V at tt, and waking lifted them to 0.33 and 0.98 V. The awake mux's swing went from 0.152 to 0.735 V (exploratory transient on 2026-12-22, not kept). No capacitor that fits the bias cell absorbs that charge. So each cell isolates its own bias nodes while ACTIVE = 0, which the architecture allows as its first choice.

A switch alone was not enough. The collapsing virtual rail couples `loadbias` below ground, where the NMOS switch conducts again and VRFP still fell by 120 mV. With a local 5/1 um PMOS capacitor on `loadbias`, the floating node stays above the switch's threshold and keeps its charge, so it returns to VRFP when the cell wakes. Around the 200 ns sleep the awake mux then stays within 0.351 to 0.454 V at every corner.

The floating node drifts, because the switch and the capacitor leak. In an exploratory run on 2026-12-22 (not kept) `loadbias` was -0.04 V 1 us into a sleep at tt and 0.18 V after 49 us, and `tailbias` fell from 0.80 to 0.49 V. After the bench's 100 us sleep the awake mux reached 0.532 V at ss. A hold at VRFP makes it worse (design review Q3), because sleep entry kicks `loadbias` by -0.181 V at ss as the loads' channels vanish, and the wake kicks it back.

## Sleep state

A sleeping cell must return to VRFP and VRFN exactly the charge that sleep entry took, after any sleep and after a power-up asleep. The kept design cancels the kick and then holds both nodes at VRFP and VRFN:

- XMDP, a PMOS whose gate is `loadbias` and whose source and drain sit on `sleepd`, forms its channel as the four loads lose theirs. XMDN, an NMOS on `tailbias`, loses its channel as the tails go linear. Each is scaled to the gate area of the devices it cancels.
- `sleepd` follows `sleep` through XRDS (about 20 kOhm), so that the dummies move about 1 ns after the switches open and together with the virtual rails. XMDF pulls `sleepd` down as soon as ACTIVE rises, so that at the wake the dummies move before XMSN closes.
- XMWP and XMWN always join `loadbias` to VRFP and `tailbias` to VRFN. With no kick left, a hold at the bias level is the right level, so the nodes settle there from power-up and stay there through any sleep.

The dummies track the loads over the corners, but the tail dummy does not track the tails exactly. On the first-pass sizes it was set to null the charge at ss, which left about +5 fC per mux into VRFN at tt and ff. Charge per woken mux into VRFP on the first-pass sizes, from exploratory decks with the bias nets held by sources (2026-12-23, not kept), was 0.3 to 1.6 fC after a 200 ns sleep, a 20 us sleep, a sleep from the DC operating point and a power-up asleep, against 0.5 to 63 fC for the floating nodes. Other schemes were left: weak paths alone returned 12 to 27 fC, dummies alone left the drift, dummies with no switches let every edge's timing mismatch reach the shared nets, and dummies that moved on `sleep` itself kicked VRFN by +41 mV at ss at sleep entry.

The `neighbour` bench has three fixtures, each with its own bias cell, wire, awake mux and 15 neighbours, lumped into one instance (next section): the sleeps of 200 ns and 100 us (case `sleep`), a sleep that starts from the sleeping cells' DC operating point and ends at 300 ns, which stands for a sleep of any length (case `steady`), and a power-up with the neighbours asleep and their first wake at 600 ns (case `powerup`). Every node carries 1 TOhm to ground (`.option rshunt`), because the power-up fixture otherwise stopped with a time step too small during its ramp. On the first-pass cells with the kept sleep state the shunt changed no figure in its fourth digit at ss and ff. On the first-pass cells with floating nodes, both new cases put the awake mux in the wrong state (swings down to -0.93 V), and the ff run stopped at 26.9 ns even with the shunt.

### Lumped neighbours

The 15 neighbours of a fixture are identical and switch together, so the deck holds one neighbour instance and multiplies its bias pin currents. A 0 V source sits in series with the neighbour's VRFN pin and another with its VRFP pin. From each bias net an F element of gain 14 (`NEIGHBOURS - 1` in `benches/decks.py`) draws 14 times the current of that net's source to ground, so that the bias net carries 15 times the neighbour's pin current, and the bias cell still sees its full load of 32 tails with the awake mux. The sign was checked in scratch operating-point decks at ss on 2026-12-24 (not kept), with VRFN and VRFP held by sources at 0.914 and 0.209 V. With the F elements the sources delivered 15.000 times the neighbour's pin current, awake and asleep, and without them 1.000 times. The pin currents there are 0.09 nA (awake) and 0.18 nA (asleep) into VRFN and 0.17 nA out of VRFP.

`python3 studies/neighbour_lumped.py` shows that the lumped neighbour stands for the 15 instances. It writes the lumped deck and the deck with the 15 instances from the same generator, `neighbour_deck(lumped=False)` for the latter, and wraps each as `signoff sim ... --schematic` does, with the same corner header and `cells.spice`. It then runs both side by side at ss, one ngspice thread each, in `build/studies/neighbour_lumped/`, and reads both logs with `blocksynth.figures`. It fails when a swing figure differs by more than 2 mV, when a sample count differs, and when a log is missing, garbled or lacks a figure. The study runs at ss, because `dv_max_v` is largest there and waking neighbours show as a lift of the awake mux's swing (design review R4), so a wrong neighbour current would show there first. At 159641b on 2026-12-24 it printed:

| figure | lumped (V) | 15 instances (V) | difference (mV) |
|---|---|---|---|
| `dv_min_v` | 0.421349 | 0.421348 | +0.000 |
| `dv_max_v` | 0.445921 | 0.445920 | +0.001 |
| `dv_min_sleep_v` | 0.423639 | 0.423638 | +0.001 |
| `dv_max_sleep_v` | 0.445622 | 0.445622 | -0.000 |
| `dv_min_steady_v` | 0.421349 | 0.421348 | +0.000 |
| `dv_max_steady_v` | 0.445644 | 0.445643 | +0.001 |
| `dv_min_powerup_v` | 0.421907 | 0.421907 | +0.000 |
| `dv_max_powerup_v` | 0.445921 | 0.445920 | +0.001 |

Both runs took 1067 samples (571 in case `sleep`, 248 each in `steady` and `powerup`), and the study passed. The lumped run took 1.5 minutes and the run with instances 11.9 minutes, on a machine whose 8 cores other runs shared. The lumped run's `run.sp` and `cells.spice` are byte-equal to those that `signoff sim signoff/blocksynth.toml neighbour --schematic --corner ss` wrote at the same commit, and its figures equal that run's.

`signoff sim signoff/blocksynth.toml neighbour --schematic --corner C` at 159641b on 2026-12-24, one corner a run, gave these figures of the lumped bench:

| figure (V) | tt | ss | ff |
|---|---|---|---|
| `neighbour.dv_min_v` | 0.386659 | 0.421349 | 0.344728 |
| `neighbour.dv_max_v` | 0.440837 | 0.445921 | 0.407748 |
| case `sleep` | 0.386659 to 0.440837 | 0.423639 to 0.445622 | 0.344728 to 0.407748 |
| case `steady` | 0.404352 to 0.439663 | 0.421349 to 0.445644 | 0.362633 to 0.405419 |
| case `powerup` | 0.404267 to 0.439648 | 0.421907 to 0.445921 | 0.362581 to 0.405548 |

`dv_min_v` and `dv_max_v` equal the figures of the 15 instances at 193e527 (section "Load resistors on VDD") to the millivolt at every corner, within 0.35 mV of the rounded table. Each run took 1.5 to 1.8 minutes on one core. The case rows of the table under Figures come from 0d79417, before the load resistors' bodies moved to VDD and the deck to `reltol` 1e-4, and they differ from these by up to 4.4 mV (`sleep` and `steady` at ss, 0.450 against 0.4456 V).

## After the bias cell's extraction

The bias cell now has a layout (README, "The bias cell"), and the `bias_loop`, swing and neighbour benches run on the netlist that `signoff extract` writes from it, with the 16 muxes still on their schematic. The kit's MOS model takes `ng` as the finger count, and narrow fingers carry less current for their width. The first extraction gave VRFN 0.924 V and VRFP 0.243 V at ss, against 0.912 and 0.210 V on the schematic, which stated no fingers. Once each schematic device stated the fingers it is drawn with (1f8417d), the schematic gave the extracted figures again, so the difference came from the fingers and not from the wiring (design review F26).

signoff's spec check of 2026-12-24 on the schematics as committed at 1f8417d (`signoff run --only spec`, 542 s) read these rows:

| row | tt | ss | ff | limit | before `ng` was stated |
|---|---|---|---|---|---|
| `bias_phase_margin`, no load (degrees) | 72.4 | 33.6 | 71.7 | at least 45 | 48.7 at ss |
| `bias_phase_margin`, full load (degrees) | | 71.3 | | at least 45 | |
| `bias_settle` (ns) | 160.2 | 223.5 | 141.0 | at most 200 | 218.9 at tt, 229.4 at ss |
| `mcml_swing_sensitivity` (V/V) | 0.93 | 1.64 | 1.02 | at most 1.5 | 1.38 at ss |
| `mcml_swing_min` (V) | | | 0.347 | at least 0.32 | 0.349 |
| `mcml_swing_max` (V) | | 0.469 | | at most 0.48 | 0.470 |
| `header_drop` (mV) | | 17.2 | | at most 30 | 17.7 |

On the bias cell's schematic with its drawn fingers the ss margin with no load is 39.5 degrees and the ss settle 214.8 ns (`signoff sim --schematic`, the same day), so the narrow fingers take about 9 degrees and the cell's 213 fF of wiring about 6 more. The margin, the settle at ss and the sensitivity at ss now miss, and each is a row in `signoff/pending`. The compensation and the replica are not yet sized again for the narrow fingers.

### Lumped load of the bias loop

On the extracted bias cell, the `bias_loop` deck with its 32 mux instances took 8.5 minutes a corner on one core, and signoff runs it in both `logic` and `spec`. Its 16 load muxes in each loaded fixture are identical and all awake, half with Z high and half with Z low, so the deck now holds one instance for each half, as the neighbour deck does (section "Lumped neighbours"). A 0 V source sits in series with each instance's VRFN and VRFP pins, and an F element of gain 7 (`LOAD_MUXES / 2 - 1` in `benches/decks.py`) draws 7 times that source's current from the bias net, so that the net carries the current of 8 muxes for each instance. `bias_loop_deck(lumped=False)` writes the deck with the 16 instances, which is the committed deck of 2f889dc with one comment line more.

`python3 studies/bias_loop_lumped.py` runs both decks side by side at ss, one ngspice thread each, in `build/studies/bias_loop_lumped/`, wrapped as signoff wraps them, with the extracted bias cell and the mux schematic in `cells.spice`. The run with instances has `run.sp` and `cells.spice` byte-equal to those of signoff's spec check at ss at 2f889dc. The study reads both folders with `blocksynth.figures`, and it fails when a settle time differs by more than 0.5 ns, an overshoot by more than 0.2 points or a phase margin by more than 0.2 degrees, and when a log or a waveform is missing or garbled. On 2026-12-24 on the working tree that this section was committed with, it printed:

| figure | lumped | 16 instances | difference |
|---|---|---|---|
| `settle_powerup_none_ns` | 65.1823 | 65.1823 | +0.0000 |
| `settle_powerup_full_ns` | 223.4074 | 223.4081 | -0.0007 |
| `settle_late_full_ns` | 223.5161 | 223.5167 | -0.0006 |
| `overshoot_step_none_pct` | 36.8493 | 36.8493 | +0.0000 |
| `overshoot_step_full_pct` | 0.8457 | 0.8457 | -0.0000 |
| `phase_margin_step_none_deg` | 33.5666 | 33.5666 | +0.0000 |
| `phase_margin_step_full_deg` | 71.2571 | 71.2570 | +0.0000 |

The lumped run took 3.0 minutes and the run with instances 8.5 minutes, each on one core of two that `taskset` gave the study. The figures at ss equal those of the spec check at 1f8417d in the table above, so the lumped deck changes no row of `signoff/pending`. The study runs at ss because both rows miss there.

At fee7838, where both lumped studies run their decks through `run_study` in `studies/neighbour_lumped.py`, the study ran again on 2026-12-24 in a fresh clone, after that clone's `.ci/run`, on two cores that no other run used. It printed the same nine figures to the last digit shown above and `PASS`; the lumped run took 3.4 minutes and the run with instances 9.8 minutes. `python3 studies/neighbour_lumped.py` ran beside it on two other cores and printed `PASS`, every figure within 0.001 mV, with 1.9 minutes for the lumped run and 12.6 minutes for the run with 15 instances.

## Still open

- `bias_phase_margin` misses at ss with no load after extraction (33.6 degrees), and `mcml_swing_sensitivity` at ss (1.64 V/V), since the schematics state their fingers (section "After the bias cell's extraction").
- `bias_settle` misses at ss (223.5 ns after extraction), and it is a row in `signoff/pending`.
- The loop's error is cut, not removed: -7.6 mV at tt, -3.7 mV at ss and +0.2 mV at ff. An exact hold of the mirror diode's drain makes the settling miss further.
- The mux grows to 180 sites (86.4 um), past the block's tap gap of 126 sites (design review S7). The bias cell is placed in 386 sites (design review F25).
- IREF sits at 0.914 V at ss, which leaves the current reference 0.17 V of VDD. No row checks that headroom.
- The current line to each cell (section "Second pass: the sensitivity") is a proposal only.
- The mux is held to its schematic only. Its extraction and the swing after it come with its layout.
- The energy-model proof (`eav`), the header study and the ebuf are not part of this study.
