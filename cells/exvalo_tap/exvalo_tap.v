// exvalo_tap well and substrate tie, hand-written
`timescale 1ns/10ps
`celldefine
module exvalo_tap ();
endmodule
`endcelldefine
