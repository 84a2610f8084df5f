* case: loop gain of the mcml_bias replica loop, opened at the replica load's gate
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS. The bias cell is a
* copy of the schematic whose replica load takes its gate from the extra port VBPL. The inductor
* closes the loop for the operating point and opens it in AC.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
iref    vdd     iref    20u
vsleep  sleep_n 0       {VDD}
xbias   iref sleep_n vbn vbp vdd 0 vbpl mcml_bias_open
lbreak  vbp     vbpl    1g
cbreak  vbpl    inject  1
vinject inject  0       dc 0 ac 1
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
xdut    a a_n y y_n vbn vbp sleep_n vdd 0 mcml_buf_1
.nodeset v(xdut.sg)={VDD}

.control
op
ac dec 100 1k 100g
let gain = -v(vbp) / v(vbpl)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac gain_dc_db find gain_db at=1k
meas ac unity_hz when gain_db=0
meas ac unity_deg find phase when gain_db=0
.endc
.end
