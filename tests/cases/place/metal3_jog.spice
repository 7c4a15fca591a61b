* metal3_jog: two strips of A joined by a vertical Metal3 jog past B's walls on Metal1 and Metal2, no devices
.subckt metal3_jog A B VDD VSS
.ends metal3_jog
