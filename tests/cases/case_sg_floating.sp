* case: SG of mcml_buf_1 from 0 V with 10 nA forced into it, awake or asleep
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, RES, RES_CORNER, VDD, TEMP, NETLISTS, and
* SLEEP, the level of the cell's SLEEP_N in volts.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
iref    vdd     iref    20u
vbias   sleep_b 0       {VDD}
vsleep  sleep_n 0       {SLEEP}
xbias   iref sleep_b vbn vbp vdd 0 mcml_bias
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
xdut    a a_n y y_n vbn vbp sleep_n vdd 0 mcml_buf_1

* forced current into SG
iforce  0       xdut.sg 10n

* SG is held at 0 V only in the operating point, so that a floating SG still converges
.ic v(xdut.sg)=0

.control
tran 0.1n 200n
meas tran sg_0_v   find v(xdut.sg) at=0
meas tran sg_100_v find v(xdut.sg) at=100n
meas tran sg_200_v find v(xdut.sg) at=200n
meas tran sg_max_v max  v(xdut.sg) from=0 to=200n
meas tran sg_min_v min  v(xdut.sg) from=0 to=200n
.endc
.end
