* sleep: current in sleep, wake-up and SG shift of mcml_buf_1, mcml_xor2_1 and mcml_dlat_1
* ----------------------------------------------------------------------------------------------
* Every copy of a cell under test has a fixture of its own (sleep_buf, sleep_xor, sleep_lat):
* one mcml_bias on an ideal 20 uA, an mcml_buf_1 driver on each input pair and a load of one
* mcml_buf_1, all awake with their SLEEP_N on VDD. Only the SLEEP_N of the cell under test moves.
* The copies asleep hold it low, one in each input state, each on a VDD source of its own. The
* copy that wakes, with both inputs high, sees it rise at 5 ns and has its own VDD source too.
* Beside the copy asleep with both inputs high and the copy that wakes stand two more of each,
* with 10 nA forced into SG and drawn out of it. The operating point holds SG of every cell under
* test at 0 V and that of every driver and load at VDD, and the transient starts from it. A
* floating SG then gives a large shift rather than a failed operating point.
* benches/sleep/post.py reads the waveforms that this deck writes and prints the current in
* sleep, the wake-up time and the SG shift of each cell.

* ----------------------------------------------------------------------------------------------
* fixtures
* ----------------------------------------------------------------------------------------------
.subckt sleep_buf in in_n sleep dut_vdd vdd
iref    vdd     iref    20u
xbias   iref    vdd     vbn     vbp     vdd     0       mcml_bias
xdrive  in      in_n    a       a_n     vbn     vbp     vdd     vdd     0       mcml_buf_1
xdut    a       a_n     y       y_n     vbn     vbp     sleep   dut_vdd 0       mcml_buf_1
xload   y       y_n     z       z_n     vbn     vbp     vdd     vdd     0       mcml_buf_1
.ic v(xdut.sg)=0 v(xdrive.sg)={vdd} v(xload.sg)={vdd}
.ends sleep_buf

.subckt sleep_xor ina ina_n inb inb_n sleep dut_vdd vdd
iref    vdd     iref    20u
xbias   iref    vdd     vbn     vbp     vdd     0       mcml_bias
xdrivea ina     ina_n   a       a_n     vbn     vbp     vdd     vdd     0       mcml_buf_1
xdriveb inb     inb_n   b       b_n     vbn     vbp     vdd     vdd     0       mcml_buf_1
xdut    a       a_n     b       b_n     y       y_n     vbn     vbp     sleep   dut_vdd 0
+       mcml_xor2_1
xload   y       y_n     z       z_n     vbn     vbp     vdd     vdd     0       mcml_buf_1
.ic v(xdut.sg)=0 v(xdrivea.sg)={vdd} v(xdriveb.sg)={vdd} v(xload.sg)={vdd}
.ends sleep_xor

.subckt sleep_lat ind ind_n inc inc_n sleep dut_vdd vdd
iref    vdd     iref    20u
xbias   iref    vdd     vbn     vbp     vdd     0       mcml_bias
xdrived ind     ind_n   d       d_n     vbn     vbp     vdd     vdd     0       mcml_buf_1
xdrivec inc     inc_n   c       c_n     vbn     vbp     vdd     vdd     0       mcml_buf_1
xdut    d       d_n     c       c_n     q       q_n     vbn     vbp     sleep   dut_vdd 0
+       mcml_dlat_1
xload   q       q_n     z       z_n     vbn     vbp     vdd     vdd     0       mcml_buf_1
.ic v(xdut.sg)=0 v(xdrived.sg)={vdd} v(xdrivec.sg)={vdd} v(xload.sg)={vdd}
.ends sleep_lat

* ----------------------------------------------------------------------------------------------
* supplies, input levels and SLEEP_N
* ----------------------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vhigh   high    0       {vdd}
vlow    low     0       {vdd - 0.3}
vasleep asleep  0       0
vwake   wake    0       pwl(0 0 5n 0 5.05n {vdd})

* ----------------------------------------------------------------------------------------------
* mcml_buf_1
* ----------------------------------------------------------------------------------------------
* asleep, A high and A low
vbsh    vdd     bsh     0
xbsh    high    low     asleep  bsh     vdd     sleep_buf
vbsl    vdd     bsl     0
xbsl    low     high    asleep  bsl     vdd     sleep_buf

* waking, A high
vbw     vdd     bw      0
xbw     high    low     wake    bw      vdd     sleep_buf

* asleep and waking, 10 nA into SG and out of it
xbsi    high    low     asleep  vdd     vdd     sleep_buf
xbso    high    low     asleep  vdd     vdd     sleep_buf
xbwi    high    low     wake    vdd     vdd     sleep_buf
xbwo    high    low     wake    vdd     vdd     sleep_buf
ibsi    0               xbsi.xdut.sg    10n
ibso    xbso.xdut.sg    0               10n
ibwi    0               xbwi.xdut.sg    10n
ibwo    xbwo.xdut.sg    0               10n

* ----------------------------------------------------------------------------------------------
* mcml_xor2_1
* ----------------------------------------------------------------------------------------------
* asleep in every state of A and B
vxshh   vdd     xshh    0
xxshh   high    low     high    low     asleep  xshh    vdd     sleep_xor
vxslh   vdd     xslh    0
xxslh   low     high    high    low     asleep  xslh    vdd     sleep_xor
vxsll   vdd     xsll    0
xxsll   low     high    low     high    asleep  xsll    vdd     sleep_xor
vxshl   vdd     xshl    0
xxshl   high    low     low     high    asleep  xshl    vdd     sleep_xor

* waking, A and B high
vxw     vdd     xw      0
xxw     high    low     high    low     wake    xw      vdd     sleep_xor

* asleep and waking, 10 nA into SG and out of it
xxsi    high    low     high    low     asleep  vdd     vdd     sleep_xor
xxso    high    low     high    low     asleep  vdd     vdd     sleep_xor
xxwi    high    low     high    low     wake    vdd     vdd     sleep_xor
xxwo    high    low     high    low     wake    vdd     vdd     sleep_xor
ixsi    0               xxsi.xdut.sg    10n
ixso    xxso.xdut.sg    0               10n
ixwi    0               xxwi.xdut.sg    10n
ixwo    xxwo.xdut.sg    0               10n

* ----------------------------------------------------------------------------------------------
* mcml_dlat_1
* ----------------------------------------------------------------------------------------------
* asleep in every state of D and CLK, in the order of the tail bench's states
vlshh   vdd     lshh    0
xlshh   high    low     high    low     asleep  lshh    vdd     sleep_lat
vlsll   vdd     lsll    0
xlsll   low     high    low     high    asleep  lsll    vdd     sleep_lat
vlslh   vdd     lslh    0
xlslh   low     high    high    low     asleep  lslh    vdd     sleep_lat
vlshl   vdd     lshl    0
xlshl   high    low     low     high    asleep  lshl    vdd     sleep_lat

* waking, D and CLK high
vlw     vdd     lw      0
xlw     high    low     high    low     wake    lw      vdd     sleep_lat

* asleep and waking, 10 nA into SG and out of it
xlsi    high    low     high    low     asleep  vdd     vdd     sleep_lat
xlso    high    low     high    low     asleep  vdd     vdd     sleep_lat
xlwi    high    low     high    low     wake    vdd     vdd     sleep_lat
xlwo    high    low     high    low     wake    vdd     vdd     sleep_lat
ilsi    0               xlsi.xdut.sg    10n
ilso    xlso.xdut.sg    0               10n
ilwi    0               xlwi.xdut.sg    10n
ilwo    xlwo.xdut.sg    0               10n

* Gear integration, because the trapezoidal rule rings by about 1 % peak to peak in the supply
* currents of the awake copies at 125 C.
.option method=gear

.control
tran 10p 125n 0 50p
wrdata sleep_waves.txt v(wake)
+ i(vbsh) i(vbsl) i(vbw)
+ v(xbsh.xdut.sg) v(xbsi.xdut.sg) v(xbso.xdut.sg)
+ v(xbw.xdut.sg) v(xbwi.xdut.sg) v(xbwo.xdut.sg)
+ i(vxshh) i(vxslh) i(vxsll) i(vxshl) i(vxw)
+ v(xxshh.xdut.sg) v(xxsi.xdut.sg) v(xxso.xdut.sg)
+ v(xxw.xdut.sg) v(xxwi.xdut.sg) v(xxwo.xdut.sg)
+ i(vlshh) i(vlsll) i(vlslh) i(vlshl) i(vlw)
+ v(xlshh.xdut.sg) v(xlsi.xdut.sg) v(xlso.xdut.sg)
+ v(xlw.xdut.sg) v(xlwi.xdut.sg) v(xlwo.xdut.sg)
.endc
.end
