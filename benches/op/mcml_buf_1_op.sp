* mcml_buf_1 operating point, biased by mcml_bias from an ideal 20 uA
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS, and the schematic's
* size W_XML1 and L_XML1 of the load.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

* supplies and reference
vdd     vdd     0       {VDD}
vbuf    vdd     vdd_dut 0
iref    vdd     iref    20u
vsleep  sleep_n 0       {VDD}

* bias cell and cell under test, A high
xbias   iref sleep_n vbn vbp vdd 0 mcml_bias
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
xdut    a a_n y y_n vbn vbp sleep_n vdd_dut 0 mcml_buf_1

* single load device for the hand value of the load resistance
vload_d load_d  0       {VDD - 0.3}
xload   load_d  vbp     vdd     vdd     sg13_lv_pmos  w={W_XML1}u  l={L_XML1}u

.control
op
let tail  = i(vbuf)
let swing = v(y) - v(y_n)
set tail_a = "$&tail"
print tail swing v(vbn) v(vbp)

* the load alone at the cell's own tail current
dc vload_d 0 {VDD} 0.001
let load_most = vecmax(i(vload_d))
print load_most
if load_most > $tail_a
  meas dc load_low find v(load_d) when i(vload_d)=$tail_a
end
.endc
.end
