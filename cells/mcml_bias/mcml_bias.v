// ---------------------------------------------------------------------------------------------
// mcml_bias.v  port model of the MCML bias cell
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// VBN and VBP are analog levels, so the model has ports and no function.
module mcml_bias (IREF, SLEEP_N, VBN, VBP);
    input  IREF, SLEEP_N;
    output VBN, VBP;
endmodule
