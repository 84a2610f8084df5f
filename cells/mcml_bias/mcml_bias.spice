* ----------------------------------------------------------------------------------------------
* mcml_bias.spice  first MCML bias cell, hand-written schematic
* ----------------------------------------------------------------------------------------------
* IREF enters a diode on the same two-half footer as a logic tail. VBP is held at VSS by
* an always-on NMOS until the replica loop replaces it.

.subckt mcml_bias IREF SLEEP_N VBN VBP VDD VSS

* reference leg, two halves on footers
XMD1    IREF    IREF    FR1     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMR1    FR1     SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMD2    IREF    IREF    FR2     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMR2    FR2     SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* VBN switch and sleep clamp
XMSW    IREF    SLEEP_N VBN     VSS     sg13_lv_nmos  w=0.50u  l=0.13u
XMCL    VBN     SLB     VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u

* sleep inverter
XMIN    SLB     SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
XMIP    SLB     SLEEP_N VDD     VDD     sg13_lv_pmos  w=0.30u  l=0.13u

* fixed VBP
XMTL    VBP     VDD     VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u

.ends mcml_bias
