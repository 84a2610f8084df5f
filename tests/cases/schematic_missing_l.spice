* ----------------------------------------------------------------------------------------------
* schematic_missing_l.spice  device without l=
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u
.ends bad
