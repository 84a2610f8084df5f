* delay: differential delay of mcml_buf_1 at fanout 1, both edges
* ----------------------------------------------------------------------------------------------
* One mcml_bias on an ideal 20 uA biases the driver, the cell under test (xdut) and its load of
* one mcml_buf_1. The driver's inputs switch in 20 ps, A falling at 2 ns and rising at 4 ns, so
* the cell under test sees the driver's own edges. benches/delay/post.py takes each delay from
* the 0 V crossing of V(A)-V(A_N) to that of V(Y)-V(Y_N) and prints the worst.

* supplies and reference
vdd     vdd     0       {vdd}
vdut    vdd     vdd_dut 0
vsleep  sleep_n 0       {vdd}
iref    vdd     iref    20u
xbias   iref    sleep_n vbn     vbp     vdd     0       mcml_bias

* driver inputs at the MCML levels, A falling then rising
vin     in      0       pwl(0 {vdd} 2n {vdd} 2.02n {vdd - 0.3} 4n {vdd - 0.3} 4.02n {vdd})
vin_n   in_n    0       pwl(0 {vdd - 0.3} 2n {vdd - 0.3} 2.02n {vdd} 4n {vdd} 4.02n {vdd - 0.3})

* driver, cell under test and load
xdrive  in      in_n    a       a_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1
xdut    a       a_n     y       y_n     vbn     vbp     sleep_n vdd_dut 0       mcml_buf_1
xload   y       y_n     z       z_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1

.control
tran 1p 6n 0 2p
wrdata delay_waves.txt v(a) v(a_n) v(y) v(y_n)
.endc
.end
