* ----------------------------------------------------------------------------------------------
* schematic_ends_other_name.spice  .ends naming another subcircuit
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
.ends other
