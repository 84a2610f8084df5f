* case: CLK-to-Q delay of mcml_dlat_1 at 40 ps and 2.5 fF, on its own sources and measures
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, RES, RES_CORNER, VDD, TEMP, NETLISTS,
* NEW (1 or 0), the data that the latch takes when CLK rises, and SENSE (rise or fall), the edge
* of Q that follows. The latch closes on the other value at 0.3 ns, its data moves at 0.6 ns,
* and CLK rises from 1.5 ns with a full ramp of 66.7 ps (40 ps from 20 % to 80 %). Both outputs
* carry 2.5 fF. Q is measured at the midpoint of its own levels, the held one at 1.5 ns and the
* last one of the run.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

.param new={NEW}
.param hi={VDD}
.param lo={VDD - 0.3}
.param dold='new > 0.5 ? lo : hi'
.param dnew='new > 0.5 ? hi : lo'

* supplies and reference
vdd     vdd     0       {VDD}
vsleep  sleep_n 0       {VDD}
iref    vdd     iref    20u
xbias   iref    sleep_n vbn     vbp     vdd     0       mcml_bias

* data and clock pairs, complementary
vd      d       0       pwl(0 'dold' 0.6n 'dold' 0.61667n 'dnew')
vdn     d_n     0       pwl(0 'dnew' 0.6n 'dnew' 0.61667n 'dold')
vclk    clk     0       pwl(0 'hi' 0.3n 'hi' 0.31667n 'lo' 1.5n 'lo' 1.56667n 'hi')
vclkn   clk_n   0       pwl(0 'lo' 0.3n 'lo' 0.31667n 'hi' 1.5n 'hi' 1.56667n 'lo')

xdut    d d_n clk clk_n q q_n vbn vbp sleep_n vdd 0 mcml_dlat_1
cq      q       0       2.5f
cqn     q_n     0       2.5f

.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17 vntol=1e-6
.control
tran 1p 4n 0 4p
meas tran t_clk when v(clk)={VDD - 0.15} rise=1 from=1.4n
meas tran q_held find v(q) at=1.5n
let q_mid = (q_held + v(q)[length(v(q)) - 1]) / 2
meas tran t_q when v(q)=$&q_mid {SENSE}=1 from=1.4n
let clk_to_q = t_q - t_clk
print clk_to_q
quit
.endc
.end
