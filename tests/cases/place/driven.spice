* driven: an output that also drives a gate, and bias inputs that reach only switch sources
.subckt driven A Z ZN VRFN VRFP VDD VSS
XMP ZN A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN ZN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF Z ZN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRZ Z VSS VSS rhigh w=0.5u l=3.6u b=0
XSN tn A VRFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSP tp A VRFP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends driven
