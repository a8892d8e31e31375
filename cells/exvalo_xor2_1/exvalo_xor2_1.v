// exvalo_xor2_1 two-input exclusive OR, hand-written
`timescale 1ns/10ps
`celldefine
module exvalo_xor2_1 (A, B, X);
    input A;
    input B;
    output X;

    // function
    xor (X, A, B);
endmodule
`endcelldefine
