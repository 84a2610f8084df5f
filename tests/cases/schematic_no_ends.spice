* ----------------------------------------------------------------------------------------------
* schematic_no_ends.spice  a subcircuit that never ends
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
