* dogbone: a 0.15 um device with a long gate in each row, each sharing a strip with a wider device
.subckt dogbone A B Y VDD VSS
XMNW Y A nb VSS sg13_lv_nmos w=0.15u l=4u ng=1
XMNS nb B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPW Y A pb VDD sg13_lv_pmos w=0.15u l=8u ng=1
XMPS pb B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends dogbone
