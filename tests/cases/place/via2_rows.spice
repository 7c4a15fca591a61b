* via2_rows: a Via2 on each Metal2 row under a wire of another net on the next track, beside full bias tracks, no devices
.subckt via2_rows S0 S1 S2 S3 W0 W1 W2 W3 VRFN VRFP VDD VSS
.ends via2_rows
