* bias_loop: power-up, late IREF and small-step response of the replica loop, with no load and the full load
* the bias cell as signoff extracts it from its layout (make extract), the muxes on their schematic
.include ../cells/bs_mcml_mux2.spice
.include ../build/extracted/bs_mcml_bias.spice

* supply ramp at power-up
vdd VDD 0 pwl(0 0 10n {vdd})
vhi hi 0 pwl(0 0 10n {vdd-0.03})
vlo lo 0 pwl(0 0 10n {vdd-0.35})

* no load: bias cell alone
iref_none VDD iref_none pwl(0 0 10n 20u)
xnone iref_none vrfn_none vrfp_none VDD 0 bs_mcml_bias

* full load: 16 awake muxes (32 tails) and 0.5 pF of wire on each bias net
iref_full VDD iref_full pwl(0 0 10n 20u)
xfull iref_full vrfn_full vrfp_full VDD 0 bs_mcml_bias
cwn_full vrfn_full 0 0.5p
cwp_full vrfp_full 0 0.5p
xf0 lo hi hi VDD fz0 fzn0 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf1 hi lo hi VDD fz1 fzn1 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf2 lo hi hi VDD fz2 fzn2 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf3 hi lo hi VDD fz3 fzn3 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf4 lo hi hi VDD fz4 fzn4 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf5 hi lo hi VDD fz5 fzn5 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf6 lo hi hi VDD fz6 fzn6 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf7 hi lo hi VDD fz7 fzn7 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf8 lo hi hi VDD fz8 fzn8 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf9 hi lo hi VDD fz9 fzn9 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf10 lo hi hi VDD fz10 fzn10 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf11 hi lo hi VDD fz11 fzn11 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf12 lo hi hi VDD fz12 fzn12 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf13 hi lo hi VDD fz13 fzn13 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf14 lo hi hi VDD fz14 fzn14 vrfn_full vrfp_full VDD 0 bs_mcml_mux2
xf15 hi lo hi VDD fz15 fzn15 vrfn_full vrfp_full VDD 0 bs_mcml_mux2

* full load with IREF arriving 300 ns after the supply
iref_late VDD iref_late pwl(0 0 300n 0 310n 20u)
xlate iref_late vrfn_late vrfp_late VDD 0 bs_mcml_bias
cwn_late vrfn_late 0 0.5p
cwp_late vrfp_late 0 0.5p
xl0 lo hi hi VDD lz0 lzn0 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl1 hi lo hi VDD lz1 lzn1 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl2 lo hi hi VDD lz2 lzn2 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl3 hi lo hi VDD lz3 lzn3 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl4 lo hi hi VDD lz4 lzn4 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl5 hi lo hi VDD lz5 lzn5 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl6 lo hi hi VDD lz6 lzn6 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl7 hi lo hi VDD lz7 lzn7 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl8 lo hi hi VDD lz8 lzn8 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl9 hi lo hi VDD lz9 lzn9 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl10 lo hi hi VDD lz10 lzn10 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl11 hi lo hi VDD lz11 lzn11 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl12 lo hi hi VDD lz12 lzn12 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl13 hi lo hi VDD lz13 lzn13 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl14 lo hi hi VDD lz14 lzn14 vrfn_late vrfp_late VDD 0 bs_mcml_mux2
xl15 hi lo hi VDD lz15 lzn15 vrfn_late vrfp_late VDD 0 bs_mcml_mux2

* small steps into the reference node move VRFP as a step of the loop's set point
istep_none 0 xnone.ref pwl(0 0 1000n 0 1000.1n 0.2u)
istep_full 0 xfull.ref pwl(0 0 1000n 0 1000.1n 0.2u)

.tran 0.1n 900n
.control
set wr_singlescale
set wr_vecnames
run
wrdata powerup_none.txt v(vrfp_none)
wrdata powerup_full.txt v(vrfp_full)
wrdata late_full.txt v(vrfp_late)
echo "t0_powerup_none = 0"
echo "t0_powerup_full = 0"
echo "t0_late_full = 3e-07"
tran 0.1n 1600n
wrdata step_none.txt v(vrfp_none)
wrdata step_full.txt v(vrfp_full)
echo "t0_step_none = 0"
echo "t0_step_full = 0"
echo "tstep_step_none = 1e-06"
echo "tstep_step_full = 1e-06"
.endc
.end
