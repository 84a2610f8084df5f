* case: VBP after an IREF step, one mcml_buf_1 on mcml_bias
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS. The step and the
* waveform file follow the bias bench, so that mcml/bias.py measures both alike.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
iref1   vdd     iref1   pwl(0 20u 400n 20u 400.1n 22u)
vsleep  sleep_n 0       {VDD}
xone    iref1 sleep_n vbn1 vbp1 vdd 0 mcml_bias
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
x1      a a_n y1 y1n vbn1 vbp1 sleep_n vdd 0 mcml_buf_1

.control
tran 0.05n 600n 0 0.2n uic
wrdata bias_waves.txt v(vbn1) v(vbp1)
print length(time)
.endc
.end
