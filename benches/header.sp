* header: drop across each header slice of an awake mux at its full tail current
.include ../cells/bs_mcml_mux2.spice
.include ../cells/bs_mcml_bias.spice

* supplies and bias
vdd VDD 0 {vdd}
iref VDD IREF 20u
xbias IREF VRFN VRFP VDD 0 bs_mcml_bias
vhi hi 0 {vdd-0.03}
vlo lo 0 {vdd-0.35}

* awake mux, each slice carrying its one tail
xdut lo hi hi VDD z zn VRFN VRFP VDD 0 bs_mcml_mux2

.tran 0.1n 200n
.control
run
meas tran vdd_s1 find v(vdd) at=190n
meas tran vv_s1 find v(xdut.vv1) at=190n
meas tran vdd_s2 find v(vdd) at=190n
meas tran vv_s2 find v(xdut.vv2) at=190n
.endc
.end
