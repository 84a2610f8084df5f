* ----------------------------------------------------------------------------------------------
* schematic_text_after_ends.spice  a resistor after the subcircuit ends
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
.ends bad
R1      A       VSS     1k
