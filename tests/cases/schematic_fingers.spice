* ----------------------------------------------------------------------------------------------
* schematic_fingers.spice  nf= on a device
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u  nf=2
.ends bad
