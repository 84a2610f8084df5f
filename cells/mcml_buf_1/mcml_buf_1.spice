* ----------------------------------------------------------------------------------------------
* mcml_buf_1.spice  MCML buffer, drive 1, hand-written schematic
* ----------------------------------------------------------------------------------------------
* Y = A; the inverter is this cell with Y and Y_N crossed at the instance.
* The tail and footer are drawn as two equal halves in parallel from CS to VSS.

.subckt mcml_buf_1 A A_N Y Y_N VBN VBP SLEEP_N VDD VSS

* loads
XML1    Y       VBP     VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.20u
XML2    Y_N     VBP     VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.20u

* switch pair
XMA     Y_N     A       CS      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMAN    Y       A_N     CS      VSS     sg13_lv_nmos  w=0.90u  l=0.13u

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

.ends mcml_buf_1
