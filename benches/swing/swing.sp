* swing: settled differential output swing of mcml_buf_1 in both input states
* ----------------------------------------------------------------------------------------------
* One mcml_bias on an ideal 20 uA biases the driver, the cell under test (xdut) and its load of
* one mcml_buf_1. The driver's inputs hold A high for 20 ns, then A low for 20 ns.
* benches/swing/post.py takes the settled swing at the end of each state and prints the least.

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
wrdata swing_waves.txt v(y) v(y_n) v(vbp)
.endc
.end
