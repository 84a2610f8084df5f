* ----------------------------------------------------------------------------------------------
* schematic_ends_twice.spice  two .ends lines
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
.ends bad
.ends bad
