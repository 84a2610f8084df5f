* bias: start-up, standby and VBP overshoot of mcml_bias
* ----------------------------------------------------------------------------------------------
* Three bias cells on their own IREF. xone feeds one mcml_buf_1, and xmany feeds 64 of them with
* 100 fF of strap on VBN and VBP. Both start from all nodes at 0 V, and their IREF steps from
* 20 uA to 22 uA at 400 ns. xsleep has its own SLEEP_N low, and its IREF comes from a PMOS mirror,
* whose output cannot rise above VDD where an ideal source would. benches/bias/post.py reads the
* waveforms that this deck writes and prints the start-up and overshoot figures.

* supplies and inputs
vdd     vdd     0       {vdd}
va      a       0       {vdd}
van     a_n     0       {vdd - 0.3}
vsoff   sleep_0 0       0

* one cell of load
iref1   vdd     iref1   pwl(0 20u 400n 20u 400.1n 22u)
xone    iref1   vdd     vbn1    vbp1    vdd     0       mcml_bias
x1      a       a_n     y1      y1n     vbn1    vbp1    vdd     vdd     0       mcml_buf_1

* 64 cells of load and the strap
iref64  vdd     iref64  pwl(0 20u 400n 20u 400.1n 22u)
xmany   iref64  vdd     vbn64   vbp64   vdd     0       mcml_bias
cstrapn vbn64   0       100f
cstrapp vbp64   0       100f
xm01     a       a_n     ym01    ymn01   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm02     a       a_n     ym02    ymn02   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm03     a       a_n     ym03    ymn03   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm04     a       a_n     ym04    ymn04   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm05     a       a_n     ym05    ymn05   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm06     a       a_n     ym06    ymn06   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm07     a       a_n     ym07    ymn07   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm08     a       a_n     ym08    ymn08   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm09     a       a_n     ym09    ymn09   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm10     a       a_n     ym10    ymn10   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm11     a       a_n     ym11    ymn11   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm12     a       a_n     ym12    ymn12   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm13     a       a_n     ym13    ymn13   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm14     a       a_n     ym14    ymn14   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm15     a       a_n     ym15    ymn15   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm16     a       a_n     ym16    ymn16   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm17     a       a_n     ym17    ymn17   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm18     a       a_n     ym18    ymn18   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm19     a       a_n     ym19    ymn19   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm20     a       a_n     ym20    ymn20   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm21     a       a_n     ym21    ymn21   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm22     a       a_n     ym22    ymn22   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm23     a       a_n     ym23    ymn23   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm24     a       a_n     ym24    ymn24   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm25     a       a_n     ym25    ymn25   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm26     a       a_n     ym26    ymn26   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm27     a       a_n     ym27    ymn27   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm28     a       a_n     ym28    ymn28   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm29     a       a_n     ym29    ymn29   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm30     a       a_n     ym30    ymn30   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm31     a       a_n     ym31    ymn31   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm32     a       a_n     ym32    ymn32   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm33     a       a_n     ym33    ymn33   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm34     a       a_n     ym34    ymn34   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm35     a       a_n     ym35    ymn35   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm36     a       a_n     ym36    ymn36   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm37     a       a_n     ym37    ymn37   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm38     a       a_n     ym38    ymn38   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm39     a       a_n     ym39    ymn39   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm40     a       a_n     ym40    ymn40   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm41     a       a_n     ym41    ymn41   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm42     a       a_n     ym42    ymn42   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm43     a       a_n     ym43    ymn43   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm44     a       a_n     ym44    ymn44   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm45     a       a_n     ym45    ymn45   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm46     a       a_n     ym46    ymn46   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm47     a       a_n     ym47    ymn47   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm48     a       a_n     ym48    ymn48   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm49     a       a_n     ym49    ymn49   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm50     a       a_n     ym50    ymn50   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm51     a       a_n     ym51    ymn51   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm52     a       a_n     ym52    ymn52   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm53     a       a_n     ym53    ymn53   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm54     a       a_n     ym54    ymn54   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm55     a       a_n     ym55    ymn55   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm56     a       a_n     ym56    ymn56   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm57     a       a_n     ym57    ymn57   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm58     a       a_n     ym58    ymn58   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm59     a       a_n     ym59    ymn59   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm60     a       a_n     ym60    ymn60   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm61     a       a_n     ym61    ymn61   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm62     a       a_n     ym62    ymn62   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm63     a       a_n     ym63    ymn63   vbn64   vbp64   vdd     vdd     0       mcml_buf_1
xm64     a       a_n     ym64    ymn64   vbn64   vbp64   vdd     vdd     0       mcml_buf_1

* asleep, IREF from a mirror with its own supply
vrefs   vdd_ref 0       {vdd}
iset    mirror  0       20u
xmd     mirror  mirror  vdd_ref vdd_ref sg13_lv_pmos  w=2.0u  l=1.0u
xmo     iref_s  mirror  vdd_ref vdd_ref sg13_lv_pmos  w=2.0u  l=1.0u
virefs  iref_s  iref_z  0
vsleepd vdd     vdd_z   0
xsleep  iref_z  sleep_0 vbn_z   vbp_z   vdd_z   0       mcml_bias

.control
tran 0.05n 600n 0 0.2n uic
meas tran standby_a avg i(vsleepd) from=500n to=600n
meas tran standby_b avg i(virefs) from=500n to=600n
let standby_na = (standby_a + standby_b) * 1e9
print standby_na
wrdata bias_waves.txt v(vbn1) v(vbp1) v(vbn64) v(vbp64)
.endc
.end
