* spread: supply energy of the MCML cells and sg13g2_xor2_1 in every input transition
* ----------------------------------------------------------------------------------------------
* Each cell under test has its own VDD source (vbuf, vxor, vlat, vkit), and nothing else draws
* from it. One mcml_bias on an ideal 20 uA biases the MCML drivers, cells under test and loads
* (those of mcml_dlat_1 have one of their own), and every output pair is loaded by one
* mcml_buf_1. The kit's sg13g2_xor2_1 is driven and loaded by sg13g2_buf_1 on a supply of their
* own. The inputs change in 20 ps at the start of each 1 ns cycle. mcml_buf_1 steps through the states 0 1 1 0 from 1 ns to 5 ns, and then both XORs
* step together through 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 (state 2 A + B) from 5 ns to 21 ns,
* each after holding state 0. So every cell takes each ordered pair of distinct input states
* once and one cycle with unchanged inputs in every state, and NED and NSD are taken over all
* of these cycles. mcml_dlat_1 starts transparent with D high and steps from 1 ns to 33 ns
* through the (D, CLK) states 00 00 01 00 10 00 11 01 01 10 00 00 01 11 10 01 10 10 11 11 10
* 00 10 00 11 00 10 01 00 10 10 11 (state 2 D + CLK). While CLK is low the stored Q is part of
* the latch's state, so it takes every ordered pair from each of its six states (D and CLK, and Q
* where CLK is low) to each of the four input states once. CLK moves 0.2 ns into its cycle, after
* D and beyond the latch's setup time, so that D and CLK falling in one cycle store the new D at
* every corner. The eight cycles that repeat an earlier pair on the way are left out of the set.
* benches/spread/post.py reads the states from the cells' inputs and the latch's Q, integrates
* the power of each cell's own source over every cycle and prints NED and NSD in percent.

* ----------------------------------------------------------------------------------------------
* MCML cells
* ----------------------------------------------------------------------------------------------
* supplies and reference
vdd     vdd     0       {vdd}
vbuf    vdd_buf 0       {vdd}
vxor    vdd_xor 0       {vdd}
vlat    vdd_lat 0       {vdd}
vsleep  sleep_n 0       {vdd}
iref    vdd     iref    20u
xbias   iref    sleep_n vbn     vbp     vdd     0       mcml_bias

* driver inputs at the MCML levels
vin     in      0       pwl(0n {vdd - 0.3} 2n {vdd - 0.3} 2.02n {vdd} 4n {vdd}
+                       4.02n {vdd - 0.3})
vin_n   in_n    0       pwl(0n {vdd} 2n {vdd} 2.02n {vdd - 0.3} 4n {vdd - 0.3} 4.02n {vdd})
vina    ina     0       pwl(0n {vdd - 0.3} 8n {vdd - 0.3} 8.02n {vdd} 9n {vdd}
+                       9.02n {vdd - 0.3} 10n {vdd - 0.3} 10.02n {vdd} 11n {vdd}
+                       11.02n {vdd - 0.3} 13n {vdd - 0.3} 13.02n {vdd} 14n {vdd}
+                       14.02n {vdd - 0.3} 15n {vdd - 0.3} 15.02n {vdd} 20n {vdd}
+                       20.02n {vdd - 0.3})
vina_n  ina_n   0       pwl(0n {vdd} 8n {vdd} 8.02n {vdd - 0.3} 9n {vdd - 0.3} 9.02n {vdd}
+                       10n {vdd} 10.02n {vdd - 0.3} 11n {vdd - 0.3} 11.02n {vdd} 13n {vdd}
+                       13.02n {vdd - 0.3} 14n {vdd - 0.3} 14.02n {vdd} 15n {vdd}
+                       15.02n {vdd - 0.3} 20n {vdd - 0.3} 20.02n {vdd})
vinb    inb     0       pwl(0n {vdd - 0.3} 6n {vdd - 0.3} 6.02n {vdd} 7n {vdd}
+                       7.02n {vdd - 0.3} 10n {vdd - 0.3} 10.02n {vdd} 13n {vdd}
+                       13.02n {vdd - 0.3} 14n {vdd - 0.3} 14.02n {vdd} 16n {vdd}
+                       16.02n {vdd - 0.3} 18n {vdd - 0.3} 18.02n {vdd} 20n {vdd}
+                       20.02n {vdd - 0.3})
vinb_n  inb_n   0       pwl(0n {vdd} 6n {vdd} 6.02n {vdd - 0.3} 7n {vdd - 0.3} 7.02n {vdd}
+                       10n {vdd} 10.02n {vdd - 0.3} 13n {vdd - 0.3} 13.02n {vdd} 14n {vdd}
+                       14.02n {vdd - 0.3} 16n {vdd - 0.3} 16.02n {vdd} 18n {vdd}
+                       18.02n {vdd - 0.3} 20n {vdd - 0.3} 20.02n {vdd})

* mcml_buf_1 driven, under test and loaded
xdrive  in      in_n    a       a_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1
xbuf    a       a_n     y       y_n     vbn     vbp     sleep_n vdd_buf 0       mcml_buf_1
xbload  y       y_n     z       z_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1

* mcml_xor2_1 driven, under test and loaded
xdrivea ina     ina_n   xa      xa_n    vbn     vbp     sleep_n vdd     0       mcml_buf_1
xdriveb inb     inb_n   xb      xb_n    vbn     vbp     sleep_n vdd     0       mcml_buf_1
xxor    xa      xa_n    xb      xb_n    xy      xy_n    vbn     vbp     sleep_n vdd_xor 0
+       mcml_xor2_1
xxload  xy      xy_n    xz      xz_n    vbn     vbp     sleep_n vdd     0       mcml_buf_1

* mcml_dlat_1 on a bias cell of its own, so that its switching leaves the others' VBN and VBP
ilref   vdd     lat_iref 20u
xlbias  lat_iref sleep_n lat_vbn lat_vbp vdd    0       mcml_bias

* driver inputs of mcml_dlat_1, D and CLK
vld     ld_in   0       pwl(0n {vdd} 1n {vdd} 1.02n {vdd - 0.3} 5n {vdd - 0.3} 5.02n {vdd}
+                       6n {vdd} 6.02n {vdd - 0.3} 7n {vdd - 0.3} 7.02n {vdd}
+                       8n {vdd} 8.02n {vdd - 0.3} 10n {vdd - 0.3} 10.02n {vdd}
+                       11n {vdd} 11.02n {vdd - 0.3} 14n {vdd - 0.3} 14.02n {vdd}
+                       16n {vdd} 16.02n {vdd - 0.3} 17n {vdd - 0.3} 17.02n {vdd}
+                       22n {vdd} 22.02n {vdd - 0.3} 23n {vdd - 0.3} 23.02n {vdd}
+                       24n {vdd} 24.02n {vdd - 0.3} 25n {vdd - 0.3} 25.02n {vdd}
+                       26n {vdd} 26.02n {vdd - 0.3} 27n {vdd - 0.3} 27.02n {vdd}
+                       28n {vdd} 28.02n {vdd - 0.3} 30n {vdd - 0.3} 30.02n {vdd})
vld_n   ld_in_n 0       pwl(0n {vdd - 0.3} 1n {vdd - 0.3} 1.02n {vdd}
+                       5n {vdd} 5.02n {vdd - 0.3} 6n {vdd - 0.3} 6.02n {vdd}
+                       7n {vdd} 7.02n {vdd - 0.3} 8n {vdd - 0.3} 8.02n {vdd}
+                       10n {vdd} 10.02n {vdd - 0.3} 11n {vdd - 0.3} 11.02n {vdd}
+                       14n {vdd} 14.02n {vdd - 0.3} 16n {vdd - 0.3} 16.02n {vdd}
+                       17n {vdd} 17.02n {vdd - 0.3} 22n {vdd - 0.3} 22.02n {vdd}
+                       23n {vdd} 23.02n {vdd - 0.3} 24n {vdd - 0.3} 24.02n {vdd}
+                       25n {vdd} 25.02n {vdd - 0.3} 26n {vdd - 0.3} 26.02n {vdd}
+                       27n {vdd} 27.02n {vdd - 0.3} 28n {vdd - 0.3} 28.02n {vdd}
+                       30n {vdd} 30.02n {vdd - 0.3})
vlc     lc_in   0       pwl(0n {vdd} 1.2n {vdd} 1.22n {vdd - 0.3} 3.2n {vdd - 0.3} 3.22n {vdd}
+                       4.2n {vdd} 4.22n {vdd - 0.3} 7.2n {vdd - 0.3} 7.22n {vdd}
+                       10.2n {vdd} 10.22n {vdd - 0.3} 13.2n {vdd - 0.3} 13.22n {vdd}
+                       15.2n {vdd} 15.22n {vdd - 0.3} 16.2n {vdd - 0.3} 16.22n {vdd}
+                       17.2n {vdd} 17.22n {vdd - 0.3} 19.2n {vdd - 0.3} 19.22n {vdd}
+                       21.2n {vdd} 21.22n {vdd - 0.3} 25.2n {vdd - 0.3} 25.22n {vdd}
+                       26.2n {vdd} 26.22n {vdd - 0.3} 28.2n {vdd - 0.3} 28.22n {vdd}
+                       29.2n {vdd} 29.22n {vdd - 0.3} 32.2n {vdd - 0.3} 32.22n {vdd})
vlc_n   lc_in_n 0       pwl(0n {vdd - 0.3} 1.2n {vdd - 0.3} 1.22n {vdd}
+                       3.2n {vdd} 3.22n {vdd - 0.3} 4.2n {vdd - 0.3} 4.22n {vdd}
+                       7.2n {vdd} 7.22n {vdd - 0.3} 10.2n {vdd - 0.3} 10.22n {vdd}
+                       13.2n {vdd} 13.22n {vdd - 0.3} 15.2n {vdd - 0.3} 15.22n {vdd}
+                       16.2n {vdd} 16.22n {vdd - 0.3} 17.2n {vdd - 0.3} 17.22n {vdd}
+                       19.2n {vdd} 19.22n {vdd - 0.3} 21.2n {vdd - 0.3} 21.22n {vdd}
+                       25.2n {vdd} 25.22n {vdd - 0.3} 26.2n {vdd - 0.3} 26.22n {vdd}
+                       28.2n {vdd} 28.22n {vdd - 0.3} 29.2n {vdd - 0.3} 29.22n {vdd}
+                       32.2n {vdd} 32.22n {vdd - 0.3})

* mcml_dlat_1 driven, under test and loaded
xdrived ld_in   ld_in_n ld      ld_n    lat_vbn lat_vbp sleep_n vdd     0       mcml_buf_1
xdrivec lc_in   lc_in_n lc      lc_n    lat_vbn lat_vbp sleep_n vdd     0       mcml_buf_1
xlat    ld      ld_n    lc      lc_n    lq      lq_n    lat_vbn lat_vbp sleep_n vdd_lat 0
+       mcml_dlat_1
xlload  lq      lq_n    lz      lz_n    lat_vbn lat_vbp sleep_n vdd     0       mcml_buf_1

* ----------------------------------------------------------------------------------------------
* the kit's CMOS XOR
* ----------------------------------------------------------------------------------------------
* supplies
vkdrive vdd_kd  0       {vdd}
vkit    vdd_kit 0       {vdd}

* driver inputs, rail to rail
vka     ka_in   0       pwl(0n 0 8n 0 8.02n {vdd} 9n {vdd} 9.02n 0 10n 0 10.02n {vdd} 11n {vdd}
+                       11.02n 0 13n 0 13.02n {vdd} 14n {vdd} 14.02n 0 15n 0 15.02n {vdd}
+                       20n {vdd} 20.02n 0)
vkb     kb_in   0       pwl(0n 0 6n 0 6.02n {vdd} 7n {vdd} 7.02n 0 10n 0 10.02n {vdd} 13n {vdd}
+                       13.02n 0 14n 0 14.02n {vdd} 16n {vdd} 16.02n 0 18n 0 18.02n {vdd}
+                       20n {vdd} 20.02n 0)

* driven, under test and loaded
xkdrva  ka      ka_in   vdd_kd  0       sg13g2_buf_1
xkdrvb  kb      kb_in   vdd_kd  0       sg13g2_buf_1
xkxor   kx      ka      kb      vdd_kit 0       sg13g2_xor2_1
xkload  kz      kx      vdd_kd  0       sg13g2_buf_1

* the solver's error control at trtol=1 keeps its step short through every edge, and the
* largest step of 20 ps bounds the settled parts
.option trtol=1

.control
tran 10p 33n 0 20p
wrdata spread_waves.txt v(vdd_buf) i(vbuf) v(vdd_xor) i(vxor) v(vdd_kit) i(vkit) v(a) v(a_n)
+ v(xa) v(xa_n) v(xb) v(xb_n) v(ka) v(kb) v(vdd_lat) i(vlat) v(ld) v(ld_n) v(lc) v(lc_n)
+ v(lq) v(lq_n)
.endc
.end
