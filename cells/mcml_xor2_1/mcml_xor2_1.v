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

    // path delays from mcml_typ_1p20V_25C.lib at 40 ps and 2.5 fF, written by mcml/verilog.py
    specify
        (A => Y) = (0.1191, 0.1742);
        (A => Y_N) = (0.1186, 0.1747);
        (A_N => Y) = (0.1191, 0.1742);
        (A_N => Y_N) = (0.1186, 0.1747);
        (B => Y) = (0.0692, 0.1034);
        (B => Y_N) = (0.0690, 0.1035);
        (B_N => Y) = (0.0692, 0.1034);
        (B_N => Y_N) = (0.0690, 0.1035);
    endspecify
endmodule
