* tie_unreached: an NMOS gate so long that ties at both ends of its active leave its middle out of reach
.subckt tie_unreached A Y VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=41u ng=1
.ends tie_unreached
