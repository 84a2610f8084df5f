// ---------------------------------------------------------------------------------------------
// mcml_buf_1.v  functional model of the MCML buffer, drive 1
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mcml_buf_1 (A, A_N, Y, Y_N, VBN, VBP, SLEEP_N);
    input  A, A_N;
    output Y, Y_N;
    input  VBN, VBP, SLEEP_N;

    // asleep, both outputs rise to the supply
    assign Y   = SLEEP_N ? A   : 1'b1;
    assign Y_N = SLEEP_N ? A_N : 1'b1;

    // path delays from mcml_typ_1p20V_25C.lib at 40 ps and 2.5 fF, written by mcml/verilog.py
    specify
        (A => Y) = (0.0393, 0.0575);
        (A => Y_N) = (0.0389, 0.0571);
        (A_N => Y) = (0.0393, 0.0575);
        (A_N => Y_N) = (0.0389, 0.0571);
    endspecify
endmodule
