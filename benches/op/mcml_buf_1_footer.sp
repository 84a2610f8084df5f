* mcml_buf_1 footer drop on the schematic
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS.

.lib {LIB} {CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
iref    vdd     iref    20u
vsleep  sleep_n 0       {VDD}
xbias   iref sleep_n vbn vbp vdd 0 mcml_bias
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
xdut    a a_n y y_n vbn vbp sleep_n vdd 0 mcml_buf_1

.control
op
let footer_drop = v(xdut.ft1)
let sg = v(xdut.sg)
print footer_drop sg
.endc
.end
