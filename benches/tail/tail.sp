* tail: supply current of mcml_buf_1 in both input states
* ----------------------------------------------------------------------------------------------
* One mcml_bias on an ideal 20 uA biases the driver, the cell under test (xdut) and its load of
* one mcml_buf_1. The cell under test has its own VDD source, vdut, whose current is its tail.
* The driver's inputs hold A high for 20 ns, then A low for 20 ns. benches/tail/post.py takes
* the settled current at the end of each state and prints the one farthest from 20 uA.

* supplies and reference
vdd     vdd     0       {vdd}
vdut    vdd     vdd_dut 0
vsleep  sleep_n 0       {vdd}
iref    vdd     iref    20u
xbias   iref    sleep_n vbn     vbp     vdd     0       mcml_bias

* driver inputs at the MCML levels, A high then A low
vin     in      0       pwl(0 {vdd} 20n {vdd} 20.05n {vdd - 0.3})
vin_n   in_n    0       pwl(0 {vdd - 0.3} 20n {vdd - 0.3} 20.05n {vdd})

* driver, cell under test and load
xdrive  in      in_n    a       a_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1
xdut    a       a_n     y       y_n     vbn     vbp     sleep_n vdd_dut 0       mcml_buf_1
xload   y       y_n     z       z_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1

.control
tran 10p 40n 0 50p
wrdata tail_waves.txt i(vdut)
.endc
.end
