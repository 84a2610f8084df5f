* ----------------------------------------------------------------------------------------------
* schematic_kit_fingers.spice  ng= on a device, the kit's finger count
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u  ng=2
.ends bad
