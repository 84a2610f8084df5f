* delay: differential delay of the MCML cells at fanout 1, with the kit's XOR2 beside
* ----------------------------------------------------------------------------------------------
* Each MCML cell under test (xdut, xxdut, xldut) has a fixture of its own: one mcml_bias on an
* ideal 20 uA, a driver mcml_buf_1 on each input pair and a load of one mcml_buf_1. Every ideal
* input switches in 20 ps, so the cells under test see their drivers' own edges. A of mcml_buf_1
* falls at 2 ns and rises at 4 ns. The inputs of mcml_xor2_1 take every arc once, one edge each
* 2 ns from 2 ns to 16 ns: A falls with B high, B falls with A low, A rises with B low, B rises
* with A high, B falls with A high, A falls with B low, B rises with A low and A rises with B
* high. mcml_dlat_1 starts transparent with D high. D falls at 2 ns and rises at 4 ns with CLK
* high. CLK falls at 6 ns, D falls at 7 ns and CLK rises at 8 ns, so Q falls from CLK. CLK falls
* again at 10 ns, D rises at 11 ns and CLK rises at 12 ns, so Q rises from CLK. The kit's
* sg13g2_xor2_1 (xkdut) takes the arcs of mcml_xor2_1 at the same times on a supply of its own,
* driven by sg13g2_buf_1 and loaded by one sg13g2_inv_1. benches/delay/post.py takes each MCML
* delay from the 0 V crossing of the switching input pair's difference to that of the output
* pair's, each CMOS delay between crossings of half the kit's supply, and prints each cell's
* worst.

* supplies
vdd     vdd     0       {vdd}
vdut    vdd     vdd_dut 0
vxdut   vdd     vdd_xor 0
vldut   vdd     vdd_lat 0
vsleep  sleep_n 0       {vdd}
vkit    vdd_kit 0       {vdd}

* ----------------------------------------------------------------------------------------------
* mcml_buf_1
* ----------------------------------------------------------------------------------------------
iref    vdd     iref    20u
xbias   iref    sleep_n vbn     vbp     vdd     0       mcml_bias

* driver inputs at the MCML levels, A falling then rising
vin     in      0       pwl(0 {vdd} 2n {vdd} 2.02n {vdd - 0.3} 4n {vdd - 0.3} 4.02n {vdd})
vin_n   in_n    0       pwl(0 {vdd - 0.3} 2n {vdd - 0.3} 2.02n {vdd} 4n {vdd} 4.02n {vdd - 0.3})

* driver, cell under test and load
xdrive  in      in_n    a       a_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1
xdut    a       a_n     y       y_n     vbn     vbp     sleep_n vdd_dut 0       mcml_buf_1
xload   y       y_n     z       z_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1

* ----------------------------------------------------------------------------------------------
* mcml_xor2_1
* ----------------------------------------------------------------------------------------------
ixref   vdd     xor_iref 20u
xxbias  xor_iref sleep_n xor_vbn xor_vbp vdd    0       mcml_bias

* driver inputs, A switching at 2, 6, 12 and 16 ns, B at 4, 8, 10 and 14 ns
vxina   xor_ina   0     pwl(0 {vdd} 2n {vdd} 2.02n {vdd - 0.3} 6n {vdd - 0.3} 6.02n {vdd}
+                       12n {vdd} 12.02n {vdd - 0.3} 16n {vdd - 0.3} 16.02n {vdd})
vxina_n xor_ina_n 0     pwl(0 {vdd - 0.3} 2n {vdd - 0.3} 2.02n {vdd} 6n {vdd} 6.02n {vdd - 0.3}
+                       12n {vdd - 0.3} 12.02n {vdd} 16n {vdd} 16.02n {vdd - 0.3})
vxinb   xor_inb   0     pwl(0 {vdd} 4n {vdd} 4.02n {vdd - 0.3} 8n {vdd - 0.3} 8.02n {vdd}
+                       10n {vdd} 10.02n {vdd - 0.3} 14n {vdd - 0.3} 14.02n {vdd})
vxinb_n xor_inb_n 0     pwl(0 {vdd - 0.3} 4n {vdd - 0.3} 4.02n {vdd} 8n {vdd} 8.02n {vdd - 0.3}
+                       10n {vdd - 0.3} 10.02n {vdd} 14n {vdd} 14.02n {vdd - 0.3})

* drivers, cell under test and load
xxdrva  xor_ina xor_ina_n xor_a xor_a_n xor_vbn xor_vbp sleep_n vdd 0 mcml_buf_1
xxdrvb  xor_inb xor_inb_n xor_b xor_b_n xor_vbn xor_vbp sleep_n vdd 0 mcml_buf_1
xxdut   xor_a xor_a_n xor_b xor_b_n xor_y xor_y_n xor_vbn xor_vbp sleep_n vdd_xor 0 mcml_xor2_1
xxload  xor_y xor_y_n xor_z xor_z_n xor_vbn xor_vbp sleep_n vdd 0 mcml_buf_1

* ----------------------------------------------------------------------------------------------
* mcml_dlat_1
* ----------------------------------------------------------------------------------------------
ilref   vdd     lat_iref 20u
xlbias  lat_iref sleep_n lat_vbn lat_vbp vdd    0       mcml_bias

* driver inputs, D switching at 2, 4, 7 and 11 ns, CLK at 6, 8, 10 and 12 ns
vlind   lat_ind   0     pwl(0 {vdd} 2n {vdd} 2.02n {vdd - 0.3} 4n {vdd - 0.3} 4.02n {vdd}
+                       7n {vdd} 7.02n {vdd - 0.3} 11n {vdd - 0.3} 11.02n {vdd})
vlind_n lat_ind_n 0     pwl(0 {vdd - 0.3} 2n {vdd - 0.3} 2.02n {vdd} 4n {vdd} 4.02n {vdd - 0.3}
+                       7n {vdd - 0.3} 7.02n {vdd} 11n {vdd} 11.02n {vdd - 0.3})
vlinc   lat_inc   0     pwl(0 {vdd} 6n {vdd} 6.02n {vdd - 0.3} 8n {vdd - 0.3} 8.02n {vdd}
+                       10n {vdd} 10.02n {vdd - 0.3} 12n {vdd - 0.3} 12.02n {vdd})
vlinc_n lat_inc_n 0     pwl(0 {vdd - 0.3} 6n {vdd - 0.3} 6.02n {vdd} 8n {vdd} 8.02n {vdd - 0.3}
+                       10n {vdd - 0.3} 10.02n {vdd} 12n {vdd} 12.02n {vdd - 0.3})

* drivers, cell under test and load
xldrvd  lat_ind lat_ind_n lat_d lat_d_n lat_vbn lat_vbp sleep_n vdd 0 mcml_buf_1
xldrvc  lat_inc lat_inc_n lat_clk lat_clk_n lat_vbn lat_vbp sleep_n vdd 0 mcml_buf_1
xldut   lat_d lat_d_n lat_clk lat_clk_n lat_q lat_q_n lat_vbn lat_vbp sleep_n vdd_lat 0
+       mcml_dlat_1
xlload  lat_q lat_q_n lat_z lat_z_n lat_vbn lat_vbp sleep_n vdd 0 mcml_buf_1

* ----------------------------------------------------------------------------------------------
* sg13g2_xor2_1, the kit's CMOS XOR2
* ----------------------------------------------------------------------------------------------
* driver inputs at the rails, the same edges as those of mcml_xor2_1
vkina   kit_ina   0     pwl(0 {vdd} 2n {vdd} 2.02n 0 6n 0 6.02n {vdd}
+                       12n {vdd} 12.02n 0 16n 0 16.02n {vdd})
vkinb   kit_inb   0     pwl(0 {vdd} 4n {vdd} 4.02n 0 8n 0 8.02n {vdd}
+                       10n {vdd} 10.02n 0 14n 0 14.02n {vdd})

* drivers, cell under test and load
xkdrva  kit_a   kit_ina vdd_kit 0       sg13g2_buf_1
xkdrvb  kit_b   kit_inb vdd_kit 0       sg13g2_buf_1
xkdut   kit_x   kit_a   kit_b   vdd_kit 0       sg13g2_xor2_1
xkload  kit_z   kit_x   vdd_kit 0       sg13g2_inv_1

* the solver's error control at trtol=1 keeps its step short through every edge, and the
* largest step of 20 ps bounds the settled parts
.option trtol=1

.control
tran 10p 18n 0 20p
wrdata delay_waves.txt v(a) v(a_n) v(y) v(y_n) v(xor_a) v(xor_a_n) v(xor_b) v(xor_b_n)
+ v(xor_y) v(xor_y_n) v(kit_a) v(kit_b) v(kit_x) v(vdd_kit)
+ v(lat_d) v(lat_d_n) v(lat_clk) v(lat_clk_n) v(lat_q) v(lat_q_n)
.endc
.end
