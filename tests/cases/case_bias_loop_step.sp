* case: VBP after a 5 mV step injected at the replica load's gate of mcml_bias
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS. The bias cell is the
* copy opened at VBPL, as for the loop gain, closed here by a source that steps at 400 ns, so
* that VBP shows the closed loop's own step response.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
iref1   vdd     iref1   20u
vsleep  sleep_n 0       {VDD}
xone    iref1 sleep_n vbn1 vbp1 vdd 0 vbpl mcml_bias_open
vstep   vbpl    vbp1    pwl(0 0 400n 0 400.1n 5m)
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}
x1      a a_n y1 y1n vbn1 vbp1 sleep_n vdd 0 mcml_buf_1

.control
tran 0.05n 600n 0 0.2n uic
wrdata bias_waves.txt v(vbn1) v(vbp1)
print length(time)
.endc
.end
