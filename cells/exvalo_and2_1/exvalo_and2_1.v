// exvalo_and2_1 two-input AND, hand-written
`timescale 1ns/10ps
`celldefine
module exvalo_and2_1 (A, B, X);
    input A;
    input B;
    output X;

    // function
    and (X, A, B);
endmodule
`endcelldefine
