# SRMCML sizing

This study sizes `bs_mcml_mux2` and `bs_mcml_bias` on their schematics (`cells/bs_mcml_mux2.spice`, `cells/bs_mcml_bias.spice`) and gives the figures that justify the sizes at tt, ss and ff. Neither cell has a layout yet, so every figure here is a schematic figure, and signoff keeps each row open until the extracted cells pass it.

Unless a figure names another run, it comes from one run on 2026-12-22, which you can repeat with

    signoff sim signoff/blocksynth.toml swing header bias_loop neighbour --schematic

That run took 5 min 24 s on 8 cores and left its decks, logs and `spec/values.csv` under `build/signoff/blocksynth.sim.swing+header+bias_loop+neighbour/`. The corners are those of the locked limits: tt at 1.20 V and 25 C, ss at 1.08 V and 125 C with resistors and capacitors at wcs, and ff at 1.32 V and -40 C at bcs.

## The gate

Each stage follows the single-rail gate of "Modeling and Sizing of Power-Gating Single-Rail MOS Current Mode Logic" (section 2): two PMOS loads on VRFP, an NMOS pull-down network on the NOR side, one feedback NMOS on the OR side whose gate is the NOR node, and a tail on VRFN, all under a header slice of their own. Stage 1 buffers S into `st` and `sn`. In stage 2, ZN falls for (S . D1) + (!S . D0), with the select device at the bottom of each series pair. Z is the OR node of stage 2. An in-cell inverter drives both header slices from ACTIVE, which is a CMOS pin.

Five changes against the starting point of the architecture were needed to meet the swing band. "Designs tried" and "Neighbour decision" below explain why.

1. Every load is a PMOS on VRFP in series with an rhigh resistor of about 12 kOhm, which carries most of the swing. The PMOS then trims only the corner spread, deep in its linear region.
2. Every tail, the bias diode among them, is an NMOS of 2/2 um with an rhigh resistor of about 10 kOhm in its source.
3. The feedback device of stage 2 sits on a second NMOS whose gate is the stage's virtual rail, so that the Z path loads the tail like the two data pairs do.
4. Each cell has its own bias nodes `loadbias` and `tailbias` behind switches that open while ACTIVE = 0. `loadbias` carries a 5/1 um PMOS capacitor to VDD and floats in sleep, so the loads' gate charge stays in the cell.
5. The amplifier of the bias cell is a current-mirror amplifier whose input pair runs from its own low-voltage tail bias.

## Device sizes

All transistors are `sg13_lv_nmos` or `sg13_lv_pmos`. Resistors are the kit's `rhigh` and `rppd`, 0.5 um wide.

| cell | device | W/L (um) | role |
|---|---|---|---|
| mux | XMNA, XMPA | 0.5/0.13, 0.89/0.13 | ACTIVE inverter, drives `sleep` |
| mux | XMH1, XMH2 | 2.67/0.13 in 3 fingers | one header slice per tail |
| mux | XML1N, XML1T, XML2N, XML2Z | 1.1/0.5 | loads on `loadbias` |
| mux | XRL1N, XRL1T, XRL2N, XRL2Z | rhigh, l = 3.6 | series part of each load |
| mux | XMN1, XMF1 | 1/0.13 | stage-1 input and feedback |
| mux | XMD1, XMS1, XMD0, XMS0 | 2/0.13 | stage-2 data and select pairs |
| mux | XMF2, XMG2 | 2/0.13 | stage-2 feedback and its series device |
| mux | XMT1, XMT2 | 2/2 | tails on `tailbias` |
| mux | XRT1, XRT2 | rhigh, l = 3 | tail degeneration |
| mux | XMSP, XMSN | 0.5/0.13 | bias switches (NMOS on ACTIVE, PMOS on `sleep`) |
| mux | XMCP | 5/1 | local capacitor on `loadbias` |
| bias | XMD, XRD, XRN | 2/2, rhigh l = 3, rhigh l = 0.96 | degenerated diode for IREF, and the resistor that parts IREF from VRFN |
| bias | XMHR, XMLR, XRLR, XMUR, XMSR, XMTR, XRTR | as the mux | replica of the stage-2 conducting path, data and select gates on the replica's virtual rail |
| bias | XMHF, XRF1, XRF2, XMTF, XRTF | header, 2 x rppd l = 19.6, tail | reference level, IREF x R_ref |
| bias | XMB1, XRB1, XMB2, XMB3, XMB4, XMTA | 2/2, rhigh l = 3, 1/1, 0.5/1, 2/1, 2/1 | 10 uA tail for the input pair |
| bias | XMA1, XMA2 | 4/0.5 | input pair |
| bias | XMA3, XMA4, XMA7, XMO1, XMO2, XMO5, XMO6 | 1/1 | PMOS mirrors, four output copies |
| bias | XMA8, XMO3, XMO4, XMO7, XMO8 | 2/0.5 | NMOS mirror, four output copies |
| bias | XMC | 30/1 | compensation capacitor from VRFP to VDD, about 0.45 pF |

The amplifier's output stage pulls VRFP to 0.03 V at tt and ss and 0.05 V at ff when its input is driven far off balance (an exploratory DC sweep of a current into the reference node on 2026-12-22, not kept in the repository), so it reaches the 0.1 V that the architecture asks for.

## Figures

| figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| `swing.dv_min_v`, all five rail-offset copies (V) | 0.32 at least | 0.390 | 0.428 | 0.342 | met |
| `swing.dv_max_v`, all five copies (V) | 0.48 at most | 0.438 | 0.495 | 0.390 | missed at ss |
| swing of the copy on the bias cell's rails (V) | | 0.412 to 0.414 | 0.457 to 0.461 | 0.365 | |
| `swing.sensitivity` (V/V) | 1.5 at most | 1.62 | 2.29 | 1.64 | missed at every corner |
| VRFP (V) | | 0.193 | 0.133 | 0.391 | |
| VRFN (V) | | 0.801 | 0.883 | 0.708 | |
| `header.drop_mv` (mV) | 30 at most | 13.9 | 17.8 | 9.5 | met |
| `bias_loop.phase_margin_deg`, no load (deg) | 45 at least | 67.3 | 49.8 | 63.6 | met |
| `bias_loop.phase_margin_deg`, full load (deg) | 45 at least | 76.3 | 76.3 | 76.3 | met (no overshoot) |
| `bias_loop.settle_ns`, worst case (ns) | 200 at most | 183.7 | 137.8 | 131.1 | met |
| `neighbour.dv_min_v` (V) | 0.32 at least | 0.397 | 0.434 | 0.351 | met |
| `neighbour.dv_max_v` (V) | 0.48 at most | 0.445 | 0.532 | 0.403 | missed at ss, after the 100 us sleep |
| `neighbour.dv_max_v` around the 200 ns sleep only (V) | | 0.414 | 0.454 | 0.369 | |

The swing bench drives each mux from two muxes at the weakest stated levels (1 = VDD - 0.03 V, 0 = VDD - 0.35 V) and loads it with a third. It runs five copies at once: one on the bias cell's rails, and four with their VDD and VSS moved by 15 mV in each combination. `sensitivity` is the largest change of an output's mean swing against the copy on the bias cell's rails, per volt of offset. The miss at ss comes from the copy with both rails 15 mV low, where the tail sees 15 mV more gate voltage and the load 15 mV less: its swing is 0.486 to 0.495 V.

The phase margin comes from the overshoot of VRFP after a 0.2 uA step into the reference node, read as a second-order loop. No overshoot reads as 76.3 degrees, which is a lower bound. The loop-gain check below compares it with a second simulation. The full load is 16 awake muxes (32 tails) with 0.5 pF of wire on each of VRFN and VRFP, and that case does not overshoot at any corner. Settling is timed from power-up and, in a third case, from IREF arriving 300 ns after the supply, both at the full load. It is limited by the slew of the output stage into the full load, which is why the output stage has four copies.

The neighbour bench runs one awake mux while the other 15 muxes of a full load sleep for 200 ns and then for 100 us, and samples the awake mux's swing in every 2 ns bit from before each sleep to 400 ns after each wake. Its largest time step is 10 ns, so that the long sleep runs in a minute and a half. Around the short sleep it gives the same least swing at tt (0.397 V) as an earlier run of this bench on 2026-12-22 with 1 ns steps and a 10 us long sleep.

## Loop gain

`python3 studies/bias_loop_ac.py` opens the loop at the gate of the replica load, keeps it closed at DC through an inductor, and runs an AC analysis of the loop gain on the schematic, with no load and with the full load. On 2026-12-23 it gave:

| corner | load | loop gain at 1 kHz (dB) | crossover (MHz) | phase margin (deg) | from the bench's overshoot (deg) |
|---|---|---|---|---|---|
| tt | no | 15.5 | 35.9 | 74.2 | 67.3 |
| tt | full | 15.5 | 6.4 | 95.1 | 76.3 or more |
| ss | no | 17.0 | 43.9 | 56.3 | 49.8 |
| ss | full | 16.9 | 8.3 | 90.0 | 76.3 or more |
| ff | no | 17.9 | 51.4 | 67.8 | 63.6 |
| ff | full | 17.8 | 9.3 | 92.2 | 76.3 or more |

The bench's reading lies 4 to 7 degrees below the open-loop figure, so it errs on the safe side, and a loop near 45 degrees would show in both. The loop gain is low, 15.5 to 17.9 dB. Which part of the loop limits it, the replica's response to VRFP or the output resistance of the amplifier's four output copies, was not measured.

## Mismatch

The `mcml_swing_mismatch` row draws 30 mismatch samples at tt. The least `dv_min_v` over the samples is 0.332 V (sample 24), against 0.32 V. Over the 30 samples, `dv_min_v` has a mean of 0.386 V and a standard deviation of 20.9 mV. The swing of the copy on the bias cell's rails has a mean of 0.415 V and a standard deviation of 22.5 mV, so its 3-sigma range is 0.348 to 0.483 V. The rhigh resistors are the likely cause, because the kit gives rhigh a relative mismatch of 5 % against 1.5 % for rppd, and they carry most of the load and of the tail's source voltage. This was not separated by a run of its own.

## Hand check

The loop sets ΔV = IREF x R_ref. From the kit's rppd sheet resistance (260 ohm per square at typ, 286 at wcs, 234 at bcs, `cornerRES.lib`), the effective width w + 0.006 um and an end resistance of 35 ohm um / w at each end of both segments:

| corner | R_ref by hand | IREF x R_ref | swing of the copy on the bias cell's rails | ratio |
|---|---|---|---|---|
| tt | 20.42 kOhm | 0.408 V | 0.413 V | 1.012 |
| ss | 22.44 kOhm | 0.449 V | 0.459 V | 1.023 |
| ff | 18.41 kOhm | 0.368 V | 0.365 V | 0.991 |

A factor of 2 in R_D, or a bench that read the wrong edge, would land far outside this agreement. The mux sits 5 mV (tt) and 10 mV (ss) above the hand value. At the loop's DC operating point the replica level lies 8.8 mV (tt) and 14.3 mV (ss) below the reference level (exploratory operating point of the bias cell alone on 2026-12-22, not kept in the repository). Two causes were seen and not separated: the low loop gain above, and the NMOS output copies of the amplifier, which run at 0.13 to 0.19 V of drain voltage against 0.31 to 0.34 V on their diode.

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

## Neighbour decision

Without isolation, 15 muxes entering sleep together pulled VRFP from 0.18 to 0.00 V and VRFN from 0.80 to 0.63 V at tt, and waking lifted them to 0.33 and 0.98 V. The awake mux's swing went from 0.152 to 0.735 V (exploratory transient on 2026-12-22, not kept). No capacitor that fits the bias cell absorbs that charge. So each cell isolates its own bias nodes while ACTIVE = 0, which the architecture allows as its first choice.

A switch alone was not enough. The collapsing virtual rail couples `loadbias` below ground, where the NMOS switch conducts again and VRFP still fell by 120 mV. With a local 5/1 um PMOS capacitor on `loadbias`, the floating node stays above the switch's threshold and keeps its charge, so it returns to VRFP when the cell wakes. Around the 200 ns sleep the awake mux then stays within 0.351 to 0.454 V at every corner.

`loadbias` drifts while it floats, because the switch and the capacitor leak. In an exploratory run on 2026-12-22 (not kept), it was -0.04 V 1 us into a sleep at tt and 0.18 V after 49 us, and `tailbias` fell from 0.80 to 0.49 V in the same time. After a long sleep the woken cell therefore returns a charge that no longer matches, and VRFP rises. After the 100 us sleep of the committed bench the awake mux reaches 0.532 V at ss, against 0.48 V, so `mcml_swing_neighbours_max` misses there. The miss is expected to grow with longer sleeps, which were not simulated.

One fix was tried in the same exploratory way: a weak NMOS switch of 0.15/10 um in place of the 0.5/0.13 um switch, so that the returned charge reaches VRFP slowly. It brought the ss maximum after the long sleep to 0.478 V, but at tt the awake mux fell to 0.311 V right after the wake, and a 0.15/20 um switch did worse (0.283 V). In that tt run, 1 ns after the wake VRFP stood 100 mV high and VRFN 95 mV low, and the awake mux recovered within about 30 ns. The likely causes are the 1.5 um² gate of each long switch, which couples the rise of ACTIVE into VRFP, and the drifted `tailbias` nodes, which pull VRFN down when their switches close. Neither was separated, so the strong switch stays.

## Still open

- `mcml_swing_max` misses at ss in the offset copy with both rails 15 mV low (0.495 V), `mcml_swing_sensitivity` misses at every corner (1.62 to 2.29), and `mcml_swing_neighbours_max` misses at ss after a 100 us sleep (0.532 V). All three are rows in `signoff/pending`.
- Every row is held to the schematic only. The layouts, extraction, the swing after extraction and the bias cell's width (under 40 um, with R_ref in two 19.6 um segments and a 30 um capacitor) come with the layout of each cell.
- The energy-model proof (`eav`), the header study and the ebuf are not part of this study.
