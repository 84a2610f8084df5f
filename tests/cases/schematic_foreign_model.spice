* ----------------------------------------------------------------------------------------------
* schematic_foreign_model.spice  device model from another kit
* ----------------------------------------------------------------------------------------------

.subckt bad A VSS
XMN     A       A       VSS     VSS     nokit_nmos  w=0.30u  l=0.13u
.ends bad
