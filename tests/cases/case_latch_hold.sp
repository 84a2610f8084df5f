* case: mcml_dlat_1 holds Q while D moves to the other level
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS, RES, RES_CORNER.
.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}
vdd vdd 0 {VDD}
vs sleep_n 0 {VDD}
iref vdd iref 20u
xbias iref sleep_n vbn vbp vdd 0 mcml_bias
vd  din 0 pwl(0 {VDD} 4n {VDD} 4.02n {VDD - 0.3})
vdn din_n 0 pwl(0 {VDD - 0.3} 4n {VDD - 0.3} 4.02n {VDD})
vc  cin 0 pwl(0 {VDD} 3n {VDD} 3.02n {VDD - 0.3} 10n {VDD - 0.3} 10.02n {VDD})
vcn cin_n 0 pwl(0 {VDD - 0.3} 3n {VDD - 0.3} 3.02n {VDD} 10n {VDD} 10.02n {VDD - 0.3})
xdd din din_n d d_n vbn vbp sleep_n vdd 0 mcml_buf_1
xdc cin cin_n c c_n vbn vbp sleep_n vdd 0 mcml_buf_1
xl d d_n c c_n q q_n vbn vbp sleep_n vdd 0 mcml_dlat_1
xload q q_n z z_n vbn vbp sleep_n vdd 0 mcml_buf_1
.control
tran 5p 14n
let vq = v(q) - v(q_n)
let vd = v(d) - v(d_n)
meas tran trans find vq at=2.9n
meas tran hold find vq at=9.9n
meas tran dsw find vd at=9.9n
meas tran after find vq at=13.9n
.endc
.end
