* ----------------------------------------------------------------------------------------------
* schematic_unparsed_line.spice  a resistor the reader does not know
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
R1      A       VSS     1k
.ends bad
