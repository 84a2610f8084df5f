* ----------------------------------------------------------------------------------------------
* schematic_resistor_nodes.spice  an rppd segment with a fourth node
* ----------------------------------------------------------------------------------------------

.subckt bad A B VSS
XRA     A       B       VSS     VSS     rppd  w=0.50u  l=7.40u
.ends bad
