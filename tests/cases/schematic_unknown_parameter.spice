* ----------------------------------------------------------------------------------------------
* schematic_unknown_parameter.spice  a parameter the generator does not read
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u  wx=9u
.ends bad
