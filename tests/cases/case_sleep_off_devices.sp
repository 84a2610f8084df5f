* case: off-state leakage of the footer, restorer NMOS and keeper alone, and VBN
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS, and the schematic's
* sizes W_ and L_ of the footer half XMF1 and the keeper XMK. One mcml_bias on an ideal 20 uA
* feeds an awake mcml_buf_1, as in the sleep bench, and gives VBN. One footer half alone has its
* gate and source at 0 V and its drain swept from 0 V to VDD. A second one with 50 mV on its gate
* and its drain at VDD gives the subthreshold slope, and the keeper alone has its gate and source
* at VDD and its drain at 0 V.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
iref    vdd     iref    20u
xbias   iref    vdd     vbn     vbp     vdd     0       mcml_bias
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
xcell   a a_n y y_n vbn vbp vdd vdd 0 mcml_buf_1

* footer half off, drain swept
vd      d       0       0
xoff    d       0       0       0       sg13_lv_nmos  w={W_XMF1}u  l={L_XMF1}u

* footer half with 50 mV on its gate
vslope  s       0       {VDD}
vgate   g       0       0.05
xslope  s       g       0       0       sg13_lv_nmos  w={W_XMF1}u  l={L_XMF1}u

* keeper off
vk      k       0       0
xk      k       vdd     vdd     vdd     sg13_lv_pmos  w={W_XMK}u  l={L_XMK}u

.control
op
let vbn_v = v(vbn)
let slope_a = -i(vslope)
let keeper_a = i(vk)
print vbn_v slope_a keeper_a
dc vd 0 {VDD} 0.01
wrdata off_sweep.txt i(vd)
.endc
.end
