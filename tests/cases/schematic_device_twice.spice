* ----------------------------------------------------------------------------------------------
* schematic_device_twice.spice  one device name given twice
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
.ends bad
