* ----------------------------------------------------------------------------------------------
* schematic_outside_subckt.spice  a device before any subcircuit
* ----------------------------------------------------------------------------------------------

XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
