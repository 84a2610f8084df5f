* ----------------------------------------------------------------------------------------------
* schematic_no_subckt.spice  comments and nothing else
* ----------------------------------------------------------------------------------------------

* the subcircuit is missing
