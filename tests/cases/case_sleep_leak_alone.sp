* case: off devices of a sleeping mcml_buf_1, each alone at the cell's node voltages
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, the node voltages FT1, FT2,
* SG and SGB of case_sleep_fast_hot.sp, and the schematic's sizes W_ and L_ of each device.

.lib {LIB} {CORNER}
.temp {TEMP}

vdd     vdd     0       {VDD}
vft1    ft1     0       {FT1}
vft2    ft2     0       {FT2}
vsg     sg      0       {SG}
vsgb    sgb     0       {SGB}

* footer halves, gate on SG, drain on the tail's source
vf1     ft1     d1      0
xf1     d1      sg      0       0       sg13_lv_nmos  w={W_XMF1}u  l={L_XMF1}u
vf2     ft2     d2      0
xf2     d2      sg      0       0       sg13_lv_nmos  w={W_XMF2}u  l={L_XMF2}u

* restorer NMOS, drain on SGB
vin     sgb     d3      0
xin     d3      sg      0       0       sg13_lv_nmos  w={W_XMIN}u  l={L_XMIN}u

* keeper, gate on SGB, from VDD to SG
vk      vdd     s4      0
xk      sg      sgb     s4      vdd     sg13_lv_pmos  w={W_XMK}u  l={L_XMK}u

.control
op
let alone_na = i(vf1) + i(vf2) + i(vin) + i(vk)
print alone_na i(vf1) i(vf2) i(vin) i(vk)
.endc
.end
