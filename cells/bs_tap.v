// bs_tap functional model
`timescale 1ns/1ps
module bs_tap ();
endmodule
