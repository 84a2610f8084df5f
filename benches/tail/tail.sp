* tail: supply current of mcml_buf_1, mcml_xor2_1 and mcml_dlat_1 in every state
* ----------------------------------------------------------------------------------------------
* Each cell under test (xdut, xxdut, xldut) has a fixture of its own: one mcml_bias on an ideal
* 20 uA, a driver mcml_buf_1 on each input pair and a load of one mcml_buf_1. Each cell under
* test has its own VDD source (vdut, vxdut, vldut), whose current is its tail. The driver of
* mcml_buf_1 holds A high for 20 ns, then A low for 20 ns. Those of mcml_xor2_1 step one input
* at a time through A and B high, A low, B low and A high again, 10 ns each. mcml_dlat_1 is
* transparent with D high to 10 ns, holds Q high to 20 ns while D falls at 12 ns, is transparent
* with D low to 30 ns and holds Q low to 40 ns while D rises at 32 ns. benches/tail/post.py
* takes the settled current at the end of each state and prints, for each cell, the one
* farthest from 20 uA.

* supplies
vdd     vdd     0       {vdd}
vdut    vdd     vdd_dut 0
vxdut   vdd     vdd_xor 0
vldut   vdd     vdd_lat 0
vsleep  sleep_n 0       {vdd}

* ----------------------------------------------------------------------------------------------
* mcml_buf_1
* ----------------------------------------------------------------------------------------------
iref    vdd     iref    20u
xbias   iref    sleep_n vbn     vbp     vdd     0       mcml_bias

* driver inputs at the MCML levels, A high then A low
vin     in      0       pwl(0 {vdd} 20n {vdd} 20.05n {vdd - 0.3})
vin_n   in_n    0       pwl(0 {vdd - 0.3} 20n {vdd - 0.3} 20.05n {vdd})

* driver, cell under test and load
xdrive  in      in_n    a       a_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1
xdut    a       a_n     y       y_n     vbn     vbp     sleep_n vdd_dut 0       mcml_buf_1
xload   y       y_n     z       z_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1

* ----------------------------------------------------------------------------------------------
* mcml_xor2_1
* ----------------------------------------------------------------------------------------------
ixref   vdd     xor_iref 20u
xxbias  xor_iref sleep_n xor_vbn xor_vbp vdd    0       mcml_bias

* driver inputs, A falling at 10 ns and rising at 30 ns, B falling at 20 ns
vxina   xor_ina   0     pwl(0 {vdd} 10n {vdd} 10.05n {vdd - 0.3} 30n {vdd - 0.3} 30.05n {vdd})
vxina_n xor_ina_n 0     pwl(0 {vdd - 0.3} 10n {vdd - 0.3} 10.05n {vdd} 30n {vdd} 30.05n {vdd - 0.3})
vxinb   xor_inb   0     pwl(0 {vdd} 20n {vdd} 20.05n {vdd - 0.3})
vxinb_n xor_inb_n 0     pwl(0 {vdd - 0.3} 20n {vdd - 0.3} 20.05n {vdd})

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

* driver inputs, CLK falling at 10 and 30 ns and rising at 20 ns, D falling at 12 ns and
* rising at 32 ns
vlind   lat_ind   0     pwl(0 {vdd} 12n {vdd} 12.05n {vdd - 0.3} 32n {vdd - 0.3} 32.05n {vdd})
vlind_n lat_ind_n 0     pwl(0 {vdd - 0.3} 12n {vdd - 0.3} 12.05n {vdd} 32n {vdd} 32.05n {vdd - 0.3})
vlinc   lat_inc   0     pwl(0 {vdd} 10n {vdd} 10.05n {vdd - 0.3} 20n {vdd - 0.3} 20.05n {vdd}
+                       30n {vdd} 30.05n {vdd - 0.3})
vlinc_n lat_inc_n 0     pwl(0 {vdd - 0.3} 10n {vdd - 0.3} 10.05n {vdd} 20n {vdd} 20.05n {vdd - 0.3}
+                       30n {vdd - 0.3} 30.05n {vdd})

* drivers, cell under test and load
xldrvd  lat_ind lat_ind_n lat_d lat_d_n lat_vbn lat_vbp sleep_n vdd 0 mcml_buf_1
xldrvc  lat_inc lat_inc_n lat_clk lat_clk_n lat_vbn lat_vbp sleep_n vdd 0 mcml_buf_1
xldut   lat_d lat_d_n lat_clk lat_clk_n lat_q lat_q_n lat_vbn lat_vbp sleep_n vdd_lat 0
+       mcml_dlat_1
xlload  lat_q lat_q_n lat_z lat_z_n lat_vbn lat_vbp sleep_n vdd 0 mcml_buf_1

.control
tran 10p 40n 0 50p
wrdata tail_waves.txt i(vdut) i(vxdut) i(vldut)
.endc
.end
