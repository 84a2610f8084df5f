* ----------------------------------------------------------------------------------------------
* schematic_garbled_w.spice  w= value that is not a number
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=abc  l=0.13u
.ends bad
