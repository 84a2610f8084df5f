// ---------------------------------------------------------------------------------------------
// mcml_routed.v  four-bit MCML key mixing, buffered inputs, latched outputs
// ---------------------------------------------------------------------------------------------
module mcml_routed (D, D_N, K, K_N, Y, Y_N, CLK, CLK_N, IREF, SLEEP_N);
    input  [3:0] D, D_N, K, K_N;
    output [3:0] Y, Y_N;
    input  CLK, CLK_N, IREF, SLEEP_N;

    wire   [3:0] data, data_n, key, key_n, mixed, mixed_n;
    wire   VBN, VBP;

    // bias
    mcml_bias bias (.IREF(IREF), .SLEEP_N(SLEEP_N), .VBN(VBN), .VBP(VBP));

    // bit 0
    mcml_buf_1  data_buffer_0 (.A(D[0]), .A_N(D_N[0]), .Y(data[0]), .Y_N(data_n[0]),
                               .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));
    mcml_buf_1  key_buffer_0  (.A(K[0]), .A_N(K_N[0]), .Y(key[0]), .Y_N(key_n[0]),
                               .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));
    mcml_xor2_1 mix_0         (.A(data[0]), .A_N(data_n[0]), .B(key[0]), .B_N(key_n[0]),
                               .Y(mixed[0]), .Y_N(mixed_n[0]), .VBN(VBN), .VBP(VBP),
                               .SLEEP_N(SLEEP_N));
    mcml_dlat_1 latch_0       (.D(mixed[0]), .D_N(mixed_n[0]), .CLK(CLK), .CLK_N(CLK_N),
                               .Q(Y[0]), .Q_N(Y_N[0]), .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));

    // bit 1
    mcml_buf_1  data_buffer_1 (.A(D[1]), .A_N(D_N[1]), .Y(data[1]), .Y_N(data_n[1]),
                               .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));
    mcml_buf_1  key_buffer_1  (.A(K[1]), .A_N(K_N[1]), .Y(key[1]), .Y_N(key_n[1]),
                               .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));
    mcml_xor2_1 mix_1         (.A(data[1]), .A_N(data_n[1]), .B(key[1]), .B_N(key_n[1]),
                               .Y(mixed[1]), .Y_N(mixed_n[1]), .VBN(VBN), .VBP(VBP),
                               .SLEEP_N(SLEEP_N));
    mcml_dlat_1 latch_1       (.D(mixed[1]), .D_N(mixed_n[1]), .CLK(CLK), .CLK_N(CLK_N),
                               .Q(Y[1]), .Q_N(Y_N[1]), .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));

    // bit 2
    mcml_buf_1  data_buffer_2 (.A(D[2]), .A_N(D_N[2]), .Y(data[2]), .Y_N(data_n[2]),
                               .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));
    mcml_buf_1  key_buffer_2  (.A(K[2]), .A_N(K_N[2]), .Y(key[2]), .Y_N(key_n[2]),
                               .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));
    mcml_xor2_1 mix_2         (.A(data[2]), .A_N(data_n[2]), .B(key[2]), .B_N(key_n[2]),
                               .Y(mixed[2]), .Y_N(mixed_n[2]), .VBN(VBN), .VBP(VBP),
                               .SLEEP_N(SLEEP_N));
    mcml_dlat_1 latch_2       (.D(mixed[2]), .D_N(mixed_n[2]), .CLK(CLK), .CLK_N(CLK_N),
                               .Q(Y[2]), .Q_N(Y_N[2]), .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));

    // bit 3
    mcml_buf_1  data_buffer_3 (.A(D[3]), .A_N(D_N[3]), .Y(data[3]), .Y_N(data_n[3]),
                               .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));
    mcml_buf_1  key_buffer_3  (.A(K[3]), .A_N(K_N[3]), .Y(key[3]), .Y_N(key_n[3]),
                               .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));
    mcml_xor2_1 mix_3         (.A(data[3]), .A_N(data_n[3]), .B(key[3]), .B_N(key_n[3]),
                               .Y(mixed[3]), .Y_N(mixed_n[3]), .VBN(VBN), .VBP(VBP),
                               .SLEEP_N(SLEEP_N));
    mcml_dlat_1 latch_3       (.D(mixed[3]), .D_N(mixed_n[3]), .CLK(CLK), .CLK_N(CLK_N),
                               .Q(Y[3]), .Q_N(Y_N[3]), .VBN(VBN), .VBP(VBP), .SLEEP_N(SLEEP_N));
endmodule
