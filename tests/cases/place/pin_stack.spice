* pin_stack: a block router's via stack on an input pad beside full bias tracks and Metal3, no devices
.subckt pin_stack A VRFN VRFP VDD VSS
.ends pin_stack
