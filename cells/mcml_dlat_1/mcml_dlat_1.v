// ---------------------------------------------------------------------------------------------
// mcml_dlat_1.v  functional model of the MCML D latch, drive 1
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mcml_dlat_1 (D, D_N, CLK, CLK_N, Q, Q_N, VBN, VBP, SLEEP_N);
    input  D, D_N, CLK, CLK_N;
    output Q, Q_N;
    input  VBN, VBP, SLEEP_N;

    // power-up state 0, as the sign-off entry's start
    reg state = 1'b0;

    // transparent while CLK is high; asleep, the state is lost
    always @(*)
        if (!SLEEP_N)
            state = 1'bx;
        else if (CLK)
            state = D;

    // asleep, both outputs rise to the supply
    assign Q   = SLEEP_N ? state  : 1'b1;
    assign Q_N = SLEEP_N ? ~state : 1'b1;
endmodule
