* mcml_buf_1 footer drop on the schematic
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS, IHALF.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
iref    vdd     iref    20u
vsleep  sleep_n 0       {VDD}
xbias   iref sleep_n vbn vbp vdd 0 mcml_bias
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
xdut    a a_n y y_n vbn vbp sleep_n vdd 0 mcml_buf_1

* one footer half alone, with half the mirrored tail and its gate at VDD
ialone  vdd     alone   {IHALF}
xalone  alone   vdd     0       0       sg13_lv_nmos  w=0.90u  l=0.13u

.control
op
let footer_drop = v(xdut.ft1)
let sg = v(xdut.sg)
let alone_drop = v(alone)
let tail = i(vdd)
print footer_drop sg alone_drop
.endc
.end
