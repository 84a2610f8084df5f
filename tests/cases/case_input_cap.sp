* case: input capacitance of one mcml_buf_1 driven by ideal sources
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, RES, RES_CORNER, VDD, TEMP, NETLISTS.
* The cell's outputs are open, as are those of the bench's load. A rises at 1 ns and falls at
* 3 ns over the MCML swing, and A_N moves the other way.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

* supplies and reference
vdd     vdd     0       {VDD}
vsleep  sleep_n 0       {VDD}
iref    vdd     iref    20u
xbias   iref    sleep_n vbn     vbp     vdd     0       mcml_bias

* inputs
va      a       0       pwl(0 {VDD - 0.3} 1n {VDD - 0.3} 1.02n {VDD} 3n {VDD} 3.02n {VDD - 0.3})
van     a_n     0       pwl(0 {VDD} 1n {VDD} 1.02n {VDD - 0.3} 3n {VDD - 0.3} 3.02n {VDD})
xload   a       a_n     z       z_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1

.control
tran 1p 5n 0 2p
wrdata input_cap.txt i(va) i(van)
.endc
.end
