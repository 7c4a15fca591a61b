* bs_mcml_mux2: Z = S ? D1 : D0, ZN = !Z, both released low while ACTIVE = 0
.subckt bs_mcml_mux2 D0 D1 S ACTIVE Z ZN VRFN VRFP VDD VSS

* sleep driver for both header slices
XMNA sleep ACTIVE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA sleep ACTIVE VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1

* bias isolation: switches that open while the cell sleeps, and weak paths that always hold the bias levels
XMSP loadbias ACTIVE VRFP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSN tailbias sleep VRFN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMWP loadbias VDD VRFP VSS sg13_lv_nmos w=0.15u l=8u ng=1
XMWN tailbias VSS VRFN VDD sg13_lv_pmos w=0.15u l=4u ng=1
XMCP VDD loadbias VDD VDD sg13_lv_pmos w=5u l=1u ng=6

* kick cancellation: XMDP forms its channel as the four loads lose theirs, and XMDN loses its channel as
* the tails go linear, so neither bias node moves at sleep entry or wake
XMDP sleepd loadbias sleepd VDD sg13_lv_pmos w=3.6u l=0.3u ng=5
XMDN sleepd tailbias sleepd VSS sg13_lv_nmos w=2u l=0.9u ng=3

* sleepd rises about 1 ns after sleep, so that the dummies move after XMSN has opened and along with the
* virtual rails; XMDF pulls it down as soon as ACTIVE rises, so that at the wake they move before XMSN closes
XRDS sleep sleepd VSS rhigh w=0.5u l=6u b=0
XMDF sleepd ACTIVE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* stage 1: buffers S into st (S) and sn (!S)
XMH1 vv1 sleep VDD VDD sg13_lv_pmos w=2.67u l=0.13u ng=3
XML1N snr loadbias vv1 VDD sg13_lv_pmos w=1.1u l=0.3u ng=2
XRL1N snr sn VDD rhigh w=0.5u l=4.9u b=0
XML1T str loadbias vv1 VDD sg13_lv_pmos w=1.1u l=0.3u ng=2
XRL1T str st VDD rhigh w=0.5u l=4.9u b=0
XMN1 sn S t1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMF1 st sn t1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMT1 t1 tailbias ts1 VSS sg13_lv_nmos w=2u l=1u ng=3
XRT1 ts1 VSS VSS rhigh w=0.5u l=5u b=0

* stage 2: ZN falls for (S . D1) + (!S . D0), the select device at the bottom of each pair
XMH2 vv2 sleep VDD VDD sg13_lv_pmos w=2.67u l=0.13u ng=3
XML2N znr loadbias vv2 VDD sg13_lv_pmos w=1.1u l=0.3u ng=2
XRL2N znr ZN VDD rhigh w=0.5u l=4.9u b=0
XML2Z zr loadbias vv2 VDD sg13_lv_pmos w=1.1u l=0.3u ng=2
XRL2Z zr Z VDD rhigh w=0.5u l=4.9u b=0
XMD1 ZN D1 n1 VSS sg13_lv_nmos w=4u l=0.13u ng=5
XMS1 n1 st t2 VSS sg13_lv_nmos w=2u l=0.13u ng=3
XMD0 ZN D0 n0 VSS sg13_lv_nmos w=4u l=0.13u ng=5
XMS0 n0 sn t2 VSS sg13_lv_nmos w=2u l=0.13u ng=3

* feedback pair on the OR side, stacked like the data pairs so that both sides load the tail alike
XMF2 Z ZN f2 VSS sg13_lv_nmos w=4u l=0.13u ng=5
XMG2 f2 vv2 t2 VSS sg13_lv_nmos w=2u l=0.13u ng=3
XMT2 t2 tailbias ts2 VSS sg13_lv_nmos w=2u l=1u ng=3
XRT2 ts2 VSS VSS rhigh w=0.5u l=5u b=0
.ends bs_mcml_mux2
