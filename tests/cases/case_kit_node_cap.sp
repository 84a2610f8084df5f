* case: capacitance of the nodes X and net1 of the extracted sg13g2_xor2_1
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, RES, RES_CORNER, VDD, TEMP, NETLISTS, and
* MID, the middle of the rail in volts. The netlist is the extracted cell with net1 as a sixth
* port (xor2_probe). X is held at MID in the three input states where net1 is low, and net1 at
* MID in state 00 with X at 0 V. The load is left out, since an input held at its threshold
* multiplies its own gate capacitance, and its Liberty capacitance is added apart.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

* X at the middle of the rail, A low and B high
vdd     vdd     0       {VDD}
va      a       0       0
vb      b       0       {VDD}
vx      x       0       dc {MID} ac 1
xx      x       a       b       vdd     0       n1      xor2_probe

* net1 at the middle of the rail, A and B low
vdd2    vdd2    0       {VDD}
vx2     x2      0       0
vn      n2      0       dc {MID} ac 1
xn      x2      0       0       vdd2    0       n2      xor2_probe

.control
ac lin 1 100meg 100meg
let c_x_01 = -imag(i(vx)) / (2 * pi * 100meg)
let c_net1_00 = -imag(i(vn)) / (2 * pi * 100meg)
print c_x_01 c_net1_00

* A and B high
alter va dc = {VDD}
ac lin 1 100meg 100meg
let c_x_11 = -imag(i(vx)) / (2 * pi * 100meg)
print c_x_11

* A high and B low
alter vb dc = 0
ac lin 1 100meg 100meg
let c_x_10 = -imag(i(vx)) / (2 * pi * 100meg)
print c_x_10
.endc
.end
