* case: 24 logic cells waking on one awake mcml_bias under mismatch
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, RES, RES_CORNER, VDD, TEMP, NETLISTS.
* Eight each of mcml_buf_1, mcml_xor2_1 and mcml_dlat_1 share VBN, VBP and SLEEP_N, with their
* inputs held at the MCML levels in every state of their pairs. SLEEP_N rises at 5 ns, and SG of
* every cell is read 3 us later. The check run draws the kit's mismatch models with fixed seeds.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

* supplies, levels and SLEEP_N
vdd     vdd     0       {VDD}
iref    vdd     iref    20u
vbias   sleep_b 0       {VDD}
vsleep  sleep_n 0       pwl(0 0 5n 0 5.2n {VDD})
vhigh   high    0       {VDD}
vlow    low     0       {VDD - 0.3}
xbias   iref sleep_b vbn vbp vdd 0 mcml_bias

* cells
xb1      high low  yb1 ybn1 vbn vbp sleep_n vdd 0 mcml_buf_1
xb2      low  high yb2 ybn2 vbn vbp sleep_n vdd 0 mcml_buf_1
xb3      high low  yb3 ybn3 vbn vbp sleep_n vdd 0 mcml_buf_1
xb4      low  high yb4 ybn4 vbn vbp sleep_n vdd 0 mcml_buf_1
xb5      high low  yb5 ybn5 vbn vbp sleep_n vdd 0 mcml_buf_1
xb6      low  high yb6 ybn6 vbn vbp sleep_n vdd 0 mcml_buf_1
xb7      high low  yb7 ybn7 vbn vbp sleep_n vdd 0 mcml_buf_1
xb8      low  high yb8 ybn8 vbn vbp sleep_n vdd 0 mcml_buf_1
xx1      high low  high low  yx1 yxn1 vbn vbp sleep_n vdd 0 mcml_xor2_1
xx2      low  high high low  yx2 yxn2 vbn vbp sleep_n vdd 0 mcml_xor2_1
xx3      high low  low  high yx3 yxn3 vbn vbp sleep_n vdd 0 mcml_xor2_1
xx4      low  high low  high yx4 yxn4 vbn vbp sleep_n vdd 0 mcml_xor2_1
xx5      high low  high low  yx5 yxn5 vbn vbp sleep_n vdd 0 mcml_xor2_1
xx6      low  high high low  yx6 yxn6 vbn vbp sleep_n vdd 0 mcml_xor2_1
xx7      high low  low  high yx7 yxn7 vbn vbp sleep_n vdd 0 mcml_xor2_1
xx8      low  high low  high yx8 yxn8 vbn vbp sleep_n vdd 0 mcml_xor2_1
xl1      high low  high low  q1 qn1 vbn vbp sleep_n vdd 0 mcml_dlat_1
xl2      low  high high low  q2 qn2 vbn vbp sleep_n vdd 0 mcml_dlat_1
xl3      high low  low  high q3 qn3 vbn vbp sleep_n vdd 0 mcml_dlat_1
xl4      low  high low  high q4 qn4 vbn vbp sleep_n vdd 0 mcml_dlat_1
xl5      high low  high low  q5 qn5 vbn vbp sleep_n vdd 0 mcml_dlat_1
xl6      low  high high low  q6 qn6 vbn vbp sleep_n vdd 0 mcml_dlat_1
xl7      high low  low  high q7 qn7 vbn vbp sleep_n vdd 0 mcml_dlat_1
xl8      low  high low  high q8 qn8 vbn vbp sleep_n vdd 0 mcml_dlat_1

* Gear integration: with the trapezoidal rule, seed 5 of the extracted netlists stopped at 8.1 ns
* (time step too small at the IREF node) while IREF moved only from 0.819 V to 0.835 V.
.option method=gear

.control
tran 1n 3.005u
meas tran sg_b1 find v(xb1.sg) at=3.005u
meas tran sg_b2 find v(xb2.sg) at=3.005u
meas tran sg_b3 find v(xb3.sg) at=3.005u
meas tran sg_b4 find v(xb4.sg) at=3.005u
meas tran sg_b5 find v(xb5.sg) at=3.005u
meas tran sg_b6 find v(xb6.sg) at=3.005u
meas tran sg_b7 find v(xb7.sg) at=3.005u
meas tran sg_b8 find v(xb8.sg) at=3.005u
meas tran sg_x1 find v(xx1.sg) at=3.005u
meas tran sg_x2 find v(xx2.sg) at=3.005u
meas tran sg_x3 find v(xx3.sg) at=3.005u
meas tran sg_x4 find v(xx4.sg) at=3.005u
meas tran sg_x5 find v(xx5.sg) at=3.005u
meas tran sg_x6 find v(xx6.sg) at=3.005u
meas tran sg_x7 find v(xx7.sg) at=3.005u
meas tran sg_x8 find v(xx8.sg) at=3.005u
meas tran sg_l1 find v(xl1.sg) at=3.005u
meas tran sg_l2 find v(xl2.sg) at=3.005u
meas tran sg_l3 find v(xl3.sg) at=3.005u
meas tran sg_l4 find v(xl4.sg) at=3.005u
meas tran sg_l5 find v(xl5.sg) at=3.005u
meas tran sg_l6 find v(xl6.sg) at=3.005u
meas tran sg_l7 find v(xl7.sg) at=3.005u
meas tran sg_l8 find v(xl8.sg) at=3.005u
.endc
.end
