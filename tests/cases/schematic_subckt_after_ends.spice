* ----------------------------------------------------------------------------------------------
* schematic_subckt_after_ends.spice  a second subcircuit after the first ends
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
.ends bad
.subckt other B VSS
XMP     B       B       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
.ends other
