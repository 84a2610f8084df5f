* case: sleep entry of mcml_buf_1 and mcml_xor2_1, the pass gates against the keeper
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS. Both cells start
* awake on one mcml_bias, each on a VDD source of its own, with A and B high at the MCML levels.
* SLEEP_N falls at 5 ns, and each conducting pass gate must pull SG below the restorer's trip
* point against the keeper.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
vbuf    vdd     vdd_buf 0
vxor    vdd     vdd_xor 0
iref    vdd     iref    20u
xbias   iref    vdd     vbn     vbp     vdd     0       mcml_bias
vsleep  sleep_n 0       pwl(0 {VDD} 5n {VDD} 5.05n 0)
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
xbuf    a a_n y y_n vbn vbp sleep_n vdd_buf 0 mcml_buf_1
xxor    a a_n a a_n xy xy_n vbn vbp sleep_n vdd_xor 0 mcml_xor2_1

.control
tran 10p 100n 0 50p
let trip = {VDD} / 2
meas tran buf_entry_at when v(xbuf.sg)=$&trip fall=1
meas tran xor_entry_at when v(xxor.sg)=$&trip fall=1
let buf_entry_ns = (buf_entry_at - 5n) * 1e9
let xor_entry_ns = (xor_entry_at - 5n) * 1e9
meas tran buf_sleep avg i(vbuf) from=90n to=100n
meas tran xor_sleep avg i(vxor) from=90n to=100n
meas tran buf_sg find v(xbuf.sg) at=100n
meas tran xor_sg find v(xxor.sg) at=100n
meas tran buf_sgb find v(xbuf.sgb) at=100n
meas tran xor_sgb find v(xxor.sgb) at=100n
print buf_entry_ns xor_entry_ns buf_sleep xor_sleep buf_sg xor_sg buf_sgb xor_sgb
.endc
.end
