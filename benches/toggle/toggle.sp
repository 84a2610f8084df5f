* toggle: highest toggle rate of the MCML cells keeping 80 % of their swing
* ----------------------------------------------------------------------------------------------
* Each cell under test has a fixture of its own: one mcml_bias on an ideal 20 uA, a driver
* mcml_buf_1 fed from ideal sources and a load of one mcml_buf_1. mcml_xor2_1 toggles A with B
* held low, so Y follows A. mcml_dlat_1 toggles D with CLK held high, so the latch stays
* transparent and Q follows D. The toggle rate is the frequency of the square wave on the driver's
* inputs. A first transient holds A high to 10 ns and low to 20 ns for the static swing, then a
* bisection of eight transients, each cell at a rate of its own, narrows the rate at which the
* peak-to-peak of V(Y)-V(Y_N) over its last two periods is still 80 % of that static swing.
* benches/toggle/post.py measures every file again and prints each cell's figure.

.param rate_buf = 50meg
.param rate_xor = 50meg
.param rate_lat = 50meg

* supplies
vdd     vdd     0       {vdd}
vsleep  sleep_n 0       {vdd}

* ----------------------------------------------------------------------------------------------
* mcml_buf_1
* ----------------------------------------------------------------------------------------------
iref    vdd     iref    20u
xbias   iref    sleep_n vbn     vbp     vdd     0       mcml_bias

vin     in      0       pulse({vdd} {vdd - 0.3} {0.5 / rate_buf} 10p 10p
+                       {0.5 / rate_buf - 10p} {1 / rate_buf})
vin_n   in_n    0       pulse({vdd - 0.3} {vdd} {0.5 / rate_buf} 10p 10p
+                       {0.5 / rate_buf - 10p} {1 / rate_buf})

xdrive  in      in_n    a       a_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1
xdut    a       a_n     y       y_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1
xload   y       y_n     z       z_n     vbn     vbp     sleep_n vdd     0       mcml_buf_1

* ----------------------------------------------------------------------------------------------
* mcml_xor2_1, B held low
* ----------------------------------------------------------------------------------------------
ixref   vdd     xor_iref 20u
xxbias  xor_iref sleep_n xor_vbn xor_vbp vdd    0       mcml_bias

vxina   xor_ina   0     pulse({vdd} {vdd - 0.3} {0.5 / rate_xor} 10p 10p
+                       {0.5 / rate_xor - 10p} {1 / rate_xor})
vxina_n xor_ina_n 0     pulse({vdd - 0.3} {vdd} {0.5 / rate_xor} 10p 10p
+                       {0.5 / rate_xor - 10p} {1 / rate_xor})
vxinb   xor_inb   0     {vdd - 0.3}
vxinb_n xor_inb_n 0     {vdd}

xxdrva  xor_ina xor_ina_n xor_a xor_a_n xor_vbn xor_vbp sleep_n vdd 0 mcml_buf_1
xxdrvb  xor_inb xor_inb_n xor_b xor_b_n xor_vbn xor_vbp sleep_n vdd 0 mcml_buf_1
xxdut   xor_a xor_a_n xor_b xor_b_n xor_y xor_y_n xor_vbn xor_vbp sleep_n vdd 0 mcml_xor2_1
xxload  xor_y xor_y_n xor_z xor_z_n xor_vbn xor_vbp sleep_n vdd 0 mcml_buf_1

* ----------------------------------------------------------------------------------------------
* mcml_dlat_1, CLK held high
* ----------------------------------------------------------------------------------------------
ilref   vdd     lat_iref 20u
xlbias  lat_iref sleep_n lat_vbn lat_vbp vdd    0       mcml_bias

vlind   lat_ind   0     pulse({vdd} {vdd - 0.3} {0.5 / rate_lat} 10p 10p
+                       {0.5 / rate_lat - 10p} {1 / rate_lat})
vlind_n lat_ind_n 0     pulse({vdd - 0.3} {vdd} {0.5 / rate_lat} 10p 10p
+                       {0.5 / rate_lat - 10p} {1 / rate_lat})
vlinc   lat_inc   0     {vdd}
vlinc_n lat_inc_n 0     {vdd - 0.3}

xldrvd  lat_ind lat_ind_n lat_d lat_d_n lat_vbn lat_vbp sleep_n vdd 0 mcml_buf_1
xldrvc  lat_inc lat_inc_n lat_clk lat_clk_n lat_vbn lat_vbp sleep_n vdd 0 mcml_buf_1
xldut   lat_d lat_d_n lat_clk lat_clk_n lat_q lat_q_n lat_vbn lat_vbp sleep_n vdd 0 mcml_dlat_1
xlload  lat_q lat_q_n lat_z lat_z_n lat_vbn lat_vbp sleep_n vdd 0 mcml_buf_1

.control
* search
let bottom  = 0.5e9
let top     = 20e9
let steps   = 8
let settle  = 1e-9
let periods = 6
let share   = 0.8

* vectors kept across the transients
let lo_buf     = bottom
let hi_buf     = top
let lo_xor     = bottom
let hi_xor     = top
let lo_lat     = bottom
let hi_lat     = top
let mid_buf    = 0
let mid_xor    = 0
let mid_lat    = 0
let static_buf = 0
let static_xor = 0
let static_lat = 0
let slowest    = 0
let fastest    = 0
let stop       = 0
let step       = 0
let from_buf   = 0
let from_xor   = 0
let from_lat   = 0
let k          = 0

* static swing, A and D high then low
tran 10p 20n 0 50p
wrdata toggle_static.txt v(in) v(in_n) v(y) v(y_n) v(xor_ina) v(xor_ina_n) v(xor_y) v(xor_y_n)
+ v(lat_ind) v(lat_ind_n) v(lat_q) v(lat_q_n)
let out_buf = v(y) - v(y_n)
let out_xor = v(xor_y) - v(xor_y_n)
let out_lat = v(lat_q) - v(lat_q_n)
meas tran high_buf avg out_buf from=8n to=10n
meas tran low_buf avg out_buf from=18n to=20n
meas tran high_xor avg out_xor from=8n to=10n
meas tran low_xor avg out_xor from=18n to=20n
meas tran high_lat avg out_lat from=8n to=10n
meas tran low_lat avg out_lat from=18n to=20n
let static_buf = high_buf - low_buf
let static_xor = high_xor - low_xor
let static_lat = high_lat - low_lat

* bisection by the geometric mean, each cell on its own range
while k < steps
  let mid_buf = sqrt(lo_buf * hi_buf)
  let mid_xor = sqrt(lo_xor * hi_xor)
  let mid_lat = sqrt(lo_lat * hi_lat)
  alterparam rate_buf = $&mid_buf
  alterparam rate_xor = $&mid_xor
  alterparam rate_lat = $&mid_lat
  reset

  let slowest = mid_buf
  let fastest = mid_buf
  if mid_xor < slowest
    let slowest = mid_xor
  end
  if mid_lat < slowest
    let slowest = mid_lat
  end
  if mid_xor > fastest
    let fastest = mid_xor
  end
  if mid_lat > fastest
    let fastest = mid_lat
  end
  let stop = settle + periods / slowest
  let step = 0.02 / fastest
  tran $&step $&stop 0 $&step
  wrdata toggle_{$&k}.txt v(in) v(in_n) v(y) v(y_n) v(xor_ina) v(xor_ina_n) v(xor_y) v(xor_y_n)
  + v(lat_ind) v(lat_ind_n) v(lat_q) v(lat_q_n)

  let out_buf = v(y) - v(y_n)
  let out_xor = v(xor_y) - v(xor_y_n)
  let out_lat = v(lat_q) - v(lat_q_n)
  let from_buf = stop - 2 / mid_buf
  let from_xor = stop - 2 / mid_xor
  let from_lat = stop - 2 / mid_lat
  meas tran pp_buf pp out_buf from=$&from_buf to=$&stop
  meas tran pp_xor pp out_xor from=$&from_xor to=$&stop
  meas tran pp_lat pp out_lat from=$&from_lat to=$&stop
  if pp_buf >= share * static_buf
    let lo_buf = mid_buf
  else
    let hi_buf = mid_buf
  end
  if pp_xor >= share * static_xor
    let lo_xor = mid_xor
  else
    let hi_xor = mid_xor
  end
  if pp_lat >= share * static_lat
    let lo_lat = mid_lat
  else
    let hi_lat = mid_lat
  end
  let k = k + 1
end
.endc
.end
