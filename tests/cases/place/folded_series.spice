* folded_series: a two-high NMOS stack whose upper device folds into fingers, so that the internal net n lies on several strips
.subckt folded_series A B Y VDD VSS
XMA Y A n VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMB n B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends folded_series
