* case: mcml_dlat_1 holds its bit against D, clocked by mcml_buf_1, under mismatch
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, RES, RES_CORNER, VDD, TEMP, NETLISTS.
* One mcml_bias on an ideal 20 uA drives an mcml_buf_1 for the D pair and one for the clock pair,
* as in the routed block, and the latch, on a VDD source of its own, drives one mcml_buf_1. The
* sources switch in 30 ps between the MCML levels. The latch stores a high and holds it from
* 2 ns to 7 ns while D stands low and toggles, then stores a low and holds it from 9 ns to 14 ns
* while D stands high and toggles. The check run draws the kit's mismatch models for every
* device with fixed seeds.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

* supplies and bias
vdd     vdd     0       {VDD}
vlatch  vdd_l   0       {VDD}
vsleep  sleep_n 0       {VDD}
iref    vdd     iref    20u
xbias   iref sleep_n vbn vbp vdd 0 mcml_bias

* D: high, low at 3 ns, a toggle at 4.5 ns, high at 10 ns, a toggle at 12.5 ns
vd      din     0       pwl(0 {VDD} 3n {VDD} 3.03n {VDD - 0.3} 4.5n {VDD - 0.3} 4.53n {VDD}
+                           5n {VDD} 5.03n {VDD - 0.3} 10n {VDD - 0.3} 10.03n {VDD}
+                           12.5n {VDD} 12.53n {VDD - 0.3} 13n {VDD - 0.3} 13.03n {VDD})
vdn     din_n   0       pwl(0 {VDD - 0.3} 3n {VDD - 0.3} 3.03n {VDD} 4.5n {VDD} 4.53n {VDD - 0.3}
+                           5n {VDD - 0.3} 5.03n {VDD} 10n {VDD} 10.03n {VDD - 0.3}
+                           12.5n {VDD - 0.3} 12.53n {VDD} 13n {VDD} 13.03n {VDD - 0.3})

* clock: open to 2 ns, closed to 7 ns, open to 9 ns, closed to 14 ns
vc      cin     0       pwl(0 {VDD} 2n {VDD} 2.03n {VDD - 0.3} 7n {VDD - 0.3} 7.03n {VDD}
+                           9n {VDD} 9.03n {VDD - 0.3} 14n {VDD - 0.3} 14.03n {VDD})
vcn     cin_n   0       pwl(0 {VDD - 0.3} 2n {VDD - 0.3} 2.03n {VDD} 7n {VDD} 7.03n {VDD - 0.3}
+                           9n {VDD - 0.3} 9.03n {VDD} 14n {VDD} 14.03n {VDD - 0.3})

* drivers, latch and load
xdd     din din_n d d_n vbn vbp sleep_n vdd 0 mcml_buf_1
xdc     cin cin_n c c_n vbn vbp sleep_n vdd 0 mcml_buf_1
xl      d d_n c c_n q q_n vbn vbp sleep_n vdd_l 0 mcml_dlat_1
xload   q q_n z z_n vbn vbp sleep_n vdd 0 mcml_buf_1

.control
tran 5p 14n
let vq = v(q) - v(q_n)
let vc = v(c) - v(c_n)
meas tran open_high find vq at=1.95n
meas tran held_high min vq from=3.5n to=6.95n
meas tran open_low find vq at=8.95n
meas tran held_low max vq from=10.5n to=13.95n
meas tran clock_low max vc from=2.5n to=6.95n
.endc
.end
