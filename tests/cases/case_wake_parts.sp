* case: parts of the hand estimate of many cells waking on one mcml_bias
* ----------------------------------------------------------------------------------------------
* Placeholders filled by mcml/opcheck.py: LIB, CORNER, VDD, TEMP, NETLISTS.

.lib {LIB} {CORNER}
.lib {RES} {RES_CORNER}
.temp {TEMP}
{NETLISTS}

vdd     vdd     0       {VDD}
iref    vdd     iref    20u
vbias   sleep_b 0       {VDD}
xbias   iref sleep_b vbn vbp vdd 0 mcml_bias
itest   vbn     0       0
va      a       0       {VDD}
van     a_n     0       {VDD - 0.3}

* one cell waking on a stiff copy of VBN, for the charge that it takes
evbq    vbn_s   0       vbn     0       1
vq      vbn_s   vbn_q   0
vsleep  sleep_n 0       pwl(0 0 20n 0 20.05n {VDD})
xwake   a a_n y1 yn1 vbn_q vbp sleep_n vdd 0 mcml_buf_1

* one awake cell on another stiff copy, for its capacitance on VBN
evbc    vbn_c0  0       vbn     0       1
vc      vbn_c   vbn_c0  dc 0 ac 1
xawake  a a_n y2 yn2 vbn_c vbp sleep_b vdd 0 mcml_buf_1
.nodeset v(xawake.sg)={VDD}

.control
* the diode's 1/gm from 1 uA more of IREF, and the resistance at VBN from 1 uA drawn out of it
op
let vbn_0 = v(vbn)
set vbn_0 = "$&vbn_0"
alter iref dc = 21e-6
op
let z_diode = (v(vbn) - $vbn_0) / 1e-6
set z_diode = "$&z_diode"
alter iref dc = 20e-6
alter itest dc = 1e-6
op
let z_out = ($vbn_0 - v(vbn)) / 1e-6
alter itest dc = 0
let z_diode = $z_diode
print z_out z_diode

* capacitance of the awake cell on VBN
ac lin 1 100meg 100meg
let c_cell = -imag(i(vc)) / (2 * pi * 100meg)
print c_cell

* charge taken from VBN by the waking cell
tran 0.01n 40n
meas tran q_cell integ i(vq) from=19n to=40n
.endc
.end
