* case: one load PMOS of mcml_buf_1 alone, its drain swept at a fixed VBP
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, and VBP in volts, W_LOAD and
* L_LOAD in metres.

.lib {LIB} {CORNER}
.temp {TEMP}

vdd     vdd     0       {VDD}
vbp     vbp     0       {VBP}
vd      d       0       0
xload   d       vbp     vdd     vdd     sg13_lv_pmos  w={W_LOAD}  l={L_LOAD}

.control
dc vd 0 {VDD} 0.001
wrdata load_dc.txt i(vd)
.endc
.end
