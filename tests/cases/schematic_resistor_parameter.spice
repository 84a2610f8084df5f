* ----------------------------------------------------------------------------------------------
* schematic_resistor_parameter.spice  an rppd segment with a bend count
* ----------------------------------------------------------------------------------------------

.subckt bad A B VSS
XRA     A       B       VSS     rppd  w=0.50u  l=7.40u  b=1
.ends bad
