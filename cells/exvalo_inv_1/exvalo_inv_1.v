// exvalo_inv_1 inverter, hand-written
`timescale 1ns/10ps
`celldefine
module exvalo_inv_1 (A, Y);
    input A;
    output Y;

    // function
    not (Y, A);
endmodule
`endcelldefine
