// ---------------------------------------------------------------------------------------------
// mcml_xor2_1.v  functional model of the MCML exclusive OR, drive 1
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mcml_xor2_1 (A, A_N, B, B_N, Y, Y_N, VBN, VBP, SLEEP_N);
    input  A, A_N, B, B_N;
    output Y, Y_N;
    input  VBN, VBP, SLEEP_N;

    // asleep, both outputs rise to the supply
    assign Y = SLEEP_N ? A ^ B : 1'b1;
    assign Y_N = SLEEP_N ? A_N ^ B : 1'b1;
endmodule
