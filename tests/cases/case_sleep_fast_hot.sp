* case: sleep current of mcml_buf_1 at ff, 1.32 V, 125 C with SG starting at 0 V
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS, and PROBES, the
* measures of inner nets that only the schematic names.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
vcell   vdd     vdd_dut 0
iref    vdd     iref    20u
vbias   sleep_b 0       {VDD}
vsleep  sleep_n 0       0
xbias   iref sleep_b vbn vbp vdd 0 mcml_bias
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
xdut    a a_n y y_n vbn vbp sleep_n vdd_dut 0 mcml_buf_1
.ic v(xdut.sg)=0 v(xdut.sgb)={VDD}

.control
tran 0.1n 200n uic
meas tran sleep_na avg i(vcell) from=150n to=200n
meas tran sgb_v find v(xdut.sgb) at=200n
meas tran sg_v find v(xdut.sg) at=200n
{PROBES}
let sleep_na_x = sleep_na * 1e9
print sleep_na_x
.endc
.end
