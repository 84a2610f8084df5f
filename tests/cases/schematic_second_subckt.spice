* ----------------------------------------------------------------------------------------------
* schematic_second_subckt.spice  two subcircuits in one file
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
.subckt other B VSS
XMP     B       B       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
.ends other
