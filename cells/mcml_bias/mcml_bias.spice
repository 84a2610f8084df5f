* ----------------------------------------------------------------------------------------------
* mcml_bias.spice  MCML bias cell with its replica loop, hand-written schematic
* ----------------------------------------------------------------------------------------------
* IREF enters a diode on the same two-half footer as a logic tail, through a PMOS switch that
* opens in sleep, and the diode's node is VBN itself. A replica of one cell half and a reference
* branch, in which four rppd segments stand for the load, carry the same mirrored current. The
* amplifier sets VBP so that the replica's low level equals the reference's, VDD less IREF times
* the rppd, and the compensation on VBP is drawn as short fingers of both kinds. The rppd segments XRR1 and
* XRR2 lie over the substrate and XRR3 and XRR4 over the NWell, hence their bulk terminals.

.subckt mcml_bias IREF SLEEP_N VBN VBP VDD VSS

* reference leg, two halves on footers
XMSW    VBN     SLB     IREF    VDD     sg13_lv_pmos  w=0.90u  l=0.13u
XMD1    VBN     VBN     FR1     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMR1    FR1     SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMD2    VBN     VBN     FR2     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMR2    FR2     SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* sleep inverter and clamps
XMIN    SLB     SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
XMIP    SLB     SLEEP_N VDD     VDD     sg13_lv_pmos  w=0.30u  l=0.13u
XMCL    VBN     SLB     VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u
XMBC    VBP     SLB     VSS     VSS     sg13_lv_nmos  w=0.30u  l=0.13u

* replica of one cell half
XMRL    RPL     VBP     VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.20u
XMRS    RPL     VDD     RCS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMRT1   RCS     VBN     RF1     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMRF1   RF1     SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMRT2   RCS     VBN     RF2     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMRF2   RF2     SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* swing reference
XRR1    VDD     RA      VSS     rppd          w=0.50u  l=7.40u
XRR2    RA      RB      VSS     rppd          w=0.50u  l=7.40u
XRR3    RB      RC      VDD     rppd          w=0.50u  l=7.40u
XRR4    RC      REF     VDD     rppd          w=0.50u  l=7.40u
XMSS    REF     VDD     SCS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMST1   SCS     VBN     SF1     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMSF1   SF1     SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMST2   SCS     VBN     SF2     VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMSF2   SF2     SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u

* amplifier, symmetrical OTA
XMA1    P1      RPL     OCS     VSS     sg13_lv_nmos  w=0.90u  l=0.30u
XMA2    P2      REF     OCS     VSS     sg13_lv_nmos  w=0.90u  l=0.30u
XMOT    OCS     VBN     OF      VSS     sg13_lv_nmos  w=0.90u  l=0.50u
XMOF    OF      SLEEP_N VSS     VSS     sg13_lv_nmos  w=0.90u  l=0.13u
XMP1    P1      P1      VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.25u
XMP2    P2      P2      VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.25u
XMP3    VBP     P1      VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.25u
XMP4    N1      P2      VDD     VDD     sg13_lv_pmos  w=0.60u  l=0.25u
XMN1    N1      N1      VSS     VSS     sg13_lv_nmos  w=0.45u  l=0.25u
XMN2    VBP     N1      VSS     VSS     sg13_lv_nmos  w=0.45u  l=0.25u

* compensation on VBP, short fingers, p gates on VBP and n gates on VDD
XMCP1   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP2   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP3   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP4   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP5   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP6   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP7   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP8   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP9   VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP10  VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP11  VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP12  VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP13  VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP14  VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u
XMCP15  VDD     VBP     VDD     VDD     sg13_lv_pmos  w=1.20u  l=2.00u

XMCN1   VBP     VDD     VBP     VSS     sg13_lv_nmos  w=0.90u  l=2.30u
XMCN2   VBP     VDD     VBP     VSS     sg13_lv_nmos  w=0.90u  l=2.30u
XMCN3   VBP     VDD     VBP     VSS     sg13_lv_nmos  w=0.90u  l=2.30u
XMCN4   VBP     VDD     VBP     VSS     sg13_lv_nmos  w=0.90u  l=2.30u
XMCN5   VBP     VDD     VBP     VSS     sg13_lv_nmos  w=0.90u  l=2.30u

.ends mcml_bias
