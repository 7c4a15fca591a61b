Design review
=============

This table keeps the findings of the five rounds of the architecture's design review, the fix for each one and the test or signoff check that covers it. Rows O, L and B come from the first round, rows R1 to R5 from the second, rows P1 to P5 from the third, rows Q1 to Q5 from the fourth and rows U1 to U5 from the fifth. Rows F1 to F4 were found while the test block was first placed, routed and checked, rows F5 to F7 and D1 while the placement was derived from the schematics, rows F8 to F13 and M1 while the mux was laid out, rows F14 and F15 while it was laid out in two resistor lanes, rows F16 and F17 when it was first routed and drawn in them, row F18 when the block's taps moved to 35 um, rows F19 to F26 when the bias cell was first placed, routed and signed off, rows F27 and F28 when it was characterised after extraction, row F29 when the mux's speed was measured outside the project's benches, and rows S1 to S7 were found while the SRMCML mux and bias cell were sized on their schematics (``studies/mcml_sizing.md``). A bench figure that is "met on the schematic" still keeps its row open, because signoff holds every row to the extracted layout, which is not built yet. Where you read "not built yet", the covering part is still a row in ``signoff/pending``, and you will find its key in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - O1
     - ACTIVE was driven at SRMCML levels. An ACTIVE low of 0.83 V leaves the header on at tt and ss, so the mux never releases Z and ZN, the ebuf never floats Z, and the sleep arcs describe an awake cell.
     - high
     - ACTIVE is a CMOS pin. It is driven from 0 to VDD in characterisation and in ``levels``, and the Liberty file and the datasheets state that it needs a CMOS driver.
     - The mux schematic drives its header slices from an in-cell inverter on ACTIVE, and every bench drives ACTIVE from 0 to VDD. Signoff ``logic`` with ACTIVE = 0 vectors needs the mux's Liberty and Verilog and the ebuf, which are not built yet (``project:cell:bs_mcml_mux2``, ``project:cell:bs_mcml_ebuf``).
   * - O2
     - With 0.44 um rails a minimum Metal1 wire on the outer tracks comes within 0.12 um of a rail, where M1.b needs 0.18 um. The bias Metal2 over 0.84 and 2.10 um also blocked Via1 on those tracks, which left the mux two tracks for all of its pins.
     - high
     - The rails are 0.30 um wide. VRFN and VRFP run on Metal2 at y = 0.44 and 2.50 um (row P2), which frees Metal2 from 0.75 to 2.19 um, and gate contacts sit between 1.30 and 1.64 um.
     - ``tests/test_template.py``, signoff ``drc`` and ``abutment`` of the static cells, and signoff ``routed`` (DRC and LVS of the routed ``bs_block``) cover the rail width and the track positions today. The mux layout is not built yet (``project:cell:bs_mcml_mux2``).
   * - O3
     - When ACTIVE rises with A low, the pre-drivers still see the sleep value and turn the output PMOS on. Z then sits at the wrong rail for roughly 0.3 to 1 ns until the SRMCML stage recovers.
     - medium
     - The pre-drivers are enabled from a delayed copy of ACTIVE and disabled at once.
     - The ``ebuf_wake`` row, which allows Z to move at most 10 % of VDD toward the wrong rail with A at either level, is not built yet (``blocksynth:spec:ebuf_wake``).
   * - O4
     - A five-transistor amplifier leaves its low at its tail node (0.17 V at ss up to 0.52 V at ff). The following inverter then draws up to 9.8 uA of crowbar current at ff.
     - low
     - A second gain stage with an NMOS sink on VRFN restores a full CMOS low.
     - The ebuf's leakage and energy tables at ff and a test of the amplifier output level are not built yet (``project:cell:bs_mcml_ebuf``).
   * - L1
     - With the planned loop no load size gives the stated swing at both ss and ff. A five-transistor amplifier cannot pull VRFP low enough at ss, and a 3 um load leaves its linear region at ff. The single-switch replica did not match the series stack of stage 2 either, which cut the stage-2 swing to 0.301 V at ff.
     - high
     - The replica copies the conducting path of stage 2 with the data gate at the weakest 1. A two-stage amplifier reaches 0.1 V, and the swing bench reports the sensitivity to a 15 mV rail offset, which must stay at 1.5 or below.
     - The ``swing`` bench on the schematics: ``mcml_swing_min`` is met (0.342 V at ff), ``mcml_swing_max`` misses at ss (0.495 V in the copy with both rails 15 mV low) and the project row ``mcml_swing_sensitivity`` misses (1.62 to 2.29). The bias amplifier reaches 0.03 V. Open until the layout exists (``blocksynth:spec:mcml_swing_min``, ``blocksynth:spec:mcml_swing_max``, ``blocksynth:spec:mcml_swing_sensitivity``).
   * - L2
     - At gating periods of 100 cycles the transition energy is below 0.4 % of E_AV at α = 0.1, so the 2 % bound passes even with C_G1 at zero or doubled. The formula also leaves out the wake-up recharge of the virtual rail and the stage nodes, which is two to four times the transition term it includes.
     - high
     - The sweep adds gating periods of 2, 5 and 10 cycles and measures the wake-up recharge as a term of its own. The energy of one sleep and wake pair is compared with C_G1·VDD² plus that term, and a doubled C_G1 must fail the comparison.
     - The ``eav_residual`` and ``eav_transition`` rows and the test with a doubled C_G1 are not built yet (``blocksynth:spec:eav_residual``, ``blocksynth:spec:eav_transition``, ``project:study:energy_model``).
   * - L3
     - A cell that enters or leaves sleep kicks the shared VRFP. With four of eight muxes switching together VRFP fell by about 73 mV, which cut the swing of an awake stage at ff from 0.322 to 0.176 V.
     - medium
     - Each cell isolates its own VRFP and VRFN nodes while it sleeps (row S5). The ``neighbour`` bench decided it: without isolation the awake mux's swing ran from 0.152 to 0.735 V at tt.
     - The ``neighbour`` bench on the schematics at the full load, with sleeps of 200 ns and 100 us, a sleep from the DC operating point and a power-up asleep: ``mcml_swing_neighbours`` is met (0.344 V at ff). Open until the layout exists (``blocksynth:spec:mcml_swing_neighbours``).
   * - L4
     - Characterisation drove a 0 at 0.37 V below VDD, which is stronger than a legal neighbour delivers. The 30 mV header budget plus the 0.32 V minimum swing puts the weakest legal 0 at 0.35 V below VDD.
     - medium
     - Data and select inputs are driven with a 1 at 30 mV below VDD and a 0 at 0.35 V below VDD. The swing bench drives each cell from another SRMCML cell.
     - The ``swing`` bench drives each mux from two muxes whose inputs sit at those levels (``tests/test_benches.py`` checks the states it samples). Signoff ``logic`` with those ``levels`` needs the mux's Liberty and Verilog, which are not built yet (``project:cell:bs_mcml_mux2``).
   * - L5
     - The planted enable-sense fault patched only the ebuf recipe, so LVS would fail and extraction would stop before ``logic`` ran. A crash does not count as a catch.
     - medium
     - The patch changes the ebuf schematic and its recipe together, so LVS passes, and the entry says ``fails = "logic"``.
     - The fault is not planted yet. Its ``[[fault]]`` entry comes with the ebuf, which is not built yet (``project:fault:ebuf_enable_sense_inverted``).
   * - L6
     - Removing one header contact can leave the source strip joined to VDD through its other contacts, so LVS still passes.
     - medium
     - The patch removes every contact that joins the source of one header finger to VDD.
     - The fault is not planted yet. Its ``[[fault]]`` entry with ``fails = "lvs"`` comes with the mux, which is not built yet (``project:fault:header_contact_removed``).
   * - B1
     - The 0.32 to 0.48 V band breaks on any single error source, because a load near saturation multiplies it five to eight times. A 15 mV virtual-rail offset at ss moves the swing to 0.30 or 0.53 V. Shared headers put the ebuf 14.5 mV above the replica and a three-tail mux4 43 mV below it, and the 3σ mismatch of the loads alone is larger than half the band.
     - high
     - Every tail gets its own header slice of the replica's size, and loads and tails are sized for mismatch. The swing row runs over 30 mismatch samples.
     - The ``swing`` bench over 30 mismatch samples at tt: ``mcml_swing_mismatch`` is met (0.361 V, mean 0.391 V, standard deviation 16.8 mV). Open until the layout exists (``blocksynth:spec:mcml_swing_mismatch``).
   * - B2
     - Characterisation and CI overran their budgets. The planned grids need 3,234 transients plus up to 66 side states for the 4:1 mux, which takes 27 to 54 minutes against a budget of 15. The stated stage budgets already used 56 of the 60 CI minutes.
     - high
     - One ngspice process loops over the grid points of an arc, and grids start at 5 × 5. The slowest side state is picked at one typical point, and the E_AV sweep runs only as the signoff bench. Stages run in parallel and print their times.
     - CI prints the time of every stage that exists today. Characterisation is not built yet, so its time is not printed yet (``project:views:characterisation``).
   * - B3
     - The stated header cannot be drawn, because the template allows PMOS fingers of at most 0.89 um. Four fingers for 4 um do not fit, and 3.56 um drops 32 mV at ss. A long-L lv header needs about 13 um and an hv header about 35 um per 40 uA.
     - medium
     - Each tail gets one slice of three 0.89 um fingers at L = 0.13 um. The long-L and hv candidates are drawn as header-only study cells.
     - The ``header`` bench on the schematic: ``header_drop`` is met (17.8 mV at ss). Open until the layout exists (``blocksynth:spec:header_drop``). The header study is not built yet (``project:study:header``).
   * - B4
     - The bias loop needs 0.3 to 0.7 pF of compensation. With a 10 uA input pair that is 32 to 75 um of PMOS capacitor in the row.
     - low
     - The amplifier current is chosen together with the capacitor, and the bias cell stays under 40 um wide.
     - The ``bias_loop`` bench on the schematics: ``bias_phase_margin`` is met (48.7 degrees at ss with no load), and ``bias_settle`` misses (229.4 ns at ss, row S4). The compensation is a 40/1 um PMOS capacitor, about 0.6 pF, with a 10 uA input pair. Open until the layout exists (``blocksynth:spec:bias_phase_margin``, ``blocksynth:spec:bias_settle``). The bias cell's width is known only once it is drawn (``project:cell:bs_mcml_bias``).
   * - R1
     - A plain delayed copy of ACTIVE is still high when a sleep shorter than the ebuf's enable delay ends. The pre-drivers then drive Z at once from an amplifier that still holds its sleep value, and when the delayed low arrives they release Z while ACTIVE is high.
     - high
     - Every stage of the enable delay line is reset when ACTIVE falls, so each rise of ACTIVE restarts the whole delay. Not simulated yet, because the ebuf is not built.
     - ``ebuf_wake`` with sleeps shorter than the delay as well as long ones, A at both levels, is not built yet (``project:bench:ebuf_wake``, ``project:cell:bs_mcml_ebuf``).
   * - R2
     - If only the differential stage of the ebuf's amplifier is gated, its mirror node falls with the virtual rail while the second stage's PMOS stays on VDD. That PMOS then conducts into the sleep pull-down, tens of microamps from VDD to VSS, and ``logic``, ``z_leak_na`` and ``ebuf_wake`` all still pass.
     - high
     - Both amplifier stages sit under header slices, the second stage's PMOS source included. ``ebuf_release`` prints ``idd_sleep_na``, the VDD current in sleep entered with A at each level, and the project row ``ebuf_sleep_current`` holds it to 10 nA at every corner. Not simulated yet, because the ebuf is not built.
     - The ``ebuf_sleep_current`` row is not built yet (``blocksynth:spec:ebuf_sleep_current``, ``project:bench:ebuf_release``).
   * - R3
     - No largest load was stated for a bias cell. A loop that just holds 45 degrees with its output pole at crossover falls to about 24 degrees (two-pole estimate) with four times the VRFP load, and the kick on VRFP grows with the number of cells that sleep or wake together.
     - medium
     - One bias cell serves at most 32 tails and 0.5 pF of wire on each of VRFN and VRFP. ``bias_loop`` and ``neighbour`` run at that load, and the bias cell's datasheet and Liberty (``max_capacitance`` on VRFN and VRFP) state it.
     - ``bias_loop`` and ``neighbour`` at 16 muxes (32 tails) and 0.5 pF on each bias net, met on the schematics: no overshoot at the full load, 49.8 degrees at no load. The datasheet and Liberty are not built yet (``project:cell:bs_mcml_bias``).
   * - R4
     - Waking neighbours couple VRFP upward, which weakens the loads of awake cells and enlarges their swing. At the high rppd corner the swing is 0.449 V, and a 30 mV kick at a sensitivity of 1.5 gives 0.494 V, above 0.48 V. ``mcml_swing_max`` reads only the swing bench, where no neighbour switches.
     - medium
     - ``neighbour`` prints the awake mux's largest settled swing (``dv_max_v``) beside its smallest, and the project row ``mcml_swing_neighbours_max`` holds it to 0.48 V.
     - The ``neighbour`` bench on the schematics: ``mcml_swing_neighbours_max`` is met (0.450 V at ss over every case, row S6, ``blocksynth:spec:mcml_swing_neighbours_max`` until the layout exists).
   * - R5
     - VRFN and VRFP are sent as voltages, so a supply drop between the bias cell and a mux moves the mux's swing, and no row limited that drop. Five muxes (0.2 mA) at the end of 200 um of 0.30 um Metal1 see 14.7 mV on each rail at the kit's typical 110 mohm per square and 18.0 mV at its high-end 135 mohm per square (sheet resistances of the kit's Magic extraction rules, hand calculation). At a sensitivity of 1.5 a mux at 0.335 V falls to 0.313 V and 0.308 V.
     - medium
     - VDD and VSS at any SRMCML cell stay within 15 mV of the rails of the bias cell that serves it. The swing bench runs each case with the mux's VDD and VSS moved by +15 mV and -15 mV against the bias cell's, in all four combinations. The block's straps are spaced so that OpenROAD's ``analyze_power_grid`` shows the limit, and a planted removed strap must fail that check.
     - The ``swing`` bench runs the four offset copies beside the nominal one, and its rows take them in (``mcml_swing_max`` misses at ss, row L1). The block's IR-drop check and its planted fault are not built yet (``project:block:ir_drop``, ``project:fault:block_strap_removed``).
   * - F1
     - Where a cell's pSD ran 0.15 um past its VDD edge, a cell and a mirrored cell one site along in the next row, with a tap in each of the other two places, met only at a corner. Their pSD corners were 0.30 um apart, under the 0.31 um of pSD.a. The first routed block failed the kit's DRC there. Signoff's ``abutment`` places pairs side by side and above one another, so it did not meet this case.
     - high
     - pSD runs 0.16 um past the row's edge, half of pSD.a rounded up, so such corners lie 0.32 um apart. The substrate tie's pSD in ``bs_tap`` stops 0.155 um (half of pSD.b) from the cell's sides, so taps side by side or diagonal across a VSS rail keep pSD.b and never meet at a corner.
     - ``tests/test_template.py::test_diagonal_psd_keeps_width`` and signoff ``routed`` (DRC of ``bs_block``).
   * - F2
     - The NWell of a logic cell stops at its side. At the end of a row that leaves the PMOS of ``bs_buf_1`` 0.195 um inside the NWell, under the 0.31 um of NW.c. Signoff's own DRC of a lone cell places it between taps, so it did not show.
     - medium
     - ``bs_tap`` ends every row of a block (``tapcell -endcap_master bs_tap`` in ``block/platform/tapcell.tcl``).
     - ``tests/test_platform.py::test_tapcell_spacing_and_master`` and signoff ``routed``.
   * - F3
     - The cell router joined the pieces of a net in list order, so it ran the two VSS source strips of ``bs_buf_1`` together along the lowest track, and the two VDD strips along the highest, over the end of the internal net's strip. The LEF showed the internal net inside the VDD pin.
     - high
     - The router starts each rail net from its rail, so every source strip drops straight onto the rail in its own column.
     - ``tests/test_layout.py::test_buffer_rails_clear_internal_net`` and signoff ``lvs`` of ``bs_buf_1``.
   * - F4
     - The cell router claimed grid nodes only. A wire on a track next to the end of another net's strip, where that strip covered no node, was not kept M1.b away from it.
     - low
     - The router in ``blocksynth/route.py`` takes a step only where its wire, with its via landings, keeps each layer's spacing from every shape of another net: strips, pads, rails, bias-pad landings and wires already drawn. Parallel runs of one net must nest or keep the spacing, so that no notch or sliver is left.
     - ``tests/test_layout.py::test_router_keeps_space_to_strip_ends`` (passes), ``test_router_passes_strip_end_at_spacing`` (a strip end exactly M1.b above the only track routes) and ``test_router_refuses_strip_end_one_step_closer`` (one grid step closer fails), and signoff ``drc`` of every cell and test case.
   * - F5
     - With the substrate tie's pSD running to the VSS rail's centre, two taps mirrored across a VSS rail and one site apart, as signoff's ``abutment`` array placed them once ``bs_buf_1`` took four sites, left a pSD neck 0.16 um wide where they met, under the 0.31 um of pSD.a.
     - high
     - The tie's pSD starts half of pSD.b (0.155 um) above the rail's centre and the tie's active 0.03 um above that, so mirrored taps keep pSD.b at any offset. The pSD is grown to the 0.25 um2 of pSD.k.
     - signoff ``abutment`` and ``drc`` of ``bs_tap``.
   * - F6
     - Shared strips bring a PMOS to 0.12 um from the cell's side (pSD.c with the implant's overhang). At the end of a row in signoff's ``abutment`` array the NWell, which stopped at the side, then enclosed it by less than the 0.31 um of NW.c.
     - medium
     - The NWell runs 0.19 um past the cell's sides and the pSD 0.06 um, which keeps pSD.d (0.18 um) to a neighbouring tap's well tie. The kit's own cells let their NWell run 0.24 um past their sides.
     - signoff ``abutment`` and ``drc`` of every cell.
   * - F7
     - The first four-site ``bs_buf_1`` ran its internal net on Metal2 over the A pin, and its X pin was a 0.16 um strip beside X's own Metal2. The block router found no access point on either (DRT-0073).
     - high
     - The cell router keeps Metal2 off every input pad, and a signal's own Metal2 is part of its pin in the layout and in the LEF.
     - ``make block`` (the test block routes) and signoff ``lef`` and ``routed``.
   * - F8
     - A Metal1 wire on track 0.84 that ended inside a resistor head's landing (0.495 to 0.845 um) stuck out 0.075 um above it, and the corners left a neck narrower than M1.a. Signoff ``drc`` of the ``series_r`` case failed M1.a at (1.582, 0.802).
     - high
     - A head's landing is grown to hold the nearest track's wire whole, and the router refuses a wire that ends half over a shape of its own net unless it lies within the shape's width or passes its whole length.
     - ``tests/test_layout.py`` (``test_wire_ending_half_over_a_landing_is_a_neck``, ``test_wire_within_the_landing_width_is_no_neck``, ``test_resistor_landing_holds_its_track_wire``), and signoff ``drc`` of ``series_r`` in ``make cases``.
   * - F9
     - One path went up through Via1 and down again 0.06 um along, so its two vias overlapped and the Metal2 between them had less than M2.d of area. Signoff ``drc`` of ``series_r`` failed V1.a and M2.d at (1.53, 0.85).
     - high
     - A path may take a second via only after a run of at least V1.a plus V1.b on the layer between, and on Metal2 at least the run that gives M2.d (0.43 um).
     - ``tests/test_layout.py`` (``test_via_needs_a_run_of_least_length_on_metal2``), and signoff ``drc`` of ``series_r``.
   * - F10
     - A 2 um NMOS folds into three fingers of 0.6667 um, which is off the 0.005 um grid, so the placer refused every 2 um device of the mux.
     - medium
     - A device is folded into fingers on the grid that add up to its width, the wider ones in the middle (0.665, 0.67 and 0.665 um). The width step between them gets the Gat.d cut of row P1.
     - ``tests/test_place.py`` (``test_split_width_adds_up_on_the_grid``), ``tests/test_mux_layout.py``.
   * - F11
     - A long-L finger gated in the band (the mux's 5/1 um capacitor XMCP on loadbias) was kept from the band run before it by a pad's half width only, while its own poly enters the band at its full 1 um length. Its poly met the ACTIVE run of XMSP, and ACTIVE and loadbias became one net. Signoff ``lvs`` of the first routed mux found it (2026-12-23, on a scratch configuration): "port ACTIVE also has 1 sg13_lv_nmos source/drain, 5 sg13_lv_pmos gate".
     - high
     - The column sweep keeps Gat.b from the band run before it to the larger of a pad's half width and the finger's half length. Static cells use 0.13 um gates only, so their layouts are unchanged (byte-equal GDS and LEF).
     - ``tests/test_place.py::test_long_gate_keeps_poly_space_in_the_band`` on ``tests/cases/place/long_gate.spice`` (gap exactly Gat.b) and ``test_mux_band_runs_keep_poly_space``; both fail on the sweep before the fix (-0.17 um in the mux).
   * - F12
     - Negotiated routes left Metal2 pieces under Mn.d (a Via1 and a Via2 stacked on one node, or a via taken at once from a tree node that was only a landing) and two paths of one net ending in line 0.19 um apart on Metal3, under Mn.b. Signoff ``drc`` of the first routed mux found seven M2.d and one M3.b error (2026-12-23, on a scratch configuration).
     - high
     - After the last round the router mends each net: it bridges boxes of the net in line that stop under the space, and grows each piece under the least area along its own run, at both ends first, then at one. A mend that would break a rule stops the cell with the place named. Static cells do not negotiate and are unchanged.
     - ``tests/test_route_metal3.py`` (``test_lone_landing_grows_to_least_area``, ``test_piece_at_least_area_is_left_alone_and_one_step_less_grows``, ``test_landing_with_no_room_to_grow_fails``, ``test_gap_under_the_space_is_bridged_and_one_at_the_space_is_not``, and the area and bridge helpers).
   * - F13
     - The LEF called a port an input when it reached a gate, so the mux's ZN (which drives XMF2's gate) came out as an input and VRFN and VRFP (which reach only the sources of the bias switches) as outputs.
     - medium
     - A port that reaches a drain, a source or a resistor is an output, except VRFN and VRFP, which are bias inputs. The static cells' LEFs are unchanged.
     - ``tests/test_layout.py::test_pin_directions_follow_the_schematic`` on ``tests/cases/place/driven.spice`` and ``test_pin_directions_of_the_mux``.
   * - M1
     - ``bs_mcml_mux2`` is placed (all 21 MOS devices and its six rhigh resistors) but does not route. Over stage 2's pull-down, seven folded devices each need a comb joining their strips (Z, f2, t2, n1, ZN, n0, ts2), and sn, st, vv2, tailbias and ZN pass over it. Strips block Metal1 tracks 0.42 and 0.84, the band pads block 1.26 and 1.68, and Metal2 has four tracks between the bias tracks, so every order of nets that was tried on Metal1 and Metal2 left one net without a path.
     - high
     - Not fixed yet. SRMCML cells now wire on Metal3 as well. Via2 reaches Metal3 tracks 0.84, 1.26, 1.68 and 2.10 from Metal2 rows 0.85, 1.26, 1.68 and 2.09, while tracks 0.42 and 2.52 lie over the bias tracks and take no Via2. The router negotiates: in each round every net is routed again, wires of different nets may cross at a price that grows by 1.25 per round (1.3 in the runs of 2026-12-23), and a place where they crossed gains history; once ten or fewer nets cross (four before), every step within 0.9 um along x of a crossing (0.6 um before) gains history too, so that a net in the way moves. Each signal pin gets its access point in the same search (row Q5). Each group's row search now continues the band run that the groups before it left open, so all four load gates share one loadbias pad, and the recipe's groups run sleep driver, both header slices with their loads, stage 2's pull-down, then stage 1's pull-down at the far side. With these the mux routed in 24 rounds at 121 sites (58.08 um, 281 s) and was drawn, and signoff ``drc`` and ``lvs`` of that drawing on a scratch configuration found rows F11, F12 and F13 and an LU.a error (below). With F11 fixed, XMCP moves 0.35 um to the right in the same 121 sites, and 40 rounds no longer close: 9 nets still crossed at round 32 with the content centred (the run was stopped there), 5 with the content at the left (loadbias, sleep, st, str, znr), 5 at the right (n1, sleep, st, str, znr), 6 at 122 sites (loadbias, sleep, st, str, tailbias, vv1), 9 with 0.12 um more room between band runs, and 11 at 123 sites at round 38. The earlier runs, before the band-run change and the new order, left 2 to 10 nets (loadbias and sn at best, at 125 sites); with stage 2's six 2 um devices at 1.72 um in two fingers, tried on a copy of the schematic and not as a sizing, 40 rounds left 8 nets at 120 sites. All these runs were made on 2026-12-23 with the router of this change, and none of them is a test. The levers, in the order expected to pay: a second row for the pull-downs, with a band of its own, which frees the one band of the stage-2 combs and of stage 1's pads; vertical Metal3 jogs between the tracks, which the architecture does not allow today; and a search over group orders and offsets, each of which costs a 15 to 20 minute negotiation. No device was shrunk. LU.a: in signoff's row of the cell between two taps, the PMOS of the sleep driver and both header slices spans 0.34 to 20.745 um, and its far end lies about 21.2 um from the left tap's well tie, past 20 um; no PMOS lies in the right 37 um. An order with a header slice at the right end, or a well tie inside the cell where its upper half is empty, would meet it. Fifth round, on the placement with two resistor lanes and the mux's own ties, each run on one core of this machine on 2026-12-24 and none of them a test: with the vertical Metal3 jogs, the six Metal3 tracks and the faster search, 40 rounds left 20 nets crossing with the groups in the order before (191 sites, at ae10358, 805 s). The recipe now runs the bias group, stage 1, stage 2 and both header slices next to the upper lane, and at 4201e6a (193 sites, 92.64 um) 40 rounds left 8 nets (Z, ZN, loadbias, sn, st, t2, tailbias and vv2, 583 s), all over stage 2's XMF2 and XMG2 between 49 and 54 um, where ten nets must pass the cut. Of the 48 orders with the bias group at either end, at 4201e6a, 28 were started with 15 rounds each through ``studies/mux_route.py`` before the screen was stopped, and 22 of them ran all 15: among these the recipe's order (01234) left the fewest at best (10), 12340 and 01243 left 12, and the rest 13 to 24; the six cut short had 18 to 28 crossing when they stopped. Over 60 rounds at 4201e6a with the constants set by hand, history near crossings once 10 nets or fewer cross (instead of 4) left 2 nets (ZN and sn); a slower price growth (1.15), a history step of 2.0 and a search window of 6 um left 7 to 9. With the trigger at 10 the crossings closed at round 75 (1047 s), and the mend then stopped twice, which this change repairs: a gap between two Via1 landings of VDD beside its pad, where the bridge alone seems to notch the pad, is now filled by one run over both landings; and a Metal2 piece of n1 between a Via1 and a Via2 0.07 um apart, boxed in by t2 and VRFN under its least area, came from a search that stepped back and forth between two nodes to lengthen its run, and from a later path that took a via at once on a landing of the net's earlier path. The search now refuses a step straight back, and a later path starts from each node of an earlier path with the run that its stretch reached between vias. With the trigger at 10, a price growth of 1.25 and history within 0.9 um of a crossing (the router's constants since 5f4f9d3, with 100 rounds as its limit), the 193-site placement closed at round 74 at 75b7d9a (743 s) and was drawn in 695 s. On a scratch configuration signoff's ``drc`` passed that drawing and ``lvs`` found row F16; the drawing at 5f4f9d3, with F16 fixed, passed ``drc``, ``lef``, ``original``, ``abutment`` and ``pex``, and ``lvs`` found row F17. With F17 fixed (af275f0) the mux takes 195 sites, and 100 rounds no longer close: 11 nets still cross (D0, Z, ZN, loadbias, n0, n1, sn, st, str, t2 and tailbias, about 1300 s), and four runs with other constants (price growth 1.3 or 1.2, history step 1.0, trigger at 12) had 12 to 15 crossing at rounds 84 to 94 when they were stopped. So the mux still does not route, and a route of 12 to 22 minutes is far past the minute that one cell may take. It needs the double-height cell for its width as well: with the pull-downs in a row and band of their own, the ten nets that must pass over stage 2 today would have a second band's tracks.
     - ``tests/test_mux_layout.py`` (``test_mux_routes``, a listed miss at 8 rounds), ``tests/test_route_metal3.py`` for the router, ``project:cell:bs_mcml_mux2``. ``tests/test_route_metal3.py::test_history_near_crossings_once_few_nets_cross`` pins the trigger of the history near crossings: nine nets cross a Metal1 run of net A in the first round, so ten nets cross and A's node 0.48 um before each crossing gains one history step, while with a tenth net across the run (eleven nets) that node gains none. ``test_gap_beside_a_pad_is_filled_by_one_run_over_both_landings`` and ``test_gap_beside_a_pad_with_another_net_above`` (another net M1.b above the run, then one grid step closer, which must fail) pin the mend beside a pad, and ``tests/test_route_search.py::test_a_path_from_its_own_landing_runs_to_least_area_before_a_via`` the start from an earlier path's Via2 landing and the refused step back. ``tests/test_layout.py::test_notch_between_nested_runs_at_each_edge`` pins the nesting test of ``notch`` at all four edges: a wire flush with either edge of a wider run of its own net is no notch, whether it is the first run or the second, and the same wire one grid step (0.005 um) past that edge is one. A draw of single mutations over the router left four changes that no test can see, and you can expect them to survive the next draw too: the search's choice between two ends of equal cost, the tolerance of the neck test, a separation of exactly the space less the 1e-6 um tolerance, and the bias half-width in ``signal_tracks``, which on this template gives the same two tracks (1.26 and 1.68 um) at either value.
   * - P1
     - Merged actives of unequal width broke Gat.d: the wider active ran 0.04 um from the narrower device's poly end cap.
     - high
     - Every active of a row is aligned to the row's band-side edge. At a width step the wider active is cut back to Gat.d from the narrower gate (from its bias pad where it has one), and the shared strip's contacts stay inside the narrower active by Cnt.c.
     - ``tests/test_place.py::test_steps_cut_the_wider_active`` and ``test_steps_keep_contacts_in_the_narrower_active`` on ``tests/cases/place/steps.spice`` (a narrow, wide, narrow chain in each row), signoff ``drc`` and ``lvs`` of that case through ``signoff/cases.toml``, and signoff ``drc`` of ``bs_buf_1``.
   * - P2
     - A Via1 drop on a bias track at y = 0.42 or 2.52 um brought its Metal1 landing within 0.165 um of the rail, under M1.b.
     - high
     - VRFN runs at y = 0.44 um and VRFP at 2.50 um, which keeps 0.185 um.
     - ``tests/test_template.py::test_bias_drop_beside_rail`` (one drop per track beside a full rail) and ``test_bias_drop_on_the_outer_track_breaks_spacing``, and signoff ``drc`` and ``lvs`` of ``tests/cases/place/stage2.spice``, whose tail and loads drop onto both tracks. The mux itself is not drawn yet (``project:cell:bs_mcml_mux2``).
   * - P3
     - With shared diffusion the rail strips of ``bs_buf_1`` block tracks 0.42, 0.84, 2.10 and 2.52 um, and the gate pads the band, so Metal1 alone could not take the internal net to the second stage.
     - high
     - Metal2 runs both ways between the bias tracks, on the rule table's tracks (y = 0.85, 1.26, 1.67 and 2.08 um) and on any strip or pad column. A recipe may also stop its rail strips' contacts M1.b short of tracks 1.26 and 1.68 um (``clear_rail_tracks``); no cell needs it today.
     - ``bs_buf_1`` in four sites (1.92 um), clean in signoff ``drc``, ``lvs``, ``abutment`` and ``routed``, and ``tests/test_layout.py::test_buffer_takes_four_sites``.
   * - P4
     - Gate pads of both rows came within 0.255 um of each other in the single contact band, where a pad needs 0.48 um.
     - high
     - The band holds one run of poly per gate net. Columns are placed so that runs of different nets keep Gat.b, gates on one net share one pad, pads keep 0.48 um, and a VRFN or VRFP gate of a device narrow enough is contacted at its active's outer end under its bias track. A bias-gated finger still reaches the band with its end cap, so the band treats it as an obstacle.
     - ``tests/test_place.py::test_stage2_pad_slots`` on ``tests/cases/place/stage2.spice`` (six NMOS gates on six nets, two VRFP loads and a three-finger header), which routes in 22 sites and is clean in signoff ``drc`` and ``lvs`` through ``signoff/cases.toml``. With no gate net shared by the rows, its two rows hardly overlap, so its width follows from its pad slots. The mux itself is not drawn yet (``project:cell:bs_mcml_mux2``).
   * - P5
     - The enable-sense fault leaned on the recipe, which no longer holds wiring.
     - medium
     - The ebuf's and the mux's logic faults are patches on the schematic, and each entry's build step redraws only that cell's GDS.
     - Covered when the ebuf and the mux's logic are built (``project:fault:ebuf_enable_sense_inverted``, ``project:fault:mux_data_select_swapped``).
   * - D1
     - Magic's device generator draws each device with its own strips and fixed contact spacing, so shared strips, Gat.d cuts at width steps, contacts held inside the narrower active and rail-strip contacts stopped short of a track would each need the generated shapes edited afterwards.
     - low
     - The placer draws each finger's active, poly, contacts and strip from the rule table, on the kit's layers, and LVS reads them as the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos``. Magic is no longer called by the build; signoff still uses it for extraction.
     - signoff ``lvs``, ``drc`` and ``original`` of every cell and test case.
   * - S1
     - The architecture's plain PMOS loads work near saturation, where a load's incremental resistance is about twice its mean. With the 15 mV rail offsets the swing of an early sizing ran from 0.140 to 0.846 V at tt, a sensitivity of up to 20.
     - high
     - Each load is a 1.1/0.3 um PMOS in series with 4.9 um of rhigh, so the PMOS carries a small share of the swing. Each tail, the bias diode among them, is a 2/1 um NMOS with 5 um of rhigh in its source, and the upper devices of the stage-2 stacks are 4 um wide, which gives the tail more drain voltage. The VSS part cannot fall under about swing / 0.39 V = 1.2 at ss by degeneration alone, because the tail node sits at 0.39 V, so the VDD part was cut too. A current line to each cell would make the tails follow their own VSS, but it needs a net per cell and stays a proposal (``studies/mcml_sizing.md``, second pass).
     - ``swing`` bench, project row ``mcml_swing_sensitivity``: met at 0.95 (tt), 1.38 (ss) and 1.02 (ff) on the schematics (``signoff run signoff/blocksynth.toml --only spec`` at 197b6cf, 2026-12-24). Open until the layout exists (``blocksynth:spec:mcml_swing_sensitivity``).
   * - S2
     - The feedback device of stage 2 alone leaves the tail more drain voltage than a data pair of two devices, so the tail carried more current while Z was low. Z and ZN differed by 60 mV at ss.
     - medium
     - The feedback device sits on a series device whose gate is the stage's virtual rail, so both sides load the tail alike.
     - ``swing`` bench: Z and ZN of the copy on the bias cell's rails agree within 12.4 mV at every corner (ss is the widest).
   * - S3
     - A degenerated tail from VRFN left the amplifier's input pair no drain voltage at ss (its tail node at 0.23 V), and the replica level stood 47 mV from the reference.
     - high
     - The input pair takes its 10 uA from a separate low-voltage tail, biased through a copy of the tail current.
     - ``bias_loop`` and ``swing`` benches, and ``studies/bias_loop_ac.py`` (``tests/test_bias_loop_ac.py``). The remaining error is row Q4.
   * - S4
     - At the full load the bias cell's output stage slewed VRFP from VDD to its operating point in 257 ns at tt, against 200 ns.
     - medium
     - The output stage has four copies of each mirror side, eight since the second sizing pass, and the mirrors were made smaller to keep the phase margin at no load.
     - ``bias_loop`` bench. ``bias_settle`` misses on the schematics since the tail dummies of row S6 were added: 218.9 ns at tt and 229.4 ns at ss, against 172.3 ns at tt before them. A faster VRFN driver is the lever, not built yet (``blocksynth:spec:bias_settle``).
   * - S5
     - Fifteen muxes that slept together pulled VRFP from 0.18 to 0.00 V and VRFN from 0.80 to 0.63 V at tt, and waking lifted them to 0.33 and 0.98 V. Isolating VRFP with an NMOS switch alone was not enough, because the collapsing rail couples the isolated node below ground, where the switch conducts again, and VRFP still fell by 120 mV.
     - high
     - Each mux has its own ``loadbias`` and ``tailbias`` nodes behind switches that open while ACTIVE = 0, and ``loadbias`` carries a 5/1 um PMOS capacitor, so the floating node stays above the switch's threshold and keeps its charge through a sleep.
     - ``neighbour`` bench, met on the schematics in every case (0.344 to 0.450 V over the corners).
   * - S6
     - The isolated ``loadbias`` node drifts while it floats (-0.04 V at 1 us and 0.18 V at 49 us into a sleep at tt), and ``tailbias`` falls from 0.80 to 0.49 V in the same time, so after a long sleep a woken cell kicks the shared VRFP and VRFN. After 100 us of sleep, 15 waking muxes lifted the awake mux's swing to 0.532 V at ss.
     - high
     - Dummy devices on ``sleepd`` (XMDP on ``loadbias``, XMDN on ``tailbias``) cancel the charge that sleep entry takes from the bias nodes, and weak devices (XMWP 0.15/8, XMWN 0.15/4) always join the nodes to VRFP and VRFN, so a sleeping node sits at its bias level after any sleep. ``sleepd`` follows ``sleep`` through about 20 kOhm and falls at once when ACTIVE rises, so the dummies move with the virtual rails at both edges.
     - ``neighbour`` bench with its 200 ns and 100 us sleeps and its sleep from the DC operating point: the awake mux stays within 0.344 to 0.450 V over every case and corner, so ``mcml_swing_neighbours_max`` is met on the schematics (``signoff sim signoff/blocksynth.toml neighbour --schematic --samples 0`` at 0d79417, 2026-12-24) (``blocksynth:spec:mcml_swing_neighbours_max``).
   * - S7
     - The second sizing pass grows the mux from 121 to 180 sites (58.08 to 86.4 um): the kick dummies, the weak paths and the delay resistor take about 57 sites, and the wider stage-2 devices and longer resistors the rest. The block's taps leave a run of 126 sites, so the mux no longer fits between them (row Q2).
     - high
     - Not fixed. The fifth round moved the four load resistors into an upper lane (row U1), which was expected to bring the mux to about 135 sites, but the single gate band sets the width instead. Every MOS finger of the mux is contacted in the band, because its tails and loads are gated by the cell's own ``tailbias`` and ``loadbias`` and their fingers (0.665 and 0.55 um) are wider than the 0.36 um that a contact at the outer end allows. The band's pad runs of different nets cannot overlap, so they span about 62 um, and the upper lane may lie only where the band holds no pad, which is beyond that span. With the ties of its own and PMOS fingers of at most 0.89 um (row F14) the mux is placed in 191 sites (91.68 um), against 142 sites in the free run between taps at a distance of 35 um. Before the ties and row F14, the best of the 120 orders of the recipe's five groups gave 180 sites, against 183 for the recipe's own order. A tap distance of 37 um (152 sites) is not enough. The mux needs the double-height cell of the plan (two rows, two gate bands), or tails and loads contacted at their outer ends. No device was shrunk.
     - ``tests/test_mux_layout.py::test_mux_fits_the_free_run_between_taps``, a listed miss (``project:cell:bs_mcml_mux2``).
   * - Q1
     - A mux whose neighbours power up asleep loses its swing at their first wake. While VDD and IREF ramp with ACTIVE low, the 5/1 um capacitor on each sleeping ``loadbias`` pulls that node up with VDD, to 0.97 V at ss, 1.09 V at tt and 1.20 V at ff, far above VRFP (0.133, 0.193 and 0.391 V). At the first wake each mux returns 56 to 64 fC into VRFP, against 0.4 to 0.9 fC after a 200 ns sleep, VRFP peaks at 0.475 to 0.708 V, and the awake mux swings up to 0.90 V and misses bits for 18 to 34 ns at the full load of 15 neighbours. The ``neighbour`` bench started awake and ``bias_loop`` powers up with ACTIVE high, so neither saw it.
     - high
     - The ``neighbour`` bench has a case ``powerup`` in which VDD and IREF ramp from 0 in 10 ns with the neighbours asleep and they wake at 600 ns. The weak paths of row S6 bring ``loadbias`` and ``tailbias`` to VRFP and VRFN from power-up, so the first wake returns the same small charge as any other.
     - ``neighbour`` bench, case ``powerup``: the awake mux stays within 0.361 to 0.450 V over the corners on the schematics (``signoff sim signoff/blocksynth.toml neighbour --schematic --samples 0`` at 0d79417, 2026-12-24).
   * - Q2
     - With the platform's taps at a distance of 15 um in a checkerboard, every row held a 0.96 um ``bs_tap`` every 30 um, so its longest free run was about 29 um, and the core was 40.32 um wide. Neither the 60 um mux nor the 130 um bias cell could be legalised, so ``routed`` and the IR-drop check could not run with them.
     - high
     - The taps sit in a checkerboard at a distance of 35 um, which ``tapcell`` rounds to 72 sites (34.56 um), so a row's taps are 69.12 um apart and leave a run of 142 sites. With the next row's taps halfway between, the worst point of a row is (34.56² + 2.94²) / 69.12 = 17.4 um from a tie against the 20 um of LU.b. The core is 416 sites by 8 rows, and its rows 1 to 5 each hold a run of 142 sites (``doc/block.md``, "Figures"). The bias cell becomes a block with its wells tied inside, placed before tap insertion with the rows cut around it, and so does any later SRMCML cell wider than a tap gap (rows U4 and F18).
     - ``tests/test_template.py::test_checkerboard_taps_keep_latchup_rule`` and ``test_tap_distance_rounds_to_whole_sites``, ``tests/test_platform.py::test_tapcell_spacing_and_master``, ``tests/test_block.py::test_block_has_an_inner_row_for_the_mux``, and signoff ``routed`` of ``bs_block``, whose kit DRC runs LU.b (``doc/block.md``). The bias cell stands fixed in the middle of the routed block's last row (``tests/test_block.py::test_routed_block_holds_the_bias_cell_fixed_in_the_last_row``, and signoff ``routed``). The mux in the routed block is covered in the rows of ``signoff/pending`` (``blocksynth:routed:bs_mcml_mux2``, ``project:block:bias_cell``).
   * - Q3
     - Holding a sleeping mux's ``loadbias`` and ``tailbias`` at VRFP and VRFN makes the awake mux worse, not better. Sleep entry kicks ``loadbias`` by -0.181 V at ss and the wake kicks it back, so the charge balances only if the node still holds the kicked level. A woken mux returns 0.36 fC into VRFP after a floating 200 ns sleep, 5.5 fC after a floating 20 us sleep and 11.4 fC after a 20 us sleep held at VRFP through 20 MOhm. At the full load after 20 us the floating design keeps the awake mux at 0.450 to 0.474 V, and the held one reaches 0.635 V for 72 ns.
     - medium
     - A hold alone is struck. The kick is cancelled by the dummies of row S6, and only then are the nodes held at VRFP and VRFN. On the first-pass sizes a woken mux then returned 0.3 to 1.6 fC into VRFP after every kind of sleep (exploratory decks, ``studies/mcml_sizing.md``, "Sleep state").
     - ``neighbour`` bench, case ``steady``, whose sleep starts from the sleeping cells' DC operating point and so stands for a sleep of any length: the awake mux stays within 0.361 to 0.450 V over the corners on the schematics (``signoff sim signoff/blocksynth.toml neighbour --schematic --samples 0`` at 0d79417, 2026-12-24).
   * - Q4
     - Longer devices give the bias loop no more gain. The amplifier alone, with VRFP forced to its closed-loop level, has an input offset of -14.29 mV at ss and -8.78 mV at tt, the replica errors of the sizing study, while with VRFP forced to the NMOS mirror diode's 0.34 V it is +2.84 and -0.01 mV. The NMOS output copies work at VRFP's drain voltage, where a 2/0.5 um copy of a 5 uA diode carries 4.03 uA at ss, and their output resistance at 0.133 V is 117, 114, 109 and 107 kOhm for L = 0.5, 1, 2 and 4 um. A cascode has no headroom, and another gain stage adds a pole to a loop with 49.8 degrees at ss.
     - medium
     - Partly fixed. A cascode on the mirror diode, whose gate is one PMOS follower shift above VRFP, holds the diode's drain near VRFP without a second loop. The error is -7.6 mV at tt, -3.7 mV at ss and +0.2 mV at ff (``python3 studies/bias_loop_ac.py`` at aaee64b, 2026-12-23), against -8.8, -14.3 and +2.2 mV before. An exact hold (a small amplifier on the cascode's gate) brought the error under 0.3 mV but made full-load settling miss (216.2 ns at tt on the kept loads and tails), because an exact loop makes VRFP follow VRFN's slower settling.
     - ``studies/bias_loop_ac.py`` prints the error and the amplifier's offset at every corner, and ``bias_loop`` holds its rows (``project:design:bias_mirror_drain`` for the part of the error that remains).
   * - Q5
     - The pin-access rule asked for one free point per pin, where a block router needs a window. In an SRMCML cell VRFN and VRFP run the full width on Metal2 (y = 0.34 to 0.54 and 2.40 to 2.60 um). A Via1 on track 0.84 brings its Metal2 0.20 um from VRFN against the 0.21 um of M2.b, track 2.10 mirrors it, and tracks 0.42 and 2.52 lie under the bias tracks, so only tracks 1.26 and 1.68 take a via. Metal2 cannot leave past the bias tracks and the cell's Metal3 is an obstruction, so the block stacks Via1, Via2 and Via3 there. The stack's Metal3 (0.29 by 0.21 um) is under the 0.144 um2 of Mn.d, so it grows to 0.72 um along the track and needs Mn.b to the cell's Metal3 at each end, 1.14 um of free track in all. A bias pin is reached by a Via2 on its own track, whose Metal3 reaches 0.20 um from a Metal3 wire on track 0.84 (or 2.10), so that track must be free there too.
     - medium
     - Every signal pin of an SRMCML or bias cell has an access point on track 1.26 or 1.68 under at least 1.14 um of Metal3 track with no other shape, the net's own Metal3 included, and each bias pin has a point where a Via2 on its track fits. The cell router finds each point while it routes, as the end of a path that must leave room for the block's stack.
     - ``tests/test_access.py`` (a 1.14 um window passes, one grid step less fails, another net's Metal3 in the window fails), ``tests/test_pin_stack.py`` and the ``pin_stack`` case, clean in signoff ``drc`` and ``lvs`` through ``signoff/cases.toml``. The mux's LEF and the routed block are covered in the rows of ``signoff/pending`` until the mux routes.
   * - U1
     - The upper resistor lane, drawn from y = 2.02 to 2.52 um, put the resistor's pSD 0.08 um and its EXTBlock 0.06 um from the pSD that a flipped row above draws 0.16 um past the shared VDD edge, where pSD.b and EXTB.c need 0.31 um. Over a band pad, Sal.d keeps the body above 1.93 um. The lower lane has the same margin above a substrate tie of the row below.
     - high
     - Both lanes are computed from the rule table. The upper lane comes out at 1.77 to 2.27 um for a 0.5 um body, where EXTB.c from the flipped row's pSD binds, and it lies only where no PMOS, band pad, well tie or NMOS poly that rises into the band stands within the clearances. The p row's pSD is cut back EXTB.c around it. The resistor's body terminal picks the lane (VSS the lower, VDD the upper), and a third net stops the build with the file, the line and the resistor. No cell draws pSD within 0.09 um of its VSS edge, because the lower lane's EXTBlock reaches 0.22 um above the shared edge (Sal.c below the body). ``bs_tap`` already kept its substrate tie's pSD 0.155 um above the rail's centre, so its layout is unchanged.
     - The lane tests in ``tests/test_place.py`` (both lanes' spans, a third body net, an upper-lane resistor over a pad, the keep-out), ``tests/test_lane_case.py``, and the cases ``two_lanes`` (a resistor in each lane) and ``lane_rows`` (both lanes under a flipped row of 0.89 um PMOS fingers and over a flipped row of ``bs_tap``), clean in signoff ``drc`` and ``lvs`` through ``signoff/cases.toml``.
   * - U2
     - The mux's weak paths XMWP (0.15/8 um) and XMWN (0.15/4 um) have 0.15 um of active, while a contact needs 0.30 um (Cnt.a plus twice Cnt.c). Their strips got either a contact that the kit's maximal deck flags (Cnt.g) or none, an LVS open.
     - high
     - A strip whose narrower active cannot hold a contact inside the row's contact zone gets a dogbone. Its active runs on from the row's band-side edge towards the rail until one contact fits Cnt.c inside it, and it steps out Gat.d from the poly of the finger that it widens past. The rows stay aligned at their band-side edges, and a column beside a dogbone is 0.03 um wider.
     - ``tests/test_place.py`` (the step's Gat.d, the contact's Cnt.c, 0.30 um without a dogbone and 0.295 um with one, the mux's weak paths), and the cases ``dogbone`` and ``dogbone_edge``, clean in signoff ``drc`` and ``lvs``.
   * - U3
     - The template ends pSD 0.16 um past the VDD edge, which encloses the gate of a 1.055 um PMOS finger by 0.265 um, where pSD.i needs 0.30 um. The bias cell's 40/1 um capacitor folds into fingers of that width.
     - medium
     - pSD.i alone allows 1.02 um. A tighter limit binds, row F14, so the widest PMOS finger is 0.89 um. The NMOS limit stays 0.86 um.
     - ``tests/test_place.py::test_widest_finger_stays_whole_and_one_step_more_folds`` on ``tests/cases/place/widest.spice`` (0.89 um stays whole, 0.895 um folds into two, and the gate keeps pSD.i inside the pSD).
   * - U4
     - With the 75 um bias cell fixed in an inner row, tapcell's default 2 um halo cut three rows, and the rows above and below got a tap at every distance, so their free runs fell to 70 sites. The cut costs about 44 um2 per mux at 16 muxes.
     - medium
     - The bias cell goes in the first or last row, with a halo of 0 on ``cut_rows`` and ``tapcell``, which the platform's ``tapcell.tcl`` now uses. This does not make the cut free (row F18).
     - ``studies/wide_block_rows.py`` through ``tests/test_wide_block.py``: the flow's floorplan and tap steps on a LEF-only stand-in 75.36 um wide in the middle row of seven with a halo of 2 um left rows 1, 2, 4 and 5 without a run of 142 sites. The bias cell itself is placed in the middle of the routed block's last row with a halo of 0 (``block/place_bias.tcl``, ``tests/test_block.py::test_routed_block_holds_the_bias_cell_fixed_in_the_last_row``, and signoff ``routed``).
   * - U5
     - The Metal2 tracks sat at 0.85, 1.26, 1.67 and 2.08 um and the Via2 rows at 0.85, 1.26, 1.68 and 2.09 um. A Via2 landing on row 1.68 (1.58 to 1.78 um) came 0.20 um from a wire on track 2.08, where Mn.b needs 0.21 um, and a block's access stack on a pin at track 1.68 lands the same pad.
     - medium
     - The Metal2 tracks are the Via2 rows, each kept only where a landing on it keeps Mn.b from a wire on the next track. The Metal2 landing of a block's access stack keeps Mn.b from every Metal2 shape of the cell that it does not touch, the pin's own included. ``bs_buf_1``'s crossing moved from 2.08 to 2.09 um, and its LEF, libraries and datasheet were rebuilt. No figure of its libraries moved by more than 0.04 %.
     - ``tests/test_template.py`` (the track values and the landing's space to each next track), ``tests/test_access.py`` on ``tests/cases/access/next_track.lef`` (a wire on 2.09 passes, one on 2.08 of another net or of the pin's own fails), the router's landing tests in ``tests/test_route_metal3.py``, the case ``via2_rows`` (clean in signoff ``drc`` and ``lvs``), and signoff ``drc``, ``lvs``, ``lef``, ``abutment`` and ``routed`` of ``bs_buf_1``.
   * - F14
     - A PMOS finger wider than 0.89 um carries its poly end cap (Gat.c, 0.18 um) past the half of Gat.b that is its share of the space to the VDD edge. The row above is flipped about that edge, so an end cap of a flipped cell at the same x comes closer than Gat.b or joins this one, a short between two gate nets. A draft of ``lane_rows`` with 1.02 um fingers failed signoff ``drc`` on Gat.b at (0.637, 2.875). The plan's limit of 1.02 um (row U3) does not hold against it, and the mux's 5 um capacitor XMCP had fingers of 1.0 um.
     - high
     - The placer keeps each row's end caps half of Gat.b from the cell's edge, which gives 0.89 um for a PMOS finger. NMOS fingers already keep pSD.j (0.30 um) from the VSS edge, which leaves their end caps 0.12 um from it. ``bs_inv_1`` and ``bs_buf_1`` draw 0.89 um fingers at most, so their layouts are unchanged, and XMCP now folds into six fingers.
     - ``tests/test_place.py::test_widest_finger_stays_whole_and_one_step_more_folds`` (the widest PMOS end cap stops exactly half of Gat.b short of the VDD edge, the NMOS one at least that far from the VSS edge) and ``test_wide_devices_fold``, and the ``lane_rows`` case with 0.89 um fingers in its flipped rows. No drawn case puts two flipped rows of the widest PMOS fingers at one x. Signoff ``abutment`` does so for the library cells, whose widest PMOS finger is 0.89 um.
   * - F15
     - In the mux, XMDF and XMDN share the ``sleepd`` strip in the searched order, but PMOS-only columns stand between them, so the shared strip stretched one active 16 um along the NMOS row, under the lower lane's XRDS and XRT2. The kit's maximal deck flagged Act.c, Gat.c, Gat.f, Sal.c, Cnt.f, Cnt.j and Rhi.d between x = 4.2 and 17.2 um on the unrouted placement.
     - high
     - A shared strip is broken when its column's place stretches it as far as a break would stand, so that no active runs under the other row's columns or the lane. The static cells and the placement cases are unchanged.
     - ``tests/test_mux_layout.py::test_no_shared_strip_runs_under_the_lower_lane``, which fails on the placer before the fix with the ``sleepd`` strip. The unrouted mux placement with its ties and dogbones is clean in the kit's default deck (``run_drc.py --mp=2 --no_density`` on a drawing of the placement without wires, 2026-12-24), which is a run and not a test.
   * - F16
     - A well tie with no PMOS on one side cuts the PMOS row's pSD to the cell's side, and that cut also took the own pSD of every upper-lane resistor beyond it. The kit's default deck passed the drawing, and LVS found one ``rhigh`` fewer. Four of the mux's load resistors were lost this way in its first routed drawing.
     - high
     - The cut leaves each resistor's own implant (its span, Rhi.c beyond its body). The static cells and the other placement cases are unchanged.
     - ``tests/cases/place/lane_tie.spice`` through ``signoff/cases.toml`` (signoff ``lvs`` failed it before the fix with ``rhigh: 1 in the layout, 2 in the schematic`` and passes after it; ``drc`` passed it both times).
   * - F17
     - A strip that two fingers share was left without a contact whenever its net joined only two devices' diffusions, as the junction of a series stack may be. Where either device folds into fingers, the net lies on several strips, and each uncontacted one became a net of its own: in the mux, n0, n1 and f2 each fell into three pieces, and LVS counted 21 NMOS devices against 15 and 35 nets against 29.
     - high
     - A shared strip goes without a contact only where its net joins two single-finger devices of equal width there, so that the strip is the net's only diffusion. The mux grows from 193 to 195 sites. The static cells and the other placement cases are unchanged.
     - ``tests/test_place.py::test_internal_net_of_folded_devices_is_contacted_on_every_strip`` on ``tests/cases/place/folded_series.spice`` (all five strips of n were uncontacted before the fix), ``test_nand_shares_strips_and_columns`` for the junction that keeps no contact, and signoff ``drc`` and ``lvs`` of ``folded_series`` through ``signoff/cases.toml``.
   * - F18
     - With the stand-in of row U4 in the last row and a halo of 0, tapcell tapped the row under it at every distance over that row's whole width, as it taps the first and last rows of the core. That row lost every free run of 142 sites, so a block in the last row costs one row of SRMCML places, not none.
     - medium
     - Not fixed. The block leaves the row under the bias cell to static cells. A core that keeps an SRMCML row needs one row more than it would without the bias cell.
     - ``tests/test_wide_block.py::test_block_in_the_last_row_costs_no_row_its_free_run``, a listed miss (strict xfail), from the run of ``studies/wide_block_rows.py`` (``doc/block.md``, "Wide blocks").
   * - F19
     - The bias cell's compensation capacitor XMC, a 40/1 um PMOS, folds into 45 fingers of 0.89 um that share VDD strips over about 62 um. A tie could stand only at a row's start, at a break or at its end, and none of these brings the middle of XMC within LU.a, so the placer stopped with "no start, break or end of the p row puts a tie within 20.0 um of XMC".
     - high
     - Where no start, break or end reaches, a tie splits a strip that two fingers share on the row's own rail, VSS in the NMOS row and VDD in the PMOS row, and each side keeps a contacted strip of its own. A strip of any other net is never split. The fallback runs only where the old slots do not reach, so the mux, the static cells and the other placement cases keep their placements.
     - ``tests/test_ties.py::test_long_device_takes_ties_in_split_rail_strips`` (both rows), ``test_long_device_without_rail_strips_fails`` and ``test_tie_splits_only_a_rail_strip``, and signoff ``drc`` and ``lvs`` of ``tie_split`` through ``signoff/cases.toml``.
   * - F20
     - The negotiation router walked a path's own run on its layer back to the via that entered the layer by recursion, a step a call. On the bias cell, 380 sites wide, a straight run took more steps than Python's recursion limit, and the first round stopped with a RecursionError.
     - high
     - The walk is a loop: it goes back to a state whose run is known, then builds the run forward.
     - ``tests/test_route_search.py::test_a_run_longer_than_the_recursion_limit_is_walked``, which fails on the recursive walk.
   * - F21
     - A negotiation whose nets no longer crossed still stopped the cell when its last pass found a gap under the space, or a piece under the least area, that no legal box could close. The bias cell reached no crossing in 11 rounds with the recipe's groups and 24 rounds with another grouping, and both runs stopped there ("nb: no room to mend Metal1 at (102.530, 1.575)").
     - high
     - Such a gap counts as a crossing: the steps of every net within reach of it gain history, its net goes first, and the next round routes every net again. A mend is drawn as a wire of its net, so the rip-up takes it. The bias cell then routed in 13 rounds, and in 17 rounds on its final placement.
     - ``tests/test_route_metal3.py::test_a_gap_no_mend_closes_is_routed_again``, ``test_a_gap_no_mend_closes_in_the_last_round_fails``, ``test_a_finish_error_without_a_place_stops_at_once`` and ``test_a_mend_goes_with_its_net_on_rip_up`` (which fails on a mend drawn as a fixed shape).
   * - F22
     - Resistors of one model abut their implants, and an ``rppd`` keeps pSD.b from an ``rhigh``, but the gap was kept only between neighbours of one group. In the bias cell the last ``rppd`` of R_ref (group 1) and the replica's ``rhigh`` (group 2) abutted, their EXTBlock and implants merged, and the kit's deck read the ``rppd`` heads as ``rhigh`` heads: Rhi.d at three heads and Rppd.c at two.
     - high
     - The lane's last resistor so far, across groups, decides the gap before the next one.
     - ``tests/test_place.py::test_rppd_and_rhigh_of_two_groups_keep_their_implants_apart`` in both orders, and signoff ``drc`` of ``bs_mcml_bias``.
   * - F23
     - The router priced a via that overlapped another via of its own net as a crossing of its own net, which no round counts, so two Via1 cuts of one net stood 0.12 um apart and drew one 0.31 um cut (V1.a) in the bias cell.
     - high
     - A via within the space of another via of its own net or its access stack is refused, not priced.
     - ``tests/test_route_metal3.py::test_a_via_over_its_own_nets_via_is_no_crossing`` for its own net, its access stack and another net, and signoff ``drc`` of ``bs_mcml_bias``.
   * - F24
     - Two Via1 cuts of different nets stood exactly V1.b (0.22 um) apart, one on the VRFP track and one on the Metal2 row below it. The kit's deck passes that, but Magic reads the kit's via layers with a closing of 0.11 um (``ihp-sg13g2-cifin.tech``: grow 5, grow 105, shrink 105), which joins cuts up to 0.22 um apart into one contact. signoff's extraction then joined R_ref's two ends to VRFP, and ``lvs`` failed with 21 nets against 24. The kit's KLayout LVS extracted the same drawing with every net apart. ``magic`` ``select short`` found the path.
     - high
     - The router keeps Via1 and Via2 cuts one grid step past V1.b and Vn.b, from cuts of its own net too. This is stricter than the deck, and no check was changed. The static cells' routes and LEFs are unchanged.
     - ``tests/test_route_metal3.py::test_cuts_of_two_nets_keep_a_step_past_the_least_space`` for Via1 and Via2, and signoff ``lvs`` of ``bs_mcml_bias`` (47 devices and 5 ports match).
   * - F25
     - The bias cell places in 386 sites (185.28 um) with ten ties of its own, against the architecture's estimate of about 130 um. Its lower half holds 139.4 sites of NMOS and 135.5 sites of resistor bodies (six ``rhigh`` and R_ref's two 19.6 um ``rppd`` segments), and its upper half 233.9 sites of PMOS, of which XMC's 45 fingers take about 62 um. The estimate counted neither XMC nor the eight output copies on each mirror side that the second sizing pass added.
     - low
     - Not fixed. The cell is a block with its wells tied inside, so its width costs area only: 545 um2, or 34.0 um2 a mux for 16 muxes, against the 24 um2 of the estimate. One row with one gate band cannot hold it in much under 280 sites, because its lower half alone holds about 277 sites of content.
     - ``tests/test_mux_breakdown.py::test_bias_lower_lane_holds_its_eight_resistor_bodies`` (hand figure 65.06 um of bodies) and ``test_bias_places_with_every_active_in_reach_of_a_tie``; README, "The bias cell".
   * - F26
     - The kit's MOS model takes ``ng`` as the finger count, and a narrow finger carries less current for its width. The schematics stated no fingers, so the benches ran each device as one wide finger while the layout folds it. The extracted bias cell gave VRFN 0.924 V and VRFP 0.243 V at ss against 0.912 and 0.210 V on the schematic. With the fingers stated, the loop's phase margin at ss with no load fell from 48.7 to 39.5 degrees on the schematic and to 33.6 degrees after extraction, against 45, and the swing's sensitivity at ss rose from 1.38 to 1.64 V/V, against 1.5.
     - high
     - Each schematic device of the SRMCML cells states ``ng`` as the fingers it is drawn with, and the placer lists a device drawn in more fingers than its stated ``ng``. The extracted bias cell's VRFN and VRFP then equal the schematic's. The compensation and the replica are not yet sized again for the narrow fingers, so the two rows stay open.
     - ``tests/test_place.py::test_every_library_schematic_states_the_fingers_it_is_drawn_with`` and ``test_an_unstated_fold_is_found``; ``blocksynth:spec:bias_phase_margin/schematic`` and ``blocksynth:spec:mcml_swing_sensitivity/schematic`` in ``signoff/pending``, from signoff's spec check of 2026-12-24 on the schematics as committed at 1f8417d (``studies/mcml_sizing.md``, "After the bias cell's extraction").
   * - F27
     - The bias cell's tail-bias copy XMB1 is not saturated. XMB2's diode drop leaves it little drain voltage, and at tt it carries 14.3 uA where its W/L copies 20 uA from XMD, so the amplifier's tail, the cascode shift and the output copies run at 0.716 of their sizing. The cell draws 101.3 uA from VDD where the hand sum of its mirror copies gives 127.5 uA.
     - medium
     - Not fixed. The lower tail current lowers the amplifier's gain-bandwidth, which bears on ``bias_settle`` at ss; XMB2 and XMB1 are to be sized again with the compensation (F26). The library's figures are the simulated ones, so they are right for the cell as drawn.
     - ``make handcheck`` (``tests/test_handcheck.py::test_bias_library_meets_hand_checks``, VDD current at 0.794 of the hand sum, band 0.67 to 1.5), and the branch currents from the drops across XRB1 and XRD in an operating point of the cell alone at tt (2026-12-24); README, "Hand checks".
   * - F28
     - In the bias cell's characteriser the asleep probe muxes had ACTIVE and S exchanged: they were awake with S low, so the asleep pin capacitance was that of another awake state. It was found by reading the deck, before any library written from it was committed.
     - high
     - The probe muxes take S high and ACTIVE from the load's supply when awake and from ground when asleep, as the load muxes do.
     - ``tests/test_bias.py::test_deck_puts_probes_to_sleep_by_active``.
   * - F29
     - No bench loads the mux's outputs or toggles its select input at GHz rates, so no document said that the mux then misses the stated swing.
     - medium
     - Stated in the README and ``signoff/pending``.
     - ``project:study:power``.
