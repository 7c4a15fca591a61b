* bias cell without its PMOS output copies, a hand-check case
.subckt bs_mcml_bias IREF VRFN VRFP VDD VSS

* reference diode, degenerated like every tail
XMD IREF VRFN ds VSS sg13_lv_nmos w=2u l=1u ng=3
XRD ds VSS VSS rhigh w=0.5u l=5u b=0
XRN IREF VRFN VSS rhigh w=0.5u l=0.96u b=0

* replica of the conducting path of stage 2, data and select gates on the replica's virtual rail
XMHR vvr VSS VDD VDD sg13_lv_pmos w=2.67u l=0.13u ng=3
XMLR rlr VRFP vvr VDD sg13_lv_pmos w=1.1u l=0.3u ng=2
XRLR rlr rl VSS rhigh w=0.5u l=4.9u b=0
XMUR rl vvr rm VSS sg13_lv_nmos w=4u l=0.13u ng=5
XMSR rm vvr rt VSS sg13_lv_nmos w=2u l=0.13u ng=3
XMTR rt VRFN rts VSS sg13_lv_nmos w=2u l=1u ng=3
XRTR rts VSS VSS rhigh w=0.5u l=5u b=0

* reference level: IREF through R_ref under its own header slice
XMHF vvf VSS VDD VDD sg13_lv_pmos w=2.67u l=0.13u ng=3
XRF1 vvf refm VSS rppd w=0.5u l=19.6u b=0
XRF2 refm ref VSS rppd w=0.5u l=19.6u b=0
XMTF ref VRFN rfs VSS sg13_lv_nmos w=2u l=1u ng=3
XRTF rfs VSS VSS rhigh w=0.5u l=5u b=0

* amplifier tail bias, a low-voltage copy of the tail current
XMB1 pb VRFN bs VSS sg13_lv_nmos w=2u l=1u ng=3
XRB1 bs VSS VSS rhigh w=0.5u l=5u b=0
XMB2 pb pb VDD VDD sg13_lv_pmos w=1u l=1u ng=2
XMB3 nb pb VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XMB4 nb nb VSS VSS sg13_lv_nmos w=2u l=1u ng=3
XMTA cs nb VSS VSS sg13_lv_nmos w=2u l=1u ng=3

* input pair: VRFP rises when the replica level rl is above ref
XMA1 pa ref cs VSS sg13_lv_nmos w=4u l=0.5u ng=5
XMA2 pr rl cs VSS sg13_lv_nmos w=4u l=0.5u ng=5
XMA3 pa pa VDD VDD sg13_lv_pmos w=1u l=1u ng=2
XMA4 pr pr VDD VDD sg13_lv_pmos w=1u l=1u ng=2

* output stage mirrors
XMA7 nm pa VDD VDD sg13_lv_pmos w=1u l=1u ng=2
XMA8 nmd nm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=3

* cascode on the NMOS mirror diode, its gate one PMOS shift above VRFP
* The cascode holds XMA8's drain near VRFP, where the output copies' drains sit, instead of at nm.
* The hold is kept partial, because an exact hold makes VRFP follow VRFN's slower settling past 200 ns.
XMA9 nm nmc nmd VSS sg13_lv_nmos w=2u l=0.5u ng=3
XMS1 VSS VRFP nmc VDD sg13_lv_pmos w=4u l=0.5u ng=5
XMB5 nmc pb VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1

* output copies, eight of each mirror side
XMO3 VRFP nm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=3
XMO4 VRFP nm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=3
XMO7 VRFP nm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=3
XMO8 VRFP nm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=3
XMO11 VRFP nm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=3
XMO12 VRFP nm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=3
XMO15 VRFP nm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=3
XMO16 VRFP nm VSS VSS sg13_lv_nmos w=2u l=0.5u ng=3

* compensation, to VDD because VRFP sets the loads' source-gate voltage
XMC VDD VRFP VDD VDD sg13_lv_pmos w=40u l=1u ng=45
.ends bs_mcml_bias
