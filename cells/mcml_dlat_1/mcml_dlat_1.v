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

    // path delays from mcml_typ_1p20V_25C.lib at 40 ps and 2.5 fF, written by mcml/verilog.py
    specify
        (D => Q) = (0.1298, 0.2489);
        (D => Q_N) = (0.1291, 0.2537);
        (D_N => Q) = (0.1298, 0.2489);
        (D_N => Q_N) = (0.1291, 0.2537);
        (posedge CLK => (Q : D)) = (0.1608, 0.3270);
        (posedge CLK => (Q_N : D)) = (0.1625, 0.3326);
        $setuphold(negedge CLK, D, 0.2070, -0.0016);
        $setuphold(negedge CLK, D_N, 0.2070, -0.0016);
    endspecify
endmodule
