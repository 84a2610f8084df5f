=================================
Jovra MCML Library: Datasheet
=================================

1 Design
========

The library holds MOS current-mode logic cells for IHP SG13G2 at 1.2 V (1.08 V to 1.32 V) on
sg13_lv devices, from -40 C to 125 C. Every signal is a differential pair whose high level sits at
VDD and whose low level sits one swing (300 mV nominal) below it. Every logic cell steers a tail
current of 20 uA between two sg13_lv_pmos loads in triode, so its supply current does not depend
on the data. The tail sits on a footer sleep transistor whose gate (SG) is driven from the SLEEP_N
track through two NMOS pass gates on the cell's input pair, restored to VDD by a skewed inverter
and a weak PMOS keeper, and held low by a long pull-down on VBN when no pass gate conducts.

The cells built so far are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Size (um)
     - Area (um2)
     - Layout drawn by
   * - mcml_buf_1
     - Y = A (an inverter when Y and Y_N are crossed at the instance)
     - 12.96 x 3.78 (27 sites)
     - 48.99
     - PDKMaster
   * - mcml_xor2_1
     - Y = A ^ B, with balancing devices on B and B_N
     - 18.24 x 3.78 (38 sites)
     - 68.95
     - PDKMaster
   * - mcml_dlat_1
     - D latch, transparent while CLK is high
     - 18.72 x 3.78 (39 sites)
     - 70.76
     - PDKMaster
   * - mcml_bias
     - VBN from IREF, VBP from a replica loop for a swing of IREF times 15.95 kOhm
     - 53.28 x 3.78 (111 sites)
     - 201.4
     - PDKMaster, with klayout.db for the rppd markers

Every cell is drawn by PDKMaster 0.12.1 with c4m-pdk-ihpsg13g2 0.1.3: frame, ties, wells,
devices, rppd segments, contacts, wires and pins. After the export by pdkmaster-io-klayout,
klayout.db adds the cell boundary on the kit's layer 189/4 to every cell, and to mcml_bias one
PolyRes marker box (layer 128/0) exactly over the body of each rppd segment. The export writes
neither, and the kit's KLayout extraction needs the marker to find the resistor. No other shape
is drawn by klayout.db. The areas are the figures of `signoff run` on the drawn cells (check
lvs).

2 Cell Frame
============

Every cell is a row cell on the kit's CoreSite. The frame follows the kit's own cells, so that
cells abut each other and the kit's cells in every flip. The generator refuses a cell that breaks
the NMOS Activ, rppd or signal pin rules below, with a message that names the device or pin.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - CoreSite, 0.48 um by 3.78 um, cell widths in whole sites
   * - VDD and VSS
     - Metal1 rails 0.44 um wide, centred on the top and bottom edges
   * - Ties
     - Full-width Activ 0.30 um high under each rail, contacts on the site centres (x = 0.24 + 0.48 k)
   * - NWell
     - From y = 1.75 um to 0.39 um above the top edge, 0.24 um past each side
   * - NMOS Activ
     - Within y = 0.48 um to 1.43 um (at most 0.95 um wide, 0.32 um below the NWell), contact pads included, and at least 0.55 um from a cell side
   * - PMOS Activ
     - Centred at y = 2.95 um, or lower for a wide device (the compensation fingers of mcml_bias at 2.70 um), within the NWell by at least 0.31 um
   * - rppd segments
     - Wholly over the substrate (bulk VSS) or wholly over the NWell (bulk VDD), never across the NWell edge
   * - Signal pins
     - Metal1, each holding a routing-grid point (x a multiple of 0.48 um, y of 0.42 um)
   * - VBN, VBP, SLEEP_N
     - Pins of their own, never joined to a rail
   * - Boundary
     - Layer 189/4, from (0, 0) to the cell's width and height

3 mcml_buf_1
============

3.1 Pins
--------

The pins of mcml_buf_1 are listed below, in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - A, A_N
     - Input
     - Differential data input, levels VDD and VDD minus the swing
   * - Y, Y_N
     - Output
     - Differential output, Y follows A
   * - VBN
     - Input
     - Tail and pull-down gate bias from mcml_bias
   * - VBP
     - Input
     - Load gate bias from mcml_bias
   * - SLEEP_N
     - Input
     - CMOS level, low puts the cell to sleep
   * - VDD, VSS
     - Supply
     - 1.2 V and ground rails

3.2 Devices
-----------

The device sizes below are those of the hand-written schematic, from which the generator reads
them. The reader takes w and l and no other parameter, each from 0.1 um to 100 um on the kit's
5 nm grid, and it refuses any text after the single .ends. The tail and the footer are drawn as two equal halves in parallel from the common source
CS to VSS.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - W / L (um)
     - Role
   * - XML1, XML2
     - sg13_lv_pmos
     - 0.60 / 0.20
     - Loads, gate on VBP
   * - XMA, XMAN
     - sg13_lv_nmos
     - 0.90 / 0.13
     - Switch pair
   * - XMT1, XMT2
     - sg13_lv_nmos
     - 0.90 / 0.50 each
     - Tail halves, gate on VBN
   * - XMF1, XMF2
     - sg13_lv_nmos
     - 0.90 / 0.13 each
     - Footer halves, gate on SG
   * - XMGA, XMGAN
     - sg13_lv_nmos
     - 0.90 / 0.13
     - Pass gates from SLEEP_N to SG, gates on A and A_N
   * - XMIN, XMIP
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.90 / 0.13, 0.15 / 2.00
     - Skewed inverter sensing SG
   * - XMK
     - sg13_lv_pmos
     - 0.15 / 0.50
     - Keeper from VDD to SG
   * - XMPD
     - sg13_lv_nmos
     - 0.15 / 4.00
     - SG pull-down, gate on VBN

The loads are W 0.6 um so that the replica loop finds a VBP for a 300 mV drop at 20 uA at every
corner, from about 0.2 V at ss, 1.08 V to about 0.55 V at ff, 1.32 V (section 4). A load of W
0.15 um carried at most 13.6 uA at ss, 1.08 V, 125 C even with VBP at 0 V and its drain at 0 V,
and 9.6 uA at a 300 mV drop.

3.3 Operation in Sleep
----------------------

While SLEEP_N is low, the conducting pass gate holds SG at VSS, the footer is off and both
outputs rise to VDD. While SLEEP_N is high, the pass gate lifts SG until the skewed inverter trips,
and the keeper then pulls SG to VDD. When both inputs are low (at power-up, or driven from outside
the library), no pass gate conducts and the pull-down keeps SG low, so the cell sleeps.

Sleep entry at ff, 1.32 V, -40 C is shown in section 5.5, and the current in sleep, the wake-up
time and the shift of SG under a forced current of every logic cell in section 6.5.

4 mcml_bias
===========

4.1 Design
----------

The bias cell mirrors IREF onto VBN and sets VBP with a replica loop, so that every logic cell on
it has a swing of IREF times a reference resistance. IREF enters through a PMOS switch (XMSW) into
a diode-connected sg13_lv_nmos of two halves (W 0.90 um, L 0.50 um), each on a footer half (W
0.90 um, L 0.13 um) whose gate is on the bias cell's own SLEEP_N, exactly as a logic cell's tail
sits on its footer. The diode's node is VBN itself, with nothing in series to the tails.

A replica of one cell half (a load equal to a logic cell's, a switch with its gate at VDD, and a
tail and footer as in a logic cell) and a reference branch (four rppd segments in series, then the
same switch, tail and footer) carry the same mirrored current. The replica's low level (RPL) is
VDD less that current times the load's resistance, and the reference branch's (REF) is VDD less
the same current times the rppd chain. A symmetrical OTA (input pair on RPL and REF, tail on VBN,
PMOS mirrors to the output and to an NMOS mirror) drives VBP until the two are equal, so the load
of every cell takes the resistance of the rppd chain. Fifteen PMOS fingers with their gates on
VBP (W 1.20 um, L 2.00 um) and five NMOS fingers under them with their gates on VDD and their
source and drain on VBP (W 0.90 um, L 2.30 um), about 0.58 pF in all, set the loop's dominant
pole on VBP whatever the load. No finger is longer than 2.3 um, so that the capacitance does not
behave as a distributed RC line at the loop's crossover.

The rppd chain is 15.95 kOhm by hand, from the kit's sheet resistance of 260 Ohm per square and a
head of 70 Ohm at each contact: four segments of 0.5 um by 7.4 um give 4 x (260 x 14.8 + 2 x 70)
Ohm. At 20 uA the swing target is therefore 319 mV. Two segments lie over the substrate and two
over the NWell, so their bulk terminals are VSS and VDD.

4.2 Pins
--------

The pins of mcml_bias are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - IREF
     - Input
     - Reference current of 20 uA into the cell, from a source that tolerates its node at VDD
   * - SLEEP_N
     - Input
     - CMOS level, low turns the bias cell off
   * - VBN
     - Output
     - Tail bias, the mirror diode's own node
   * - VBP
     - Output
     - Load bias from the replica loop
   * - VDD, VSS
     - Supply
     - 1.2 V and ground rails

The VBP load of a drive-1 cell is about 4 fF (two W 0.6 um loads), so 64 cells put about 250 fF on
VBP, and a routed strap adds about 100 fF. The bias bench takes one cell and 64 cells with 100 fF
of strap as its two ends.

4.3 Devices
-----------

The device sizes below are those of the hand-written schematic, from which the generator reads
them.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - W / L (um)
     - Role
   * - XMSW
     - sg13_lv_pmos
     - 0.90 / 0.13
     - IREF switch, gate on SLB, open in sleep
   * - XMD1, XMD2, XMR1, XMR2
     - sg13_lv_nmos
     - 0.90 / 0.50, 0.90 / 0.13
     - Mirror diode halves on footer halves, gates of the footers on SLEEP_N
   * - XMIN, XMIP
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.30 / 0.13
     - Sleep inverter, output SLB
   * - XMCL, XMBC
     - sg13_lv_nmos
     - 0.30 / 0.13
     - Clamps of VBN and VBP to VSS in sleep
   * - XMRL, XMRS, XMRT1, XMRT2, XMRF1, XMRF2
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.60 / 0.20, 0.90 / 0.13, 0.90 / 0.50, 0.90 / 0.13
     - Replica of one cell half (load, switch, tail halves, footer halves)
   * - XRR1 to XRR4
     - rppd
     - 0.50 / 7.40 each
     - Reference resistance, 15.95 kOhm by hand
   * - XMSS, XMST1, XMST2, XMSF1, XMSF2
     - sg13_lv_nmos
     - 0.90 / 0.13, 0.90 / 0.50, 0.90 / 0.13
     - Reference branch (switch, tail halves, footer halves)
   * - XMA1, XMA2
     - sg13_lv_nmos
     - 0.90 / 0.30
     - OTA input pair on RPL and REF
   * - XMOT, XMOF
     - sg13_lv_nmos
     - 0.90 / 0.50, 0.90 / 0.13
     - OTA tail on VBN, on a footer
   * - XMP1 to XMP4, XMN1, XMN2
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.60 / 0.25, 0.45 / 0.25
     - OTA mirrors
   * - XMCP1 to XMCP15
     - sg13_lv_pmos
     - 1.20 / 2.00 each
     - Compensation on VBP, gate on VBP, source and drain on VDD
   * - XMCN1 to XMCN5
     - sg13_lv_nmos
     - 0.90 / 2.30 each
     - Compensation on VBP, gate on VDD, source and drain on VBP

4.4 Sleep and Start-up
----------------------

While SLEEP_N is low, the inverter's output SLB is high. The PMOS switch opens, so IREF has no path
through the cell and its node rises to the reference's compliance, at most VDD. The footers of the
diode, the replica, the reference branch and the OTA are off, and XMCL and XMBC hold VBN and VBP at
VSS. The logic cells on VBN then carry no tail current, and their outputs rise to VDD. When
SLEEP_N rises, IREF charges VBN and the loop brings VBP up from VSS. The bias bench times this
start-up from every node at 0 V.

While awake, the bias cell draws 60 uA from its VDD pin at tt, 1.2 V, 25 C, 54 uA at ss, 1.08 V,
-40 C and 65 uA at ff, 1.32 V, 125 C (the replica, the reference branch and the OTA, about 20 uA
each), besides the 20 uA of IREF. These figures come from operating points of the schematic run
on 2026-12-22 outside the make targets.

4.5 Loop Stability and the Bias Bench
-------------------------------------

The compensation on VBP is 15 p fingers (W 1.20 um, L 2.00 um, gate on VBP) and, under them, 5 n
fingers (W 0.90 um, L 2.30 um, gate on VDD, source and drain on VBP), about 0.58 pF in all. The
loop's phase margin was taken from an AC run with the loop opened at the replica load's gate
(check loop, tests/cases/case_bias_loop.sp, one cell of load). For a loop with two poles, the step
overshoot follows from the margin as exp(-pi zeta / sqrt(1 - zeta^2)), where the damping zeta
satisfies tan(PM) = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2). The specification's 10 %
corresponds to 58.6 deg, 5 % to 64.6 deg, and no overshoot to 76 deg or more.

The check compares that prediction with the overshoot of the loop's own step, a 5 mV step injected
in series at the opened gate, once with the drawn compensation and once with every compensation
gate cut to a third of its length, where the loop rings. It requires agreement within 2
percentage points plus 35 % of the prediction. It also prints the overshoot after a step of IREF
from 20 uA to 22 uA, the stimulus of the specification's rows. The table below gives the runs on
the extracted netlist (`make check-op` at ff, 1.32 V, -40 C, `make op-corners` at the others).
Every row agrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin (deg)
     - Loop step (%)
     - From margin (%)
     - IREF step (%)
     - Margin at a third (deg)
     - Loop step at a third (%)
     - From margin at a third (%)
   * - tt, 1.20 V, 25 C
     - 77.8
     - 0.0
     - 0.0
     - 0.3
     - 60.0
     - 10.4
     - 8.8
   * - tt, 1.20 V, -40 C
     - 72.0
     - 0.5
     - 0.6
     - 5.8
     - 50.4
     - 20.6
     - 17.7
   * - tt, 1.20 V, 125 C
     - 83.8
     - 0.0
     - 0.0
     - 0.0
     - 71.8
     - 0.6
     - 0.6
   * - ss, 1.08 V, -40 C
     - 74.3
     - 0.0
     - 0.0
     - 3.3
     - 54.1
     - 16.7
     - 14.1
   * - ss, 1.08 V, 125 C
     - 85.3
     - 0.0
     - 0.0
     - 0.0
     - 74.1
     - 0.3
     - 0.1
   * - ff, 1.32 V, -40 C
     - 67.7
     - 3.4
     - 2.8
     - 11.0
     - 44.0
     - 28.1
     - 24.4
   * - ff, 1.32 V, 125 C
     - 81.8
     - 0.0
     - 0.0
     - 0.0
     - 67.8
     - 2.9
     - 2.8

Because the reference branch carries the same mirrored current as the replica, a step of IREF
moves RPL and REF together, and VBP settles only about 14 mV lower, since the triode load needs a
little more drive at a 10 % larger drop. The IREF-step overshoot is therefore that of a small
disturbance, which mostly exceeds the loop's own step overshoot and does not follow the margin as
a loop with two poles would. At ff, 1.32 V, -40 C, a corner of the full corner run only, it is
11.0 %, beyond the specification's 10 %, and the case stands on the pending list. On the
schematic, whose devices carry no junction areas, every margin is 3 deg to 9 deg higher.

The bias bench (benches/bias/bias.sp with benches/bias/post.py) runs in `signoff run` on the
extracted netlists. It starts one bias cell with one mcml_buf_1 and one with 64 and 100 fF of
strap from every node at 0 V, steps their IREF from 20 uA to 22 uA at 400 ns, and holds a third
bias cell asleep with its IREF from a PMOS mirror. The figures of the run of 2026-12-22 are given
below, the greatest over -40 C and 125 C at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.20 V
     - ss, 1.08 V
     - Limit
   * - Start-up, VBN and VBP within 5 % (ns)
     - 46.8
     - 62.4
     - 200
   * - Standby, VDD and IREF pins (nA)
     - 20.7
     - 4.9
     - 200
   * - VBP overshoot after the IREF step, one cell (%)
     - 5.8
     - 3.3
     - 10
   * - VBP overshoot after the IREF step, 64 cells and strap (%)
     - 0.0
     - 0.0
     - 10

4.6 Swing over PVT and the Resistor Corners
-------------------------------------------

With the loop, the swing of mcml_buf_1 follows the replica's target of IREF times 15.95 kOhm
(319 mV) within 7 % at every corner of the tables of section 5.2. The specification's corners
hold the resistor at typical, so the swing was also run at the kit's rppd corners res_bcs (234
Ohm per square) and res_wcs (286 Ohm per square), on the schematic (`make op-corners`, check op
with --res).

.. list-table::
   :header-rows: 1

   * - Corner
     - res_bcs (mV)
     - res_typ (mV)
     - res_wcs (mV)
   * - tt, 1.20 V, 25 C
     - 284.6
     - 311.5
     - 338.1
   * - ss, 1.08 V, -40 C
     - 273.9
     - 298.9
     - 323.9
   * - ss, 1.08 V, 125 C
     - 289.1
     - 311.1
     - 333.4
   * - ff, 1.32 V, -40 C
     - 291.2
     - 320.8
     - 350.1
   * - ff, 1.32 V, 125 C
     - 278.8
     - 304.9
     - 329.4

Every figure lies within the specification's 250 mV to 400 mV. The swing also scales with IREF,
whose accuracy is that of the chip's reference.

4.7 Mismatch
------------

Mismatch is not held by the loop, because the replica corrects only what it shares with the cells.
`make mismatch` runs the operating point at tt, 1.2 V, 25 C with the kit's mismatch models
(mos_tt_mismatch and res_typ_mismatch) and fixed seeds 1 to 30, on the schematic (run of
2026-12-23). The seed is written into each deck as an ngspice option, because ngspice-45 ignores a
seed set in its start-up file. The swing had a mean of 360.0 mV and a standard deviation of
94.1 mV, from 198.3 mV to 557.5 mV, and 13 of the 30 samples lay outside the specification's
250 mV to 400 mV. At tt the W 0.6 um loads sit near the
edge of saturation at a 300 mV drop, so every error of current moves the swing strongly. The
sizing of the loads and tails against mismatch is open, and the case stands on the pending list.

5 Measured Figures
==================

Every figure in this section was made by one of two make targets, on 2026-12-22 unless its
section gives another date, and each table names the target of each row. `make check-op` runs in `make test`, and so in CI. `make
op-corners` remakes the other rows by hand. It runs every row even where an earlier one misses,
and it ends with exit status 1 while any row misses a limit or has no hand value.

5.1 Footer Drop
---------------

The footer drop is the voltage of the node between a tail half and its footer half, with SG
restored and the cell awake. It was measured on the schematic (mcml/opcheck.py, check footer,
with benches/op/mcml_buf_1_footer.sp, biased by mcml_bias from an ideal 20 uA). The same deck runs
one footer half alone with its gate at VDD and half of IREF through it, as a second simulation of
the figure, and the check requires the two to agree within 25 %. The architecture's limit is
20 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Footer drop (mV)
     - One half alone (mV)
     - SG (V)
     - Run
   * - ss, 1.08 V, -40 C
     - 9.18
     - 9.72
     - 1.063
     - make check-op
   * - tt, 1.20 V, 25 C
     - 8.11
     - 7.87
     - 1.181
     - make op-corners
   * - ss, 1.08 V, 125 C
     - 12.09
     - 12.17
     - 1.056
     - make op-corners

5.2 Operating Point Against Hand Values
---------------------------------------

The tail current is compared with IREF through the 1:1 mirror (within 20 %), and the swing with
two hand values (check op). The first is the replica's target, IREF times the rppd chain by hand
(319.0 mV, within 15 %). The second is the drop of one load device that carries the cell's own
tail current at the same VBP, from a separate DC sweep of that device alone (within 25 %). Each
row was run on the schematic and on the netlist that `signoff extract` writes, and the two give
the same operating point to four digits, because their difference is capacitance. Every row
agrees with both hand values.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail (uA)
     - Swing (mV)
     - One load alone (mV)
     - Run
   * - tt, 1.20 V, 25 C
     - 20.68
     - 311.5
     - 351.1
     - make check-op
   * - tt, 1.20 V, -40 C
     - 20.42
     - 309.5
     - 351.2
     - make op-corners
   * - tt, 1.20 V, 125 C
     - 20.99
     - 305.8
     - 353.6
     - make op-corners
   * - ss, 1.08 V, -40 C
     - 18.69
     - 298.9
     - 331.3
     - make op-corners
   * - ss, 1.08 V, 125 C
     - 19.46
     - 311.1
     - 350.5
     - make op-corners
   * - ff, 1.32 V, -40 C
     - 22.18
     - 320.8
     - 376.3
     - make op-corners
   * - ff, 1.32 V, 125 C
     - 22.42
     - 304.9
     - 361.8
     - make op-corners

The load alone needs 30 mV to 55 mV more than the cell's swing to carry the whole tail, because
the cell's tail current also includes about 0.5 uA that flows through the SG keeper and the
pull-down rather than through the load, and because the load sits near the edge of saturation,
where a little more current takes much more drop. The old rows of this table, with VBP fixed at
VSS, gave a swing of 671 mV and 751 mV at ss, 1.08 V, 125 C and -40 C.

5.3 Sleep at the Fast Corners
-----------------------------

The cell current in sleep was measured with SG starting at 0 V and SLEEP_N low, with the bias
cell awake (check sleep, tests/cases/case_sleep_fast_hot.sp, `make check-op`, schematic and
extracted netlist). The restorer's inverter stays untripped (SGB at VDD).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (nA)
     - Extracted (nA)
   * - ff, 1.32 V, 125 C
     - 13.23
     - 13.21
   * - ff, 1.32 V, -40 C
     - 0.98
     - 0.78

The current at ff, 1.32 V, 125 C was compared once with a second simulation (check leak,
`make check-op`, schematic). Each off device of the sleeping cell was run alone
(tests/cases/case_sleep_leak_alone.sp) at the node voltages that the whole cell settled at, and
their currents were summed. The check requires the cell's current within 25 % of that sum. The
footer nets are named only in the schematic, so the comparison runs on the schematic alone.

.. list-table::
   :header-rows: 1

   * - Device alone
     - Bias
     - Current (nA)
   * - XMF1, XMF2
     - Footer halves, gate on SG (1 uV), drain at 0.439 V
     - 3.15 each
   * - XMIN
     - Restorer NMOS, gate on SG, drain on SGB (1.319 V)
     - 6.30
   * - XMK
     - Keeper, gate on SGB, from VDD to SG
     - 0.47
   * - Sum
     -
     - 13.07, against 13.23 for the cell

The case deck starts from all nodes at 0 V except SG and SGB and averages the current from 150 ns
to 200 ns, and at ff, 1.32 V, -40 C the sleeping cell has not settled by then. A run of the same
deck to 3 us gave 0.109 nA from 2.9 us to 3 us (schematic, a one-off run on 2026-12-23), and the
sleep bench, which starts from the operating point, gives the settled 0.060 nA on the schematic
and 0.057 nA on the extracted netlist (section 6.5). The 125 C figures settle within the window.

5.4 Wake-up of Many Cells on One Bias Cell
------------------------------------------

All logic cells of a block wake together from one SLEEP_N track, and each tail then draws charge
from the shared VBN. The runs below (checks wake_1 and wake_64, tests/cases/case_wake_1_cells.sp
and case_wake_64_cells.sp, `make op-corners`, schematic, 2026-12-24) time one cell's supply current from the
rise of SLEEP_N until it stays within 15 % of its value 50 ns to 60 ns later, above and below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cells on one mcml_bias
     - Wake-up (ns)
     - Final tail (uA)
     - VBN before (mV)
     - VBN range after (mV)
   * - tt, 1.20 V, 25 C
     - 1
     - 0.42
     - 20.7
     - 483
     - 464 to 502
   * - tt, 1.20 V, 25 C
     - 64
     - 8.42
     - 20.7
     - 483
     - 405 to 577
   * - ss, 1.08 V, 125 C
     - 1
     - 0.83
     - 19.5
     - 519
     - 500 to 541
   * - ss, 1.08 V, 125 C
     - 64
     - 10.0
     - 19.5
     - 519
     - 428 to 619
   * - ss, 1.08 V, -40 C
     - 1
     - 3.68
     - 18.7
     - 556
     - 542 to 572
   * - ss, 1.08 V, -40 C
     - 64
     - 13.2
     - 18.7
     - 556
     - 453 to 636

With 64 cells the wake-up is far beyond the specification's 2 ns at every corner, because only the
20 uA mirror diode restores VBN after the dip that the waking tails cause. VBN is the diode's
own node (section 4.1), with no switch in series. At ss, 1.08 V, -40 C even one cell misses the
limit, because the pass gate lifts SG in weak inversion to the restorer's trip point
(finding 1 of the architecture's design review). Both items stay on the pending list.

The 64-cell figure at tt, 1.20 V, 25 C was compared once with a hand estimate (check wake_hand,
`make check-op`, schematic, with the parts from tests/cases/case_wake_parts.sp, 2026-12-24). One
cell waking on a stiff copy of VBN takes a charge of 1.091 fC from it, and an awake cell puts
13.96 fF on VBN, so VBN dips by 78.1 mV whatever the number of cells, against 77.5 mV simulated. The bias cell
restores VBN through its diode, whose 1/gm is 5.46 kOhm (from 1 uA more of IREF), and VBN sees
5.62 kOhm in all (from 1 uA drawn out of it). With 64 cells the time constant is 64 x 13.96 fF x
5.62 kOhm = 5.0 ns. A tail is within 15 % of its current once VBN is within 0.15 x IREF / gm =
16.4 mV of its level, which takes 5.0 ns x ln(78.1 / 16.4) = 7.8 ns, against 8.4 ns simulated.
The check requires the dip within 25 % and the wake-up within 35 % of these values, so a factor
of 2 in either fails it. The estimate shows that the wake-up of many cells is set by the
resistance that drives VBN times the tail gate capacitance, and by nothing inside the cells.

5.5 Sleep Entry
---------------

On sleep entry the conducting pass gates must pull SG below the restorer's trip point against
the keeper, which is hardest at ff, 1.32 V, -40 C. Check entry (tests/cases/case_sleep_entry.sp,
`make check-op`, 2026-12-24) starts mcml_buf_1 and mcml_xor2_1 awake on one mcml_bias, each on a
VDD source of its own with its inputs at the MCML levels, and lets SLEEP_N fall in 50 ps at 5 ns.
It requires SG below 100 mV and SGB above VDD/2 at 100 ns, and the cell current from 90 ns to
100 ns under the specification's 200 nA. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Cell and netlist
     - SG through VDD/2 (ps after the fall starts)
     - SG at 100 ns (mV)
     - SGB at 100 ns (V)
     - Current from 90 ns to 100 ns (nA)
   * - mcml_buf_1, schematic
     - 46
     - -0.013
     - 1.320
     - 1.83
   * - mcml_buf_1, extracted
     - 46
     - -0.003
     - 1.320
     - 1.45
   * - mcml_xor2_1, schematic
     - 46
     - -0.013
     - 1.320
     - 4.24
   * - mcml_xor2_1, extracted
     - 50
     - 0.001
     - 1.320
     - 3.67

Both cells enter sleep within 50 ps, since the two pass gates conduct with their gates at VDD and at
VDD minus the swing while the keeper is a single W 0.15 um, L 0.5 um device. The current is still
falling at 100 ns, as in section 5.3, and settles at about 0.06 nA (section 6.5).

6 Timing Models and Specification Figures
=========================================

6.1 Characterisation
--------------------

The Liberty files lib/mcml_typ_1p20V_25C.lib and lib/mcml_slow_1p08V_125C.lib are written by
mcml/characterise.py (`make lib`) and hold every built cell. The characteriser simulates the
netlists that `signoff extract` writes, with the kit's ngspice models at the corner, and places
each cell inside the fixture of its sign-off entry (one mcml_bias fed with an ideal 20 uA IREF).
The cell under test has VDD and SLEEP_N sources of its own, so that its supply current is read
apart from the fixture's. The operating point of every static input state is solved once per
corner, and every transient starts from it through node sets. All 25 points of one input edge
run in one ngspice process with one thread and its own run folder.

The inputs are ideal complementary ramps between VDD minus 0.3 V and VDD, aligned so that both
pins of a pair cross their midpoint together, and each output is loaded by a capacitor. Every
threshold is a share of the pin's own swing, as listed below. An input's swing lies between its
stated levels, and an output's between its settled level before the edge and its level at the end
of the run, so an output whose swing is not exactly 0.3 V is still measured at its own midpoint.
Liberty gives the shares in its threshold attributes, which then read as percentages of each pin's
swing rather than of VDD. The arcs check of `signoff run` reads them in the same way for a pin with
stated levels, so that it ramps both pins of a pair together over the same time as the
characteriser.

.. list-table::
   :header-rows: 1

   * - Threshold
     - Share of the pin's swing
     - Liberty attributes
   * - Delay, inputs and outputs
     - 50 %
     - input_threshold_pct and output_threshold_pct, rise and fall
   * - Slew, lower and upper
     - 20 % and 80 %
     - slew_lower_threshold_pct and slew_upper_threshold_pct, rise and fall

The tables are 5 by 5, with input slews of 10 ps, 40 ps, 80 ps, 160 ps and 320 ps and loads of
0.5 fF, 1 fF, 2.5 fF, 5 fF and 10 fF on each output of the pair. In a cell of several input
pairs, every arc has one timing group for each state of the other pairs, named by its `when`
condition, so that mcml_xor2_1 has positive and negative unate arcs from each input to each
output. Each point runs on for 2 ns after its input ramp, plus 0.3 ns for every fF of load, and
its outputs must then have moved by less than 0.5 mV in the last 0.3 ns. Every transient runs with
a print step of 10 ps and a largest step of 50 ps, and ngspice's truncation error tolerance trtol
is 1 instead of its default 7, so the solver keeps its own step short through each edge and takes
long steps only in the settled tail (section 11.2 gives the study that chose these steps). The pin capacitance of a data input is the charge
that its source delivers over an edge, less its static part, divided by the swing, averaged over
every point. The capacitance of a bias or sleep pin is taken from an ac analysis at 10 MHz about
the awake operating point of the first input state, with the data inputs held at that state's
levels. The leakage is the static power drawn through the cell's own VDD and
SLEEP_N pins, which for a logic cell is VDD times its tail current. The energy of an edge is the
charge drawn from the cell's VDD pin beyond its static current, times VDD. It is nearly zero and
of either sign (-0.13 fJ to 0.06 fJ for the data edges, down to -1.87 fJ for the latch's clock
edge), and it is shared equally between the two outputs that switch together. The Verilog model's path delays are written by mcml/verilog.py from the typical
Liberty file, at the entry for 40 ps and 2.5 fF, which lies near a fanout-1 edge.

The pin figures of the two Liberty files are given below, from `python -m mcml.characterise`
at each corner on 2026-12-24, the files that are committed.

.. list-table::
   :header-rows: 1

   * - Cell and pin
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - mcml_buf_1 A, A_N
     - 3.173 fF, 2.948 fF
     - 3.101 fF, 2.875 fF
   * - mcml_buf_1 VBN, VBP, SLEEP_N
     - 15.26 fF, 4.087 fF, 2.162 fF
     - 14.55 fF, 3.649 fF, 2.211 fF
   * - mcml_buf_1 leakage
     - 24.81 uW
     - 21.02 uW
   * - mcml_buf_1 A to Y, rise and fall delay at 40 ps and 2.5 fF
     - 39.3 ps, 57.5 ps
     - 44.2 ps, 60.7 ps
   * - mcml_buf_1 Y, rise and fall slew at 40 ps and 2.5 fF
     - 69.3 ps, 164.1 ps
     - 77.2 ps, 161.2 ps
   * - mcml_xor2_1 A, A_N, B, B_N
     - 5.508 fF, 5.492 fF, 5.830 fF, 5.958 fF
     - 5.347 fF, 5.331 fF, 5.704 fF, 5.831 fF
   * - mcml_xor2_1 VBN, VBP, SLEEP_N
     - 14.68 fF, 4.097 fF, 4.122 fF
     - 14.03 fF, 3.659 fF, 4.170 fF
   * - mcml_xor2_1 leakage
     - 24.48 uW
     - 20.70 uW
   * - mcml_bias IREF, SLEEP_N
     - 6.391 fF, 19.91 fF
     - 8.848 fF, 19.56 fF
   * - mcml_bias leakage (its VDD pin)
     - 71.95 uW
     - 61.08 uW

Until 2026-12-23 the ac analysis of the bias and sleep pins left the data inputs floating. They
settled near 0.64 V, the tail carried about 15 uA instead of 20 uA, and VBN read 17.47 fF and VBP
3.043 fF for mcml_buf_1 at typ_1p20V_25C (review table, section 6, K5).

Note that the falling edge of an output is about twice as slow as the rising one. As the output
falls, the W 0.6 um load approaches saturation and its resistance rises, so the last part of the
edge settles more slowly (the same cause as the mismatch sensitivity of section 4.7). Note also
that the rise delay is negative at the slowest input slew and the lightest loads (down to
-38.9 ps at typ_1p20V_25C), because the output leaves its old level once the differential input
is within the pair's switching window, before the input reaches its midpoint.

Because each table assumes that both pins of a pair ramp together with equal slews, while a
library output's rising pin is much faster than its falling pin, STA of a path of these cells
does not agree with a transistor run of the same path within 5 %. It is optimistic for one edge of
the path's input and pessimistic for the other, so a path that must meet timing needs margin or a
transistor run.

6.2 Agreement with ngspice
--------------------------

The arcs check of `signoff run` simulates the tables again. With the thresholds given as shares
of each pin's own swing it passed 415 of 442 items at both CI corners (`signoff run
signoff/mcml.toml` on 2026-12-24, with the committed files), against 286 of 369 with
the earlier thresholds of 87.5 %, 80 % and 95 % of VDD. Every delay and slew item passes, the
48 items at the sharpest bends of the tables of mcml_xor2_1 among them, and so do the pin
capacitances and the setup items. Three kinds of item cannot be served by the check for an MCML
cell, and each stands on the pending list as a 'tool:' row (section 6 of the design review
table). The check counts the fixture's bias cell in the leakage (12 items), and it leaves out the
latch's holding states at slow_1p08V_125C, whose operating point its own note says it loses. It takes C times VDD
squared off the energy of each switching output (9 items). It also counts a glitch of a held
latch output only beyond the output's stated levels, 100 mV from its held level, so it calls the
hold tables of mcml_dlat_1 too long at typ_1p20V_25C with 80 ps of clock slew and 10 ps of data
slew, and at slow_1p08V_125C with 10 ps and 80 ps and with 80 ps and 10 ps (6 items).

`make check-arcs` (mcml/arccheck.py) stands in for these items and compares the rest of the
tables once more. The items and limits of the comparison are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Compared against
     - Limit
   * - Delay and slew of every arc
     - ngspice's own measure statements at five points of every edge (the two ends and three
       inner points of the table's diagonal and anti-diagonal), with aligned ramps at the
       thresholds read back from the Liberty file, and each output measured on its own levels
     - 5 % or 2 ps
   * - Supply energy of each point
     - VDD times IREF times the window
     - 10 %
   * - Every energy table at the five points
     - The mean of ngspice's integrals of the supply current, less the static part, over the
       edges that the entry stands for (each edge of every state of the other pairs), shared
       between the outputs that switch
     - 5 % or 0.0004 fJ
   * - Every leakage_power state and the cell_leakage_power of every logic cell
     - VDD times the current out of the cell's VSS pin, solved again with that pin on a source of
       its own (the tail and the SG pull-down)
     - 0.1 %
   * - Hold of mcml_dlat_1 at slow_1p08V_125C, 80 ps of data slew and 10 ps of clock slew, D
       rising and falling
     - The characteriser's criterion in a new simulation at the table's value, and one search
       step (2.34 ps) short of it
     - passes at the value, fails short of it

In `make check-arcs` on 2026-12-24 all 765 comparisons at typ_1p20V_25C and all 767 at
slow_1p08V_125C agreed. The largest difference of an energy table from ngspice was 0.00027 fJ
and 0.00021 fJ, and of a leakage figure 0.0011 % and 0.0020 %. At the five points the smallest
energy entry is 0.0006 fJ (mcml_xor2_1 at typ_1p20V_25C), so a table of zeros or of twice the
true values fails at every compared entry. The energy and leakage comparisons repeat the
characteriser's own simulation with other measure code and another pin, so they catch a table
that was written wrongly, not an error of the device models.

6.3 Specification Figures of mcml_buf_1
---------------------------------------

The swing, tail and delay benches (benches/swing, benches/tail and benches/delay) bias
mcml_buf_1 from one mcml_bias on an ideal 20 uA, drive it from one mcml_buf_1 and load it with
another (fanout 1). The swing is the least settled magnitude of V(Y) minus V(Y_N) over both input
states, the tail is the cell's VDD current farthest from 20 uA, and the delay is the worst of both
edges from the zero crossing of the differential input to that of the differential output. The
figures below are those of `signoff run signoff/mcml.toml` on 2026-12-24, on the extracted
netlists, at the temperatures that the specification's rows name. The 25 C figures at
typ_1p20V_25C come from `signoff sim signoff/mcml.toml BENCH --corner typ_1p20V_25C --at
temp=25` on the same day.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Swing (mV)
     - Tail (uA)
     - Delay (ps)
     - Toggle rate
   * - tt, 1.20 V, -40 C
     - 310.3
     - 20.42
     - 62.7
     - 1.653 GHz
   * - tt, 1.20 V, 25 C
     - 313.4
     - 20.67
     - 63.4
     - Not run at 25 C
   * - tt, 1.20 V, 125 C
     - 307.5
     - 20.97
     - 65.2
     - 1.702 GHz
   * - ss, 1.08 V, -40 C
     - 298.7
     - 18.69
     - 65.2
     - 1.630 GHz
   * - ss, 1.08 V, 125 C
     - 313.8
     - 19.44
     - 69.6
     - 1.606 GHz
   * - Specification
     - 250 to 400
     - 17 to 23
     - at most 120 (stretch 50)
     - at least 2 GHz

The swing, tail and delay rows are met. The toggle rate misses the specification's 2 GHz by 15 %
to 20 %, and the row stands on the pending list with these values. The falling output settles
slowly for the same reason as its slew in section 6.1, and the W 0.9 um pass gates of the loading
mcml_buf_1 put 3.17 fF on its A pin (section 6.1). The toggle bench
(benches/toggle) drives the cell from one mcml_buf_1 with a square wave and searches the rate
by eight bisection steps between 0.5 GHz and 20 GHz, and the figure is the highest rate at which
the peak-to-peak differential output is still 80 % of the cell's own static peak-to-peak
swing, measured in the same run. The stretch delay of 50 ps is missed at every corner. The tail figure
is the whole VDD current of the cell, which includes about 0.5 uA through the SG keeper and
pull-down beside the tail itself.

6.4 Hand Values
---------------

Each kind of figure that `signoff` does not simulate again was compared once with a hand value or
a second simulation. The comparisons run as tests, listed below with their results at
typ_1p20V_25C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand value or second simulation
     - Result
     - Test
   * - Swing
     - Tail current (20.67 uA) times the resistance of one W 0.6 um load run alone at the bench's
       VBP (16.96 kOhm), 350.5 mV
     - 313.4 mV, -10.6 % (limit 15 %)
     - tests/test_benches.py, in make check-op
   * - Delay
     - 0.69 R C with R the swing over the tail (15.17 kOhm) and C the output's wire, own device
       and load input capacitance (0.53 fF, 1.46 fF and 2.47 fF), 46.7 ps
     - 56.0 ps, +20 % (limit 35 %)
     - tests/test_benches.py, in make check-op
   * - Leakage
     - VDD times IREF, 24.0 uW at typ_1p20V_25C and 21.6 uW at slow_1p08V_125C
     - 24.81 uW and 21.02 uW (limit 15 %)
     - tests/test_characterise.py
   * - Energy
     - VDD times IREF times the window, less the static part, which leaves nearly zero; the
       tables against ngspice's integral of the supply current
     - supply energy within 10 % of VDD times IREF times the window at every checked point; the
       tables within 0.00020 fJ of ngspice's integral (limit 5 % or 0.0004 fJ)
     - make check-arcs
   * - Delay and slew tables
     - ngspice's own measure statements on aligned ramps
     - all within 5 % or 2 ps at each corner (section 6.2)
     - make check-arcs
   * - Current in sleep, at ff, 1.32 V, 125 C
     - The footer's off-state leakage, as below, 12.29 nA
     - 13.21 nA for both cells, +7.5 % (limit 25 %)
     - tests/test_sleep.py, in make check-op

The delay lies 20 % above 0.69 R C because the input of the cell under test is itself an RC edge
from the driver, and two equal RC stages in cascade give about 0.98 R C between midpoints.

The hand estimate of the current in sleep is 2 I_F(V_FT) + I_N + I_K. I_F is the off-state
current of one footer half alone (W 0.9 um, L 0.13 um, gate and source at 0 V) with its drain at
V_FT, I_N that of the restorer NMOS, of the same size, with its drain on SGB at VDD, and I_K that
of the keeper alone across VDD (tests/cases/case_sleep_off_devices.sp, extracted mcml_bias for
VBN). The tail half above each footer half carries the same subthreshold current with its gate on
VBN, so for equal thresholds V_FT = VBN - n Ut ln(L_tail / L_footer), with n from the footer
half's own subthreshold slope. At ff, 1.32 V, 125 C this gives VBN = 0.405 V, n = 1.40,
V_FT = 0.340 V, I_F = 2.75 nA, I_N = 6.31 nA and I_K = 0.48 nA, 12.29 nA in all, against 13.21 nA
from the sleep bench on the extracted netlists. The test requires agreement within 25 %, so a
factor of 2 fails it. At ff, 1.32 V, -40 C the same estimate gave 0.012 nA against 0.057 nA from
the bench (a one-off run on 2026-12-23), because the off-state currents there are a few pA and
the estimate covers only part of the current, so the test runs at the hot corner only.

6.5 Sleep, Wake-up and SG Shift
-------------------------------

The sleep bench (benches/sleep) gives every copy of a cell under test its own mcml_bias on an
ideal 20 uA, its own mcml_buf_1 drivers at the MCML levels and a fanout-1 load, all awake with
their SLEEP_N on VDD, so that only the SLEEP_N of the cell under test moves. Each copy whose
current is measured draws from a VDD source of its own. The operating point holds SG of every
cell under test at 0 V and SG of every driver and load at VDD, and the transient of 125 ns starts
from it, so that a floating SG gives a large shift rather than a failed operating point. The
bench measures the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - Current in sleep (nA)
     - Supply current of a copy with SLEEP_N low, the mean from 115 ns to 125 ns, which must agree
       within 0.1 nA with that from 105 ns to 115 ns, greatest over the input states (two for
       mcml_buf_1, four for mcml_xor2_1)
   * - Wake-up (ns)
     - SLEEP_N of one copy with A and B high rises in 50 ps at 5 ns. The wake-up runs from its
       half-way point to the last time the copy's supply current lies more than 15 % from its
       final value, the mean from 115 ns to 125 ns, which must agree within 0.1 uA with that from
       105 ns to 115 ns. The current before the step must lie outside the 15 % band, and the last
       excursion must end before 105 ns.
   * - SG shift (mV)
     - Beside the copy asleep and the copy that wakes stand two copies each with 10 nA forced into
       SG and drawn out of it. The shift is the magnitude of V(SG) of a forced copy less that of
       its reference copy at 125 ns, greatest over the four. It must move by at most 0.5 mV over
       the last 10 ns, unless it is still growing beyond the specification's limit.

The specification asks for the shift under 10 nA forced into SG. The bench also draws 10 nA out of
SG, because a leak can pull either way, and takes the worse of the two. The supply current stands
for the tail current in the wake-up figure, and it also carries the 0.5 uA of the keeper and the
pull-down. A figure that cannot be measured (a cell that never wakes, or a shift that has not
settled) is left out with its reason in the post's log, so that its row fails while the other
rows are still judged. The SG rows are thus judged even where a floating SG keeps the same cell
from waking.

The figures below are those of `signoff run signoff/mcml.toml` on 2026-12-24, on the extracted
netlists.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - mcml_buf_1 sleep (nA)
     - mcml_buf_1 wake-up (ns)
     - mcml_buf_1 SG shift (mV)
     - mcml_xor2_1 sleep (nA)
     - mcml_xor2_1 wake-up (ns)
     - mcml_xor2_1 SG shift (mV)
   * - tt, 1.20 V, -40 C
     - 0.018
     - 0.918
     - 0.273
     - 0.018
     - 0.840
     - 0.273
   * - tt, 1.20 V, 125 C
     - 3.069
     - 0.289
     - 0.458
     - 3.068
     - 0.543
     - 0.458
   * - ss, 1.08 V, -40 C
     - 0.005
     - 4.618
     - 0.343
     - 0.005
     - 5.235
     - 0.343
   * - ss, 1.08 V, 125 C
     - 0.385
     - 0.896
     - 0.587
     - 0.388
     - 1.349
     - 0.587
   * - Specification
     - at most 200
     - at most 2.0
     - at most 20
     - at most 200
     - at most 2.0
     - at most 20

The current in sleep and the SG shift are met with a wide margin at every point, and the shift
is largest awake, where the keeper alone holds SG. The wake-up misses the specification's 2 ns at
ss, 1.08 V, -40 C for both cells, and both wake rows stand on the pending list with these values.
At that corner the pass gate lifts SG in weak inversion towards the restorer's trip point (finding
1 of the architecture's design review).

The same deck also runs at any corner of mcml/opcheck.py with the schematic or the extracted
netlists (`python -m mcml.sleep`, in `make op-corners`, 2026-12-24). Its figures at the two cold
corners at which the architecture's section 4.2 judges wake-up and sleep entry are listed below.

.. list-table::
   :header-rows: 1

   * - Corner, cell and netlist
     - Sleep (nA)
     - Wake-up (ns)
     - SG shift (mV)
   * - ss, 1.08 V, -40 C, mcml_buf_1, schematic
     - 0.0052
     - 3.64
     - 0.343
   * - ss, 1.08 V, -40 C, mcml_buf_1, extracted
     - 0.0049
     - 4.62
     - 0.343
   * - ss, 1.08 V, -40 C, mcml_xor2_1, schematic
     - 0.0052
     - 3.89
     - 0.343
   * - ss, 1.08 V, -40 C, mcml_xor2_1, extracted
     - 0.0049
     - 5.23
     - 0.343
   * - ff, 1.32 V, -40 C, mcml_buf_1, schematic
     - 0.060
     - 0.465
     - 0.240
   * - ff, 1.32 V, -40 C, mcml_buf_1, extracted
     - 0.057
     - 0.612
     - 0.240
   * - ff, 1.32 V, -40 C, mcml_xor2_1, schematic
     - 0.060
     - 0.363
     - 0.240
   * - ff, 1.32 V, -40 C, mcml_xor2_1, extracted
     - 0.057
     - 0.392
     - 0.240

The extracted wiring on SG slows the wake-up at ss, 1.08 V, -40 C from 3.64 ns to 4.62 ns
(mcml_buf_1), against 3.68 ns for the schematic case deck of section 5.4, which drives the inputs
from ideal sources.

Under the kit's mismatch models at ss, 1.08 V, -40 C, check asleep of `make check-op`
(tests/cases/case_wake_mismatch.sp) holds eight each of mcml_buf_1, mcml_xor2_1 and mcml_dlat_1
on one awake mcml_bias with their inputs at the MCML levels in every state, raises their SLEEP_N
and reads SG of every cell 3 us later. A cell whose SG is still below VDD/2 is asleep, and the
limit is none, so a cell still asleep fails CI. On the extracted netlists (seeds 1 to 5,
2026-12-24) every cell woke, and the lowest SG of any sample was 1.061 V. The pass gates are W
0.9 um, so that near the trip point their weak-inversion current lifts SG past it against the
VBN-gated pull-down. A one-off schematic run on 2026-12-24 with 40 mcml_buf_1 on one bias cell at
ss, 1.08 V, -40 C (seeds 1 to 18, 720 cells) found none asleep, and the slowest SG crossed VDD/2
9.5 ns after SLEEP_N rose. The margin ends just below the specification's supply. One-off
schematic runs on 2026-12-24 with 64 mcml_buf_1 on one bias cell at ss, -40 C (seeds 1 to 3) found
none of 192 asleep at 1.08 V, 2 of 192 at 1.04 V and 22 of 64 at 1.00 V.

7 mcml_xor2_1
=============

7.1 Design
----------

mcml_xor2_1 gives Y = A ^ B. The A pair sits at the lower level and feeds two cross-connected B
pairs, whose drains are the outputs, above one tail of two halves and one footer of two halves
as in mcml_buf_1. Its pass gates, SG restorer and pull-down are those of mcml_buf_1, with the pass
gates on A and A_N. The pins are those of mcml_buf_1 with the second input pair B and B_N added,
in the order A A_N B B_N Y Y_N VBN VBP SLEEP_N VDD VSS.

The devices that differ from mcml_buf_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size (W / L, um)
     - Nets (drain, gate, source)
   * - XMB1, XMBN1, XMB2, XMBN2 (B pairs)
     - 0.90 / 0.13, one finger each
     - Y and Y_N to N1 and N2, gates B and B_N
   * - XMAA, XMAB, XMANA, XMANB (A pair)
     - 0.90 / 0.13, two fingers on each side
     - N1 and N2 to CS, gates A and A_N
   * - XMBBA, XMBBB, XMBBNA, XMBBNB (balancing)
     - 0.42 / 0.13, two fingers on each rail
     - VSS, gates B and B_N, VSS

The lower pair works in triode with its sources near 0.3 V to 0.5 V, so the device that is off
still sees up to 0.45 V of gate drive. With one W 0.9 um finger in every pair the A pair let part
of the tail pass on the wrong side, and the swing fell to 253 mV at ss, 1.08 V, 125 C on the
schematic. Two fingers in the A pair keep its sources higher and restore the swing, while the B
pairs keep one finger, because the capacitance of N1 and N2 sets the A-arc delay. The A inputs
then carry more gate than the B inputs, so the balancing devices, channels held on at every
corner with source and drain on VSS, sit on B and B_N. The sizing and its review are in section
7 of the design review table. The via pads that the router needs on B and B_N (section 9) add
Metal2 to both, and A also carries its W 0.9 um pass gate, so at typ_1p20V_25C B carries 5.83 fF
and B_N 5.96 fF against 5.51 fF on A (5.70 fF, 5.83 fF and 5.35 fF at slow_1p08V_125C). The 2 %
imbalance of B against B_N stands on the pending list as a case, because a longer B pad that
evened it raised the cell's own NED (section 9).

The layout is 38 sites wide. The pair strings are mirrored about the central VSS node of the
balancing string, so that A and A_N and Y and Y_N carry equal wiring (within 0.4 % in the
extracted netlist), and Y and Y_N run on either side of the SG track with a VDD track on
their other sides. An earlier draft in which Y alone coupled 1.6 fF to SG, which is held only by
the weak keeper, drew 2 % more supply charge on Y's rising edges.

7.2 Specification Figures
-------------------------

The swing, tail, delay and toggle benches run mcml_xor2_1 beside mcml_buf_1 with the same bias
cell, drivers and fanout-1 loads. The swing is the least over the four input states, the tail the
state farthest from 20 uA, the delay the worst over every arc (A edges with B at both levels and
B edges with A at both levels, both directions), and the toggle rate is taken with A toggling
and B held low. The figures below are those of `signoff run signoff/mcml.toml` on 2026-12-24,
on the extracted netlists with the router's pin pads.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Swing (mV)
     - Tail (uA)
     - Delay (ps)
     - Toggle rate (GHz)
   * - tt, 1.20 V, -40 C
     - 286.7
     - 20.12
     - 163.8
     - 0.804
   * - tt, 1.20 V, 125 C
     - 259.3
     - 20.73
     - 164.6
     - 0.890
   * - ss, 1.08 V, -40 C
     - 277.3
     - 18.37
     - 170.2
     - 0.793
   * - ss, 1.08 V, 125 C
     - 273.5
     - 19.14
     - 176.7
     - 0.816
   * - Specification
     - 250 to 400
     - 17 to 23
     - at most 120
     - at least 2

The swing and tail rows are met, with the least margin at tt, 125 C (259.3 mV). The delay and
toggle rows are missed and stand on the pending list with these values. The A arc is the slow
one: the tail must first move the node between the pairs (N1 or N2) by about 0.22 V, and the
driver of A sees 5.5 fF. The B arcs rise in 67 ps to 78 ps (Liberty, 40 ps and 2.5 fF, both
corners). The characterised rise and fall delays of the A arc at 40 ps and 2.5 fF are 118.2 ps to
119.1 ps and 173.8 ps to 174.7 ps at typ_1p20V_25C and 130.6 ps to 131.6 ps and 176.2 ps to
177.0 ps at slow_1p08V_125C, over the two states of B. The bounding box that the
specification's stretch area row measures is 82.18 um2, because the rails and wells of the frame
reach past the cell outline as in every row cell.

8 Supply-Current Spread
=======================

The spread bench (benches/spread) measures the energy that each cell draws from its own VDD
source in every 1 ns cycle. Drivers, loads and the bias cell have supplies of their own. Each
MCML cell is driven by mcml_buf_1 cells, whose own inputs change in 20 ps at the start of each
cycle, and its output pair is loaded by one mcml_buf_1. The inputs step through every ordered
pair of distinct input states once, and through one cycle with unchanged inputs in every state: 4 cycles for
mcml_buf_1 and 16 for each XOR. NED is (Emax - Emin) / Emax and NSD is the standard deviation
over the mean, as defined by Tiri and Verbauwhede, both taken over all of these cycles. The kit's
sg13g2_xor2_1 runs in the same deck on its own supply, driven by sg13g2_buf_1 and loaded by one
kit gate. `make` draws the twelve per-transition energies of both XORs side by side into
build/spread/spread_typ_1p20V_25C.png.

The figures below, in percent, are those of `signoff run signoff/mcml.toml` on 2026-12-24, on
the extracted netlists, except the kit cell's NSD, which is that of the CI run of commit 17ec4f4,
whose NED figures of the kit cell are the same. The specification's limits are 1.0 % for NED and 0.3 %
for NSD, and the kit cell's NED row is a stretch row for comparison.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - mcml_buf_1 NED, NSD
     - mcml_xor2_1 NED, NSD
     - sg13g2_xor2_1 NED, NSD
   * - tt, 1.20 V, -40 C
     - 0.097, 0.040
     - 0.920, 0.220
     - 119.0, 125.2
   * - tt, 1.20 V, 125 C
     - 0.055, 0.020
     - 0.618, 0.167
     - 117.2, 121.5
   * - ss, 1.08 V, -40 C
     - 0.163, 0.071
     - 1.121, 0.267
     - 116.7, 123.5
   * - ss, 1.08 V, 125 C
     - 0.080, 0.032
     - 0.784, 0.217
     - 115.7, 120.9

The figures hold for this load only, because a driver's supply also pays for its load's input
charge. mcml_buf_1 meets both limits everywhere. mcml_xor2_1 meets NSD everywhere and NED except at ss,
1.08 V, -40 C, where 1.121 % stands on the pending list. Its spread comes mostly from A
transitions, after which the node between the pairs that has been cut off settles slowly, so
the charge of a cycle depends on its history. The kit's CMOS XOR draws a charge that depends
on the transition, and in some cycles its inputs return charge to the supply.

The delay bench times the kit's XOR beside the MCML cells, from a kit buffer's edge at 50 % of
its supply to the output's, worst over its arcs: 92.1 ps (tt, -40 C), 93.7 ps (tt, 125 C),
154.4 ps (ss, 1.08 V, -40 C) and 149.5 ps (ss, 1.08 V, 125 C), against 163.8 ps to 176.7 ps for
mcml_xor2_1 at fanout 1 (both in the signoff run of 2026-12-24).

The post script prints every cell that misses a spread limit with its figures, the kit's cell
included. Two comparisons with hand values run as tests in `make check-op`. Every MCML cycle
lies within 5 % of VDD times the tail times the cycle (24 fJ at tt, 1.2 V), at 24.44 fJ to
24.93 fJ. The mean energy of the kit XOR's twelve transitions, 6.214 fJ, lies within a factor of
0.9 to 1.6 of VDD squared times the capacitance of the two nodes that swing rail to rail (the
output, which rises four times, and the inner NOR node, which rises three times), 4.733 fJ. The
capacitances come from an ac analysis of the extracted cell and the load's Liberty input
capacitance, and short-circuit current is left out of the hand value.

9 Routed Block
==============

The block blocks/routed (mcml_routed) mixes four data bits with four key bits: each data and
key pair passes through an mcml_buf_1 into an mcml_xor2_1, whose output an mcml_dlat_1 latches
on the block's clock pair, and one mcml_bias feeds all of them, so the block holds 17 cells and
every row cell of the library. Its ports are the pairs D, D_N, K, K_N, Y and Y_N of four bits
each, the clock pair CLK and CLK_N, IREF and SLEEP_N. VBN, VBP, SLEEP_N and IREF are routed as
ordinary signal nets, and VDD and VSS come from the platform's power grid. `make routed` places
and routes it with the installed OpenROAD-flow-scripts platform ihp-sg13g2, with the library's
built LEF and GDS and the committed Liberty added, into build/routed, and `make test` builds it
before `signoff run`. Synthesis is skipped, since the netlist is structural. Every instance and
net is marked dont_touch before the floorplan, because the resizer would otherwise remove a
buffer whose Liberty function is its input or put kit buffers on one net of a pair. Clock tree
synthesis is skipped, because a differential MCML clock must not be buffered by a kit cell.

The router could not reach three pins that the cells' Metal2 tracks closed in (B and VBP of
mcml_xor2_1 and IREF of mcml_bias), so each got a via with a Metal2 pad for a Via2 to land on.
The B pad lies on the mirror axis of mcml_xor2_1 at the height of the A track, between the A
and A_N segments and under the whole VDD track, and B_N has a pad of the same kind on either side
of it. The pads then couple to A and A_N alike and to neither output. A first B pad in the VDD
track beside Y raised NED to 2.42 %, and a longer B pad that evened the pin capacitances of B
and B_N raised it too (section 8 of the design review table). The router also dropped Via1 cuts
that merged with cuts inside the cells and broke the kit's Via1 width rule, because the
Magic-written LEF carried no Via1 shape. mcml/lefcuts.py now adds every Via1 cut of a cell to
the obstructions of its LEF.

The platform's power grid joins each vertical TopMetal1 strap to the Metal1 rails through a via
stack whose Metal2 pads lie on the rails. The VDD track over Y_N of mcml_xor2_1 (section 7) runs on
Metal2 0.105 um inside the cell's VDD edge, so a pad beside it leaves a Metal2 gap under 0.21 um
or merges with it into a wide shape 0.215 um from Y_N. Both were found by the kit's deck in a
routed block with an mcml_xor2_1 beside a strap. blocks/routed/strap_keepout.tcl therefore puts a
placement blockage under every strap after the power grid is built. The bias cell is wider than
the space between two straps, so the same script places it by hand in the top row and fixes it,
and the blockages stop short of it. The case stands on the pending list until the track leaves
the rails' reach.

With these measures the routed block passes the routed check of `signoff run` (2026-12-24): it
uses every row cell as drawn, the kit's KLayout deck finds no violation in its GDS, and LVS
matches its 1204 devices. The drc check passes for the cells, and the abutment check finds no
violation on 84 side-by-side junctions in 13 rows, which by its own description hold every pair
and flip of the row cells and three kit cells of the CoreSite site. The B and B_N pads of
mcml_xor2_1 can only be reached by a Via2 from Metal3, and whether a Metal3 track crosses a pad
depends on the row's offset to the Metal3 grid. With the 39-site mcml_dlat_1 at the platform's
placement density of 0.65, detailed routing still had three Metal2 shorts at such pads after 60
iterations, so the block places at a density of 0.55, where routing ends without a violation
after 4 iterations (`make routed`, eight cores, 2026-12-24, 104 s of wall time). Section 11.1
gives the time on two cores.

10 mcml_dlat_1
==============

The D latch mcml_dlat_1 is transparent while CLK is high and holds while CLK is low. The clock
pair sits at the lower level. While CLK is high it feeds the data pair, which drives Q and Q_N,
and while CLK is low it feeds a cross-coupled hold pair on Q and Q_N. Loads, tail, footer, SG
restorer and pull-down are those of mcml_xor2_1, and the pass gates onto SG take their gates from
D and D_N, so that the clock pins carry no more than the clock pair. The layout is drawn by
PDKMaster in the order of mcml_xor2_1's strings, 39 sites wide, with the hold pair in place of the
second B pair and no balancing string.

10.1 Pins
---------

The pins of mcml_dlat_1 are listed below, in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - D, D_N
     - Input
     - Differential data input, levels VDD and VDD minus the swing
   * - CLK, CLK_N
     - Input
     - Differential clock, the latch is transparent while CLK is above CLK_N
   * - Q, Q_N
     - Output
     - Differential output, Q follows D while transparent and holds while closed
   * - VBN, VBP, SLEEP_N
     - Input
     - Bias and sleep pins as on every logic cell
   * - VDD, VSS
     - Supply
     - 1.2 V and ground rails

10.2 Devices
------------

Each clock device is two W 0.9 um, L 0.13 um fingers, each hold device three and each data device
one. The clock device that is off still passes part of the tail into its side, as the lower pair
of mcml_xor2_1 does, so while the latch is closed the data pair pushes against the hold pair
whenever D stands at the other level. The less the clock swings, the more it passes, and the
third finger of each hold device keeps the bit against the clock swing that mcml_buf_1 delivers
under mismatch (check held, below). The case deck tests/cases/case_latch_hold.sp opens the latch
with D high, closes it, moves D low and reads V(Q) - V(Q_N) before the latch opens again. Its
results on the schematic (python -m mcml.opcheck hold, 2026-12-24) are listed below.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Closed swing (mV)
   * - tt, 1.20 V, 25 C
     - 316.7
   * - tt, 1.20 V, -40 C
     - 313.9
   * - tt, 1.20 V, 125 C
     - 308.2
   * - ss, 1.08 V, -40 C
     - 301.9
   * - ss, 1.08 V, 125 C
     - 316.3
   * - ff, 1.32 V, -40 C
     - 327.7
   * - ff, 1.32 V, 125 C
     - 306.7

`make check-op` runs the check at ff, 1.32 V, 125 C on the schematic and the extracted netlist,
and requires the closed swing to stay above the specification's least swing of 250 mV.

Check held of `make check-op` (tests/cases/case_latch_hold_mismatch.sp) clocks the latch from
mcml_buf_1 cells as the routed block does. One mcml_bias drives an mcml_buf_1 for the D pair and
one for the clock pair, and the latch, on a VDD source of its own, drives one mcml_buf_1. The latch
stores a high and then a low, and each time D stands at the other level and toggles while the latch
is closed. Every device of the fixture is drawn from the kit's mismatch models with seeds 1 to 15.
A sample passes when V(Q) - V(Q_N) stays on the side of the stored bit while the latch is closed.
On the extracted netlists (2026-12-24) every sample kept its bit at ff, 1.32 V, 125 C and at ff,
1.08 V, 125 C, with at least 212.6 mV and 208.9 mV, while the clock pair swung 236.2 mV to
372.2 mV and 231.3 mV to 365.7 mV. Without mismatch the same fixture keeps the stored low at
296.3 mV or more at ff, 1.32 V, 125 C, against 306.6 mV for check hold with its ideal clock (both
extracted, 2026-12-24).

10.3 Sleep and Power-up
-----------------------

A sleeping latch loses its state, because its tail stops and both outputs rise to VDD. After
wake-up Q is invalid until the latch has been transparent once. Its Verilog model gives x on Q
and Q_N from wake-up until CLK has been high, and both outputs high while SLEEP_N is low. The
latch has no reset, so Q is not defined at power-up either, and it is valid only once the latch
has been transparent. The Q low of the Verilog model and Liberty's state 0 are the start state of
the sign-off configuration.

10.4 Timing Models
------------------

The Liberty files hold the latch as a `latch` group with enable CLK and data_in D, and Q and Q_N
as its two states. The arcs are D and D_N to Q and Q_N while transparent, CLK to Q and Q_N on the
rising edge, and setup and hold of D and D_N against the falling edge of CLK in 3 by 3 tables of
data slew by clock slew (10 ps, 80 ps and 320 ps). The setup and hold search is a bisection of 9
steps over -0.4 ns to 0.8 ns (2.3 ps resolution) and fails if the end of the range does not pass
or its start already does. The search of the falling data first tries a bracket of 16 steps of
the same grid about the rising data's limit, and bisects four times within it. It finds the same
step of the grid as the whole search wherever the trials pass from one offset on, in 7 runs
instead of 11, and it falls back to the whole range where the bracket does not hold the limit. A setup time passes when both outputs settle on the new value's side
of 50 % with a data-to-output delay within 10 % (or 2 ps) of that with the data 0.8 ns early, and
a hold time passes when both outputs stay on the old side and move at most 10 % of the swing more
than with the data 0.8 ns late. Every latch point runs 3 ns after its last edge instead of a
logic cell's 2 ns, because the falling output settles slowly under the extra load of the hold
devices. The delays are measured on each output's own
levels (section 6.1). The figures below come from `python -m mcml.characterise` on 2026-12-24 on
the extracted netlist, the committed files, at 40 ps and 2.5 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - D to Q, rise and fall delay
     - 129.8 ps, 248.9 ps
     - 146.3 ps, 257.2 ps
   * - CLK to Q, rise and fall delay
     - 160.8 ps, 327.0 ps
     - 179.7 ps, 340.2 ps
   * - Setup of D, 10 ps data and clock slews (D rising, D falling)
     - 207.0 ps, 202.3 ps
     - 204.7 ps, 202.3 ps
   * - Hold of D, 10 ps data and clock slews (D rising, D falling)
     - -1.6 ps, -3.9 ps
     - 0.8 ps, -1.6 ps
   * - Setup of D, 320 ps data and clock slews (D rising, D falling)
     - 338.3 ps, 333.6 ps
     - 335.9 ps, 331.2 ps
   * - Hold of D, 320 ps data and clock slews (D rising, D falling)
     - 66.4 ps, 75.8 ps
     - 47.7 ps, 52.3 ps
   * - Pin capacitance of D, D_N, CLK, CLK_N
     - 2.99 fF, 3.09 fF, 3.98 fF, 2.98 fF
     - 2.92 fF, 3.02 fF, 3.77 fF, 2.86 fF

The Verilog model's `$setuphold` takes the entry nearest to 40 ps in both slews, the 10 ps one.
A test compares the characterised CLK-to-Q delay with a plain ngspice deck of the schematic
netlist (tests/cases/case_dlat_clk_to_q.sp) within 5 % or 2 ps, which a swapped edge misses by
about 170 ps. The capacitance of CLK exceeds that of CLK_N by 33 % at typ_1p20V_25C, and that
of D_N exceeds that of D by 3 %. Neither pair has balancing devices yet.

10.5 Specification Figures
--------------------------

The swing, tail, delay, toggle, spread and sleep benches run mcml_dlat_1 beside the other cells.
The swing is the least and the tail the farthest from 20 uA over four states (transparent with D
high and low, closed holding Q high and low with D at the other level). The delay is the worst of
D to Q while transparent and CLK to Q with the data already changed, the toggle rate is taken with
CLK high and D toggling, and the spread covers every ordered transition of (D, CLK) from each of
six states (Q counts while CLK is low). The figures below come from the spec check
of `signoff run signoff/mcml.toml` on 2026-12-24, on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Swing (mV)
     - Tail (uA)
     - Delay (ps)
     - Toggle (GHz)
     - NED, NSD (%)
     - Wake-up (ns)
   * - tt, 1.20 V, -40 C
     - 295.2
     - 20.48
     - 240.7
     - 0.657
     - 6.09, 1.87
     - 0.835
   * - tt, 1.20 V, 125 C
     - 300.4
     - 21.03
     - 250.8
     - 0.707
     - 6.67, 1.89
     - 0.525
   * - ss, 1.08 V, -40 C
     - 282.3
     - 18.37
     - 248.8
     - 0.648
     - 6.02, 1.89
     - 5.241
   * - ss, 1.08 V, 125 C
     - 302.3
     - 19.13
     - 266.8
     - 0.667
     - 6.85, 1.99
     - 1.299

Swing and tail are met, and so are the current in sleep (at most 3.08 nA) and the SG shift (at
most 0.59 mV). The delay, toggle, NED, NSD and wake-up rows are missed and stand on the pending
list with these values. The spread is the largest miss. Its cause has not been studied yet.

11 CI Budget
============

11.1 Profile of a CI Run
------------------------

The budget of the whole CI run on two cores is the specification's 60 minutes. The profile below
comes from `.ci/run` on a clean clone of main at commit aa59527, with an empty HOME and a copy of
the shared lock beside it, pinned to two cores with `taskset -c 0,1` on 2026-12-24 while other
work used the machine's remaining cores. It ended in SIGNOFF OPEN with exit status 0 after 1971 s
(32.9 min). The times of the steps are those that `make test` prints, and the earlier run is that
of commit a270aee, pinned in the same way on 2026-12-24 (1861 s in all). The whole run misses the aim of 25 minutes for today's three logic cells, which
would leave room for the rest of phase 1.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time, two cores
     - Earlier run
     - Budget (architecture, section 10)
   * - apt and make venv
     - 23 s
     - 26 s
     - 5 min, with the layout and extraction
   * - make unit (1238 tests, the eight deliberate bugs of tests/mutations among them)
     - 85 s
     - 77 s
     - 5 min, with check-op and check-arcs
   * - make check-op (GDS, extraction, the 8 tests marked ngspice, the operating-point checks,
       the asleep and held rows under mismatch)
     - 372 s, of which 170 s are the tests marked ngspice
     - 350 s, of which 144 s the tests marked ngspice
     -
   * - make check-arcs, both corners
     - 55 s
     - 52 s
     -
   * - make routed
     - 115 s (the flow 100 s)
     - 120 s (the flow 108 s)
     - 5 min
   * - make all (the Liberty files of both corners, Verilog, LEF, the spread plot)
     - 261 s (characterisation 123 s and 127 s)
     - 247 s (characterisation 120 s and 116 s)
     - 10 min
   * - make signoff
     - 1060 s
     - 989 s
     - 25 min, faults included
   * - Whole run
     - 1971 s
     - 1861 s
     - 60 min

The characteriser prints the core-seconds of each kind of deck for each cell. At typ_1p20V_25C in
the run above they were as listed below (slow_1p08V_125C within 25 % of them).

.. list-table::
   :header-rows: 1

   * - Cell
     - Operating points and pins
     - Edge decks
     - Clock decks
     - Setup and hold decks
   * - mcml_buf_1 (2 edges)
     - 0.6 s
     - 6.7 s
     -
     -
   * - mcml_xor2_1 (8 edges)
     - 0.8 s
     - 37.6 s
     -
     -
   * - mcml_dlat_1 (2 data edges, 2 clock edges, 36 searches)
     - 0.9 s
     - 9.0 s
     - 18.6 s
     - 165.7 s (324 runs)
   * - mcml_bias
     - 0.7 s
     -
     -
     -

In the run of commit 1b23c4a the same decks took 94.4 s (edge decks of all cells), 44.0 s (clock)
and 271.1 s (324 setup and hold runs) at typ_1p20V_25C, and before the step change (commit f48e109)
344.7 s, 91.4 s and 850.9 s (396 runs). The checks of `signoff run` in those two runs are listed
below with the times that it reports. The benches' times are the spans of their run folders, summed
over the four points, so they are about the core-seconds of each bench.

.. list-table::
   :header-rows: 1

   * - Check or bench
     - Run of 1b23c4a
     - Run of f48e109
   * - spec (all benches, four points each)
     - 839 s
     - 1143 s
   * - sleep bench
     - 714 s
     - 830 s
   * - bias bench
     - 369 s
     - 411 s
   * - swing bench
     - 323 s
     - 175 s
   * - toggle bench
     - 277 s
     - 342 s
   * - tail bench
     - 221 s
     - 307 s
   * - spread bench
     - 74 s
     - 328 s
   * - delay bench
     - 40 s
     - 269 s
   * - faults
     - 600 s
     - 698 s
   * - tail_node_cut (one cell rebuilt, lvs:mcml_buf_1)
     - 5 s
     - 19 s
   * - latch_d_clk_swapped (one cell rebuilt, logic:mcml_dlat_1/\*)
     - 12 s
     - 317 s
   * - sleep_gate_floating (one cell rebuilt, spec:buf_1_sg, the sleep bench at four points)
     - 596 s
     - 690 s
   * - arcs
     - 276 s
     - 356 s
   * - logic
     - 267 s
     - 297 s
   * - abutment, drc, routed and the rest
     - 191 s
     - 184 s

The spread and delay benches are the two whose step changed. The other bench times move with the
load that other runs put on the machine, which is why the swing bench took longer in the quiet run.
In the run of 1b23c4a every step that took more than 2 minutes is listed here: the tests marked
ngspice (205 s, of which 165 s are the hand test of the current in sleep, which runs the whole
sleep bench at ff, 1.32 V, 125 C), make routed (265 s), the characterisation (416 s for both
corners), and in `signoff run` the sleep bench (714 s in spec and 596 s in its fault), the bias
bench (369 s), the swing bench (323 s), the toggle bench (277 s), the tail bench (221 s), the arcs
check (276 s) and the logic check (267 s).

11.2 Time Step of the Transients
--------------------------------

Every transient of the characteriser and of `make check-arcs` once ran with a print step of 1 ps
and a largest step of 4 ps, so the settled tail of each point, 2 ns and more, cost as many steps
as its edge. A study chose the steps that the edges need. It ran the characteriser's own decks of
mcml_buf_1 and mcml_xor2_1 (two edges each) and of mcml_dlat_1 (both clock edges, and two setup
and two hold searches) at typ_1p20V_25C on the extracted netlists, at input slews of 10 ps, 80 ps
and 320 ps and loads of 0.5 fF, 2.5 fF and 10 fF, once with a largest step of 1 ps as the
reference and once at each candidate (a one-off run of the characteriser's functions on
2026-12-23, not committed). The largest differences from the reference over the three cells are
listed below, with the count of delays, slews and constraints that differ by more than 1 % or
0.5 ps. The ngspice times were taken while other runs shared the machine, so only their ratios
mean much.

.. list-table::
   :header-rows: 1

   * - Print step, largest step, trtol
     - Delay
     - Slew
     - Setup and hold
     - Edge energy
     - Beyond 1 % or 0.5 ps
     - ngspice time, buffer, XOR, latch
   * - 1 ps, 1 ps, 7 (reference)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 73.0 s, 98.5 s, 479.7 s
   * - 1 ps, 4 ps, 7 (the earlier step)
     - 0.17 ps
     - 0.21 ps
     - 0
     - 0.0013 fJ
     - 0
     - 22.3 s, 31.2 s, 155.2 s
   * - 10 ps, 10 ps, 7
     - 0.40 ps
     - 0.94 ps
     - not run
     - 0.0042 fJ
     - 3
     - 7.9 s, 9.8 s, not run
   * - 10 ps, 20 ps, 7
     - 0.78 ps
     - 1.85 ps
     - 2.34 ps
     - 0.0064 fJ
     - 7
     - 7.8 s, 6.9 s, 64.0 s
   * - 10 ps, 50 ps, 7
     - 1.66 ps
     - 5.51 ps
     - 2.34 ps
     - 0.0128 fJ
     - 28
     - 3.3 s, 6.8 s, 38.3 s
   * - 10 ps, 20 ps, 1
     - 0.52 ps
     - 1.57 ps
     - 0
     - 0.0037 fJ
     - 0
     - 7.9 s, 8.6 s, 61.9 s
   * - 10 ps, 50 ps, 1 (chosen)
     - 0.50 ps
     - 1.77 ps
     - 0
     - 0.0066 fJ
     - 0
     - 4.1 s, 6.8 s, 51.5 s
   * - 10 ps, 50 ps, 2
     - 0.70 ps
     - 3.06 ps
     - not run
     - 0.0054 fJ
     - 4
     - 3.8 s, 6.3 s, not run

A longer largest step alone lets the solver's error control take long steps through the slower
output edges, and the slews then drift by up to 5.5 ps. The truncation error tolerance trtol at 1
instead of ngspice's 7 keeps the step short through every edge, so the chosen setting runs the
buffer 5.4 times, the XOR 4.6 times and the latch 3.0 times faster than the earlier one, with
every delay, slew, setup and hold within 1 % or 0.5 ps of the reference. The edge energies are
the residue of two nearly equal integrals of about 60 fJ and are resolved to about 0.007 fJ at the
chosen step, against 0.0013 fJ at the earlier one.

Both Liberty files were then made again at the chosen step (`python -m mcml.characterise` on
2026-12-23) and every entry was compared with the files made at the earlier step by `python -m
mcml.libcompare`. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Table kind
     - Entries at each corner
     - Largest move, typ_1p20V_25C
     - Largest move, slow_1p08V_125C
     - Beyond 1 % or 0.5 ps
   * - cell_rise, cell_fall
     - 650 each
     - 0.30 ps, 0.76 ps
     - 0.47 ps, 0.75 ps
     - none
   * - rise_transition, fall_transition
     - 650 each
     - 1.73 ps, 1.53 ps
     - 1.84 ps, 1.72 ps
     - none
   * - rise_constraint, fall_constraint
     - 36 each
     - 0.0001 ps
     - 2.34 ps (one search step, on a setup of 286 ps)
     - none
   * - rise_power, fall_power
     - 400 each
     - 0.0030 fJ
     - 0.0024 fJ
     - 253 and 255 of 400 beyond 1 %

No delay, slew or constraint moves by more than 1 % or 0.5 ps. The energy entries move by at most
0.0030 fJ, which is more than 1 % of most of them, and the study above shows the earlier values
to be the nearer to the reference. They are kept at the chosen step for this reason: an edge
energy of a constant-current cell lies between -1.49 fJ and 0.06 fJ against a static energy of
about 24 fJ in every nanosecond, so 0.007 fJ is below anything that a power analysis of the library
can resolve, while the earlier step cost three to five times the time. The energy stand-in of
`make check-arcs` compares each table with a simulation at the same step, within 5 % or
0.0004 fJ.

The spread and delay benches ran with print steps of 1 ps and largest steps of 5 ps and 2 ps.
Each was run on the decks that `signoff run` had written, at ss, 1.08 V, -40 C (where NED of
mcml_xor2_1 stands nearest its limit) and at one other point, with only the tran and option lines
changed (one-off runs on 2026-12-23). The spread bench's own comparison is listed below, as the
largest difference of a single transition's energy from the reference with a largest step of
1 ps and the resulting NED of mcml_xor2_1.

.. list-table::
   :header-rows: 1

   * - Spread bench, ss, 1.08 V, -40 C
     - Worst transition, MCML cells
     - NED of mcml_xor2_1
     - ngspice time
   * - 1 ps, 1 ps (reference)
     - 0
     - 1.044 %
     - 278 s
   * - 1 ps, 5 ps (the earlier step)
     - 0.0002 fJ (0.001 %)
     - 1.045 %
     - 59 s
   * - 10 ps, 20 ps, trtol 1 (chosen)
     - 0.0012 fJ (0.006 %)
     - 1.041 %
     - 23 s
   * - 10 ps, 50 ps, trtol 1
     - 0.0031 fJ (0.015 %)
     - 1.034 %
     - 16 s

At tt, 1.2 V, -40 C the chosen step gave 0.919 % against 0.921 % for the reference. The kit's
sg13g2_xor2_1 in the same deck has transitions of about 0.03 fJ that no step short of the
reference resolves, and its NED moved from 116.0 % to 116.7 %. In the delay bench the chosen step
moved every MCML delay by at most 0.91 ps (mcml_dlat_1, D rising at tt, 1.2 V, 125 C, 0.6 %) from
the reference and the kit XOR's by at most 1.11 ps, where a largest step of 50 ps moved them by
1.44 ps and 8.17 ps. Both benches now run at a print step of 10 ps, a largest step of 20 ps and
trtol at 1. The specification figures of `signoff run` moved by at most 0.47 ps in delay and
0.0041 percentage points in NED (CI run of the branch on 2026-12-23); the pending list gives the
new values.

The setup and hold searches reach the same resolution in fewer runs (section 10.4). At the chosen
step each corner ran 324 trial decks instead of 396 in the study's run of both Liberty files.

11.3 Projection of the Phase-1 Library
--------------------------------------

The table below projects the core-seconds of each kind of part at one corner from the run above.
A 2-input cell costs about 7.7 s for each of its 8 input edges, and a 3-input cell is taken at
24 edges and 1.2 times that, for its deeper stack. The bench column is the sum of the swing,
tail, toggle, spread, delay and sleep benches over their four points, shared out per logic cell
of today's three (sleep 238 s, swing 108 s, toggle 92 s, tail 74 s, spread 25 s and delay 13 s).

.. list-table::
   :header-rows: 1

   * - Kind of part
     - Phase-1 cells
     - Characteriser, one corner
     - Benches, four points
   * - Buffer and converter (2 edges)
     - mcml_buf_1, mcml_buf_2, mcml_c2m_1, mcml_m2c_1
     - 14 s each
     - about 550 s each
   * - 2-input cell (8 edges)
     - mcml_xor2_1, mcml_and2_1
     - 63 s each
     - about 550 s each
   * - 3-input cell (24 edges)
     - mcml_xor3_1, mcml_and3_1
     - about 220 s each
     - about 550 s each
   * - Latch (2 data and 2 clock edges, 36 searches)
     - mcml_dlat_1
     - 337 s
     - about 550 s
   * - Bias cell
     - mcml_bias
     - 1 s
     - 369 s (its own bench)
   * - Slice and tile
     - mcml_slice4, mcml_slice32
     - none (blocks)
     - not yet known

The phase-1 library then needs about 960 s of characterisation at each corner, 1920 core-seconds
or 16 min on two cores against the 10 min of section 10, and its nine logic cells need about
4,950 core-seconds of benches, or 41 min on two cores against the 25 min of `signoff run`, before
the slice, the tile and the faults. The projection misses. By the architecture's Budgets section
the simulated points give way first: with the side states of the 3-input cells screened at one
grid point and the slowest state characterised on the whole grid, each 3-input cell falls to
about 62 s and the characterisation to about 640 s at each corner, 10.7 min on two cores. The
benches give way next, through fixtures shared on one bias cell, and the sleep bench, at 238 s
for each logic cell and run once more in full by its fault, is where that saves most.
