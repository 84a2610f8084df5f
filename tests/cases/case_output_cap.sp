* case: device capacitance on the output Y of mcml_buf_1, in both input states
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, RES, RES_CORNER, VDD, TEMP, NETLISTS, and
* YMID, the middle of the output's swing in volts. The cell's netlist is given without its wire
* capacitors, which are counted apart, so the AC current into Y is that of its devices alone.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

* supplies and reference
vdd     vdd     0       {VDD}
vsleep  sleep_n 0       {VDD}
iref    vdd     iref    20u
xbias   iref    sleep_n vbn     vbp     vdd     0       mcml_bias

* both outputs held at the middle of the swing, A high
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
vy      y       0       dc {YMID} ac 1
vyn     y_n     0       {YMID}
xdut    a       a_n     y       y_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1

.control
ac lin 1 100meg 100meg
let c_high = -imag(i(vy)) / (2 * pi * 100meg)
print c_high

* A low
alter va dc = {VDD - 0.3}
alter van dc = {VDD}
ac lin 1 100meg 100meg
let c_low = -imag(i(vy)) / (2 * pi * 100meg)
print c_low
.endc
.end
