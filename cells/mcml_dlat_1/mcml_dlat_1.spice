* ----------------------------------------------------------------------------------------------
* mcml_dlat_1.spice  MCML D latch, drive 1, hand-written schematic
* ----------------------------------------------------------------------------------------------
* Q follows D while CLK is high and holds while CLK is low. The clock pair sits below the data
* pair and the cross-coupled hold pair on Q and Q_N. Each clock device is two W 0.9 um fingers,
* so that the lower pair steers the whole tail with its sources low at ss, 125 C, as in
* mcml_xor2_1. Each hold device is three fingers, so that a clock pair from an mcml_buf_1 whose
* swing has fallen under mismatch still cuts the data pair off while the latch holds. The pass
* gates take their gates from D and D_N, to keep the clock pins light.
* The tail and footer are two equal halves in parallel.

.subckt mcml_dlat_1 D D_N CLK CLK_N Q Q_N VBN VBP SLEEP_N VDD VSS

* loads
XML1    Q       VBP     VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.20u
XML2    Q_N     VBP     VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.20u

* data pair, fed while CLK is high
XMD     Q_N     D       NT      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMDN    Q       D_N     NT      VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* hold pair, cross-coupled, fed while CLK is low, three fingers each
XMHA    Q_N     Q       NH      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMHB    Q_N     Q       NH      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMHC    Q_N     Q       NH      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMHNA   Q       Q_N     NH      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMHNB   Q       Q_N     NH      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMHNC   Q       Q_N     NH      VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* clock pair, two fingers each
XMCA    NT      CLK     CS      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMCB    NT      CLK     CS      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMCNA   NH      CLK_N   CS      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMCNB   NH      CLK_N   CS      VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* tail and footer, two halves
XMT1    CS      VBN     FT1     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMF1    FT1     SG      VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMT2    CS      VBN     FT2     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMF2    FT2     SG      VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* pass gates from SLEEP_N onto SG
XMGD    SLEEP_N D       SG      VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMGDN   SLEEP_N D_N     SG      VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* SG restorer, skewed inverter and keeper
XMIN    SGB     SG      VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMIP    SGB     SG      VDD     VDD     sg13_lv_pmos  w=0.15u  l=2.00u
XMK     SG      SGB     VDD     VDD     sg13_lv_pmos  w=0.15u  l=0.50u

* SG pull-down, gate on VBN
XMPD    SG      VBN     VSS     VSS     sg13_lv_nmos  w=0.15u  l=4.00u

.ends mcml_dlat_1
