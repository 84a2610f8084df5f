* ----------------------------------------------------------------------------------------------
* fake_cells.spice  cells of known currents and capacitances for the deck tests
* ----------------------------------------------------------------------------------------------

* supply current 20 uA plus 5 uA while A is high
.subckt fake_buf A A_N Y Y_N VBN VBP SLEEP_N VDD VSS
bsupply VDD VSS i = 20u + 5u * u(v(A) - v(A_N))
rsleep  SLEEP_N VSS 1.2meg
ry      Y   VDD 10k
ry_n    Y_N VDD 10k
cvbn    VBN     VSS 17f
cvbp    VBP     VDD 3f
csleep  SLEEP_N VSS 1f
.ends

* supply current 20 uA plus 5 uA for each of A and B that is high
.subckt fake_xor A A_N B B_N Y Y_N VBN VBP SLEEP_N VDD VSS
bsupply VDD VSS i = 20u + 5u * u(v(A) - v(A_N)) + 5u * u(v(B) - v(B_N))
rsleep  SLEEP_N VSS 1.2meg
ry      Y   VDD 10k
ry_n    Y_N VDD 10k
cvbn    VBN     VSS 17f
cvbp    VBP     VDD 3f
csleep  SLEEP_N VSS 1f
.ends
