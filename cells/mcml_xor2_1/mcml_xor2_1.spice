* ----------------------------------------------------------------------------------------------
* mcml_xor2_1.spice  MCML exclusive OR, drive 1, hand-written schematic
* ----------------------------------------------------------------------------------------------
* Y = A ^ B. The A pair sits below two cross-connected B pairs. Each A device is two W 0.9 um
* fingers, so that the lower pair still steers the whole tail with its sources low at ss, 125 C.
* The A devices then load A and A_N with more gate than the B pairs load B and B_N, and the
* balancing devices XMBB and XMBBN, source and drain on VSS and so held on at every MCML level,
* make the input capacitances equal. The tail and footer are two equal halves in parallel.

.subckt mcml_xor2_1 A A_N B B_N Y Y_N VBN VBP SLEEP_N VDD VSS

* loads
XML1    Y       VBP     VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.20u
XML2    Y_N     VBP     VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.20u

* upper pairs, cross-connected
XMB1    Y       B       N1      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMBN1   Y_N     B_N     N1      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMB2    Y_N     B       N2      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMBN2   Y       B_N     N2      VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* lower pair, two fingers each
XMAA    N1      A       CS      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMAB    N1      A       CS      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMANA   N2      A_N     CS      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMANB   N2      A_N     CS      VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* balancing devices on the B rails, two fingers each
XMBBA   VSS     B       VSS     VSS     sg13_lv_nmos  w=0.42u  l=0.13u
XMBBB   VSS     B       VSS     VSS     sg13_lv_nmos  w=0.42u  l=0.13u
XMBBNA  VSS     B_N     VSS     VSS     sg13_lv_nmos  w=0.42u  l=0.13u
XMBBNB  VSS     B_N     VSS     VSS     sg13_lv_nmos  w=0.42u  l=0.13u

* tail and footer, two halves
XMT1    CS      VBN     FT1     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMF1    FT1     SG      VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMT2    CS      VBN     FT2     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMF2    FT2     SG      VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* pass gates from SLEEP_N onto SG
XMGA    SLEEP_N A       SG      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMGAN   SLEEP_N A_N     SG      VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* SG restorer, skewed inverter and keeper
XMIN    SGB     SG      VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMIP    SGB     SG      VDD     VDD     sg13_lv_pmos  w=0.15u  l=2.00u
XMK     SG      SGB     VDD     VDD     sg13_lv_pmos  w=0.15u  l=0.50u

* SG pull-down, gate on VBN
XMPD    SG      VBN     VSS     VSS     sg13_lv_nmos  w=0.15u  l=4.00u

.ends mcml_xor2_1
