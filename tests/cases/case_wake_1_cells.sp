* case: 1 mcml_buf_1 waking together on one mcml_bias
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
vcell   vdd     vdd_dut 0
iref    vdd     iref    20u
vbias   sleep_b 0       {VDD}
vsleep  sleep_n 0       pwl(0 0 20n 0 20.05n {VDD})
xbias   iref sleep_b vbn vbp vdd 0 mcml_bias
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
* the measured cell, then the others on the shared VBN and SLEEP_N
xdut    a a_n y y_n vbn vbp sleep_n vdd_dut 0 mcml_buf_1

.control
tran 0.05n 80n
meas tran tail_final avg i(vcell) from=70n to=80n
let error = abs(i(vcell) / tail_final - 1)
meas tran wake_at when error=0.15 cross=last
let wake_ns = (wake_at - 20n) * 1e9
meas tran vbn_before find v(vbn) at=19n
meas tran vbn_least min v(vbn) from=20n to=80n
meas tran vbn_most max v(vbn) from=20n to=80n
print wake_ns tail_final vbn_before vbn_least vbn_most
.endc
.end
