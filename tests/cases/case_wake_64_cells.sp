* case: 64 mcml_buf_1 waking together on one mcml_bias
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
x01     a a_n y01 yn01 vbn vbp sleep_n vdd 0 mcml_buf_1
x02     a a_n y02 yn02 vbn vbp sleep_n vdd 0 mcml_buf_1
x03     a a_n y03 yn03 vbn vbp sleep_n vdd 0 mcml_buf_1
x04     a a_n y04 yn04 vbn vbp sleep_n vdd 0 mcml_buf_1
x05     a a_n y05 yn05 vbn vbp sleep_n vdd 0 mcml_buf_1
x06     a a_n y06 yn06 vbn vbp sleep_n vdd 0 mcml_buf_1
x07     a a_n y07 yn07 vbn vbp sleep_n vdd 0 mcml_buf_1
x08     a a_n y08 yn08 vbn vbp sleep_n vdd 0 mcml_buf_1
x09     a a_n y09 yn09 vbn vbp sleep_n vdd 0 mcml_buf_1
x10     a a_n y10 yn10 vbn vbp sleep_n vdd 0 mcml_buf_1
x11     a a_n y11 yn11 vbn vbp sleep_n vdd 0 mcml_buf_1
x12     a a_n y12 yn12 vbn vbp sleep_n vdd 0 mcml_buf_1
x13     a a_n y13 yn13 vbn vbp sleep_n vdd 0 mcml_buf_1
x14     a a_n y14 yn14 vbn vbp sleep_n vdd 0 mcml_buf_1
x15     a a_n y15 yn15 vbn vbp sleep_n vdd 0 mcml_buf_1
x16     a a_n y16 yn16 vbn vbp sleep_n vdd 0 mcml_buf_1
x17     a a_n y17 yn17 vbn vbp sleep_n vdd 0 mcml_buf_1
x18     a a_n y18 yn18 vbn vbp sleep_n vdd 0 mcml_buf_1
x19     a a_n y19 yn19 vbn vbp sleep_n vdd 0 mcml_buf_1
x20     a a_n y20 yn20 vbn vbp sleep_n vdd 0 mcml_buf_1
x21     a a_n y21 yn21 vbn vbp sleep_n vdd 0 mcml_buf_1
x22     a a_n y22 yn22 vbn vbp sleep_n vdd 0 mcml_buf_1
x23     a a_n y23 yn23 vbn vbp sleep_n vdd 0 mcml_buf_1
x24     a a_n y24 yn24 vbn vbp sleep_n vdd 0 mcml_buf_1
x25     a a_n y25 yn25 vbn vbp sleep_n vdd 0 mcml_buf_1
x26     a a_n y26 yn26 vbn vbp sleep_n vdd 0 mcml_buf_1
x27     a a_n y27 yn27 vbn vbp sleep_n vdd 0 mcml_buf_1
x28     a a_n y28 yn28 vbn vbp sleep_n vdd 0 mcml_buf_1
x29     a a_n y29 yn29 vbn vbp sleep_n vdd 0 mcml_buf_1
x30     a a_n y30 yn30 vbn vbp sleep_n vdd 0 mcml_buf_1
x31     a a_n y31 yn31 vbn vbp sleep_n vdd 0 mcml_buf_1
x32     a a_n y32 yn32 vbn vbp sleep_n vdd 0 mcml_buf_1
x33     a a_n y33 yn33 vbn vbp sleep_n vdd 0 mcml_buf_1
x34     a a_n y34 yn34 vbn vbp sleep_n vdd 0 mcml_buf_1
x35     a a_n y35 yn35 vbn vbp sleep_n vdd 0 mcml_buf_1
x36     a a_n y36 yn36 vbn vbp sleep_n vdd 0 mcml_buf_1
x37     a a_n y37 yn37 vbn vbp sleep_n vdd 0 mcml_buf_1
x38     a a_n y38 yn38 vbn vbp sleep_n vdd 0 mcml_buf_1
x39     a a_n y39 yn39 vbn vbp sleep_n vdd 0 mcml_buf_1
x40     a a_n y40 yn40 vbn vbp sleep_n vdd 0 mcml_buf_1
x41     a a_n y41 yn41 vbn vbp sleep_n vdd 0 mcml_buf_1
x42     a a_n y42 yn42 vbn vbp sleep_n vdd 0 mcml_buf_1
x43     a a_n y43 yn43 vbn vbp sleep_n vdd 0 mcml_buf_1
x44     a a_n y44 yn44 vbn vbp sleep_n vdd 0 mcml_buf_1
x45     a a_n y45 yn45 vbn vbp sleep_n vdd 0 mcml_buf_1
x46     a a_n y46 yn46 vbn vbp sleep_n vdd 0 mcml_buf_1
x47     a a_n y47 yn47 vbn vbp sleep_n vdd 0 mcml_buf_1
x48     a a_n y48 yn48 vbn vbp sleep_n vdd 0 mcml_buf_1
x49     a a_n y49 yn49 vbn vbp sleep_n vdd 0 mcml_buf_1
x50     a a_n y50 yn50 vbn vbp sleep_n vdd 0 mcml_buf_1
x51     a a_n y51 yn51 vbn vbp sleep_n vdd 0 mcml_buf_1
x52     a a_n y52 yn52 vbn vbp sleep_n vdd 0 mcml_buf_1
x53     a a_n y53 yn53 vbn vbp sleep_n vdd 0 mcml_buf_1
x54     a a_n y54 yn54 vbn vbp sleep_n vdd 0 mcml_buf_1
x55     a a_n y55 yn55 vbn vbp sleep_n vdd 0 mcml_buf_1
x56     a a_n y56 yn56 vbn vbp sleep_n vdd 0 mcml_buf_1
x57     a a_n y57 yn57 vbn vbp sleep_n vdd 0 mcml_buf_1
x58     a a_n y58 yn58 vbn vbp sleep_n vdd 0 mcml_buf_1
x59     a a_n y59 yn59 vbn vbp sleep_n vdd 0 mcml_buf_1
x60     a a_n y60 yn60 vbn vbp sleep_n vdd 0 mcml_buf_1
x61     a a_n y61 yn61 vbn vbp sleep_n vdd 0 mcml_buf_1
x62     a a_n y62 yn62 vbn vbp sleep_n vdd 0 mcml_buf_1
x63     a a_n y63 yn63 vbn vbp sleep_n vdd 0 mcml_buf_1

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
