==========================================
Jovra MCML Library: Design Review Table
==========================================

1 Scope
=======

The faults in this table were found by reading the plan of the library before its benches were
written, and each is described in full in the architecture's design review, section 2. For every
fault the table gives the case in which the plan fails, its severity, the fix made in the
architecture or the reason why there is none, the test or run that covers it, and whether that
test or run exists yet. No bench, characteriser or Liberty file of the library exists yet, so most
covering tests are marked as pending. Each pending test keeps a row in the pending list of the
project's sign-off configuration until it is built and passes.

2 Findings
==========

The twelve faults are listed below in the order of the architecture's design review, most severe
first. Section numbers in the fix column refer to the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists yet
   * - 1
     - The NMOS pass gates raise SG only to SLEEP_N less a threshold that the body effect increases. At ss, 1.08 V, -40 C the node settled at 0.39 V with a W0.15/L10 pull-down and at 0.52 V with 30 nA, against a footer threshold of about 0.47 V. A W6/L0.13 footer then passes 47 nA at 30 mV and would need about 29 um of width for 20 uA, so the tail starves and wake-up exceeds 100 ns.
     - Serious
     - Section 4.2 adds a skewed inverter and a weak PMOS keeper that pull SG to VDD. The footer is sized for a drop of at most 20 mV with its gate at VDD and is repeated under the bias cell, and the keeper is ratioed for sleep entry at ff, 1.32 V, -40 C. A first schematic run restored SG at every corner, but the trip at ss, 1.08 V, -40 C took about 13 ns, and the wake row at that corner is still open.
     - Tail and wake rows of every logic cell at ss, 1.08 V, -40 C. Sleep entry at ff, 1.32 V, -40 C in the full corner run. Footer drop: schematic run in the datasheet, section on mcml_buf_1.
     - Partly. The footer, its pass-gate bias and the SG restorer are drawn in mcml_buf_1 and mcml_xor2_1, and the footer drop has a schematic run at ss, 1.08 V, -40 C. The tail rows of both cells are met at ss, 1.08 V, -40 C (18.69 uA and 18.37 uA, signoff run). The sleep bench gives their wake rows at that corner in signoff run: 30.30 ns (mcml_buf_1) and 32.73 ns (mcml_xor2_1) on the extracted netlists, 22.13 ns and 22.47 ns on the schematics (python -m mcml.sleep in make op-corners), against the specification's 2 ns, so both rows stand on the pending list. Sleep entry at ff, 1.32 V, -40 C is covered by check entry in make check-op rather than by a full corner run, which does not exist: SG of both cells falls through VDD/2 within 71 ps on the schematic and the extracted netlist (datasheet, sections 5.5 and 6.5).
   * - 2
     - The reference and replica of the bias cell had no footer, while every logic tail sits on one. A footer drop of 30 mV acts as about 1.5 kOhm of source degeneration at a gm/I near 17 /V, which lowers the tail to about 11 uA to 15 uA instead of 17 uA to 23 uA and pulls the swing set on the replica below 250 mV.
     - Serious
     - Section 4.5 places the reference leg of the mirror and the replica each on a footer of the same size and gate drive as in a logic cell.
     - Tail and swing rows of mcml_buf_1, mcml_xor2_1 and mcml_xor3_1 at both CI corners, at -40 C and at 125 C.
     - Partly. The mirror's reference leg, the replica and the reference branch of mcml_bias each sit on two footer halves equal to a logic cell's. Check op of make check-op and make op-corners holds the tail of mcml_buf_1 within 20 % of IREF and its swing within 15 % of the replica's target at tt, ss and ff, at -40 C and 125 C, on the schematic and the extracted netlist (18.69 uA to 22.42 uA, 298.9 mV to 320.8 mV). The specification's swing and tail rows wait for their benches.
   * - 3
     - A resistor or threshold reference inside the bias cell cannot keep 20 uA within 15 %. The threshold alone moves from 0.42 V at -40 C to 0.28 V at 125 C, a change of 33 %, and a beta multiplier shifts by about 2.2 times.
     - Serious
     - Sections 2 and 4.5 make the bias cell mirror an external reference current IREF of 20 uA, which the testbench fixture supplies as an ideal source.
     - Tail rows at all eight corners in the full corner run, and one hand calculation of the mirror accuracy in the datasheet.
     - Partly. mcml_bias mirrors IREF, and check op compares the tail with IREF at seven corners (make check-op and make op-corners, within 20 %, found within 5 % at tt, 7 % at ss, 1.08 V and 12 % at ff, 1.32 V). The full corner run and the specification's tail rows do not exist yet.
   * - 4
     - The load on VBP spans about 2 fF (one cell in a testbench) to 130 fF (64 cells and the strap). A single-stage amplifier compensated by this load crosses unity gain near 2.4 GHz at 2 fF, above the replica pole near 1 GHz, and VBP rings in every bench. The extracted netlist also offered no point at which a phase-margin bench could break the loop.
     - Serious
     - Section 4.5 adds a compensation capacitor on VBP inside the bias cell. Section 6 measures stability as the overshoot of VBP after a step of IREF with 1 and with 64 cells of load.
     - Bias rows overshoot_1_pct and overshoot_64_pct at both CI corners.
     - Yes. The replica loop and its compensation (short p fingers on VBP and n fingers on VDD) are drawn in mcml_bias. The bias bench's rows overshoot_1_pct and overshoot_64_pct run in signoff run at both CI corners, -40 C and 125 C, on the extracted netlist, and check loop compares the loop's own step with its AC phase margin (section 5 below).
   * - 5
     - The sleep rows held the bias cell, the slice and the tile to 200 nA and 2 ns. A bias cell that is awake draws at least 40 uA, and one that wakes from off needs about 10 ns to recharge 0.85 pF of tail gates.
     - Serious
     - Sections 6 and 9 judge logic cells with the bias cell awake, give the bias cell separate standby and start-up rows, and judge the slice and the tile with every cell asleep.
     - Sleep rows of every logic cell, bias rows standby_na and startup_ns, and the sleep rows of the slice and the tile.
     - Partly. The sleep bench judges mcml_buf_1 and mcml_xor2_1 with their bias cells awake, and their sleep rows are met in signoff run at both CI corners, -40 C and 125 C (at most 3.07 nA, at tt, 1.2 V, 125 C). Their wake rows run in the same bench and miss at ss, 1.08 V (finding 1). The bias rows standby_na and startup_ns run in the bias bench. The cells that are not built yet and the slice and the tile have no sleep row yet.
   * - 6
     - The characteriser drove cells with mcml_buf_1 and loaded them with buffers, but the arcs check of signoff simulates again with ramps and capacitors. A fanout-1 edge is 15 % steeper at its midpoint than a ramp of equal slew (about 5 ps on 60 ps), which exceeds 5 % and 2 ps. A single buffer also gives only one slew for a table of 5 by 5.
     - Serious
     - Section 6 drives the characterised cell with ideal complementary ramps between the stated levels and loads it with capacitors, with the levels and legal keys declared. Buffers drive and load the specification benches only.
     - Arcs check of the signoff run on mcml_buf_1 and mcml_xor2_1 at both CI corners.
     - Yes. The characteriser drives every cell with aligned complementary ramps and loads it with capacitors. Since the Liberty gives its thresholds as shares of each pin's own swing (K1 in section 6), the arcs check ramps both pins of a pair together, and every delay and slew item of the three logic cells passes it at both CI corners (signoff run --only arcs on 2026-12-23, 393 of 416 items). make check-arcs compares delays and slews at five points of every edge besides.
   * - 7
     - About 100 arcs at 25 points and two corners, with the setup and hold searches, come to some 9,000 transient runs. At 0.5 s to 2 s per run, including the start-up of the bias fixture, this takes 37 min to 147 min on two cores against a budget of 15 min.
     - Serious
     - Section 6 settles the fixture once per corner by an operating point, runs all points of one arc in one ngspice process and reduces constraint tables to 3 by 3. Section 10 requires the time per point to be measured on the first cell.
     - CI wall time of the whole run on a machine with two cores, recorded in the datasheet with the run that produced it.
     - Partly. The characteriser settles the fixture by one operating point for each static state and corner, runs the 25 points of one edge in one ngspice process and measured 0.58 s per point for mcml_buf_1 on one core. The datasheet's CI budget gives the time of make lib and an estimate for the whole library. Setup and hold searches do not exist yet.
   * - 8
     - mcml_slice4 has 256 × 255 = 65,280 ordered pairs of input states, about 131 us of transient on an extracted netlist, and the tile has 2\ :sup:`64` states. Neither fits in CI.
     - Serious
     - Section 6 applies the 12 ordered XOR transitions to every bit at once, followed by a 64-cycle sequence from a fixed seed, with the clock running.
     - Spread rows of mcml_slice4 and mcml_slice32 at both CI corners.
     - No, pending.
   * - 9
     - The toggle rate was judged against a fixed 250 mV. With a time constant of 75 ps the output reaches tanh(1.67) = 0.93 of its swing at 2 GHz. A legal cell with a swing of 260 mV then gives 243 mV and fails, and a cell with 250 mV fails at any rate.
     - Serious
     - Section 6 judges the toggle rate at 80 % of the static swing of the cell under test.
     - Toggle rows of every logic cell.
     - Yes. The toggle bench takes each cell's own static swing in the same run and searches the rate by eight bisection steps. The rows of mcml_buf_1 (1.83 GHz to 1.94 GHz) and mcml_xor2_1 (0.85 GHz to 0.94 GHz) run in signoff run at both CI corners, -40 C and 125 C, and both miss the specification's 2 GHz, so they stand on the pending list with their values.
   * - 10
     - A single buffer of drive 1 cannot drive 32 latch clocks of about 2 fF per rail plus the strap, about 90 fF in total with a time constant of 1.35 ns. The tile of phase 1 also had no legal input or output, because the converter cells had been deferred.
     - Serious
     - Sections 3 and 5.3 let mcml_buf_2 drive the four latch clocks of each slice and a tree of mcml_buf_2 feed the slices, and move mcml_c2m_1 and mcml_m2c_1 into phase 1.
     - Swing rows of the slice and the tile, CLK-to-Q delay of the slice in the datasheet, and the logic check of the converters.
     - No, pending.
   * - 11
     - With the pass gates and the pull-down removed, SG is connected only to the footer gate, and the operating point can fail to converge. ngspice then discards the run, which does not count as catching the fault.
     - Moderate
     - Section 6 makes the SG-shift bench a transient that starts with SG at 0 V.
     - The fault entry sleep_gate_floating must fail the SG-shift row with a measured figure rather than a simulator error.
     - Partly. The sleep bench holds SG of every cell under test at 0 V and SG of every driver and load at VDD in the operating point, and its SG rows are met in signoff run (at most 0.587 mV). Its post prints the SG figure even where the same cell cannot wake. In a one-off run on 2026-12-23 (mcml.sleep.simulate on copies of the extracted netlists of mcml_buf_1 and mcml_xor2_1 without their pass gates and pull-down) the operating point converged and the bench gave SG shifts of 142.4 mV and 88.8 mV at tt, 1.2 V, -40 C and 144.1 mV and 89.4 mV at ss, 1.08 V, 125 C, with the wake-up of mcml_buf_1 left out because it never woke. Before SG of the drivers and loads was held too, the operating point at tt, 1.2 V, -40 C failed and ngspice's transient fallback left every SG at VDD, which gave 0.27 mV. The fault entry itself is not in the configuration yet.
   * - 12
     - The switching energy of a constant-current cell is close to zero, about 0.01 fJ to 0.1 fJ of either sign beside 24 fJ of static energy per nanosecond. Two runs therefore cannot agree within the factor of 1.35 that the arcs check allows.
     - Moderate
     - Section 6 characterises the energy as it is. If the arcs check cannot compare it, a 'tool:' row in the pending list records what was seen, and a unit test of the project compares energy and leakage with the hand values.
     - Unit test of the energy figure against VDD times the tail current times the window.
     - Yes. The arcs check gives -1.424 fJ where the tables hold 0.006 fJ for mcml_buf_1 at typ_1p20V_25C, because it takes off the load's C times VDD squared (K3 in section 6), so its energy items stay on the pending list as a 'tool:' row. make check-arcs compares the supply energy of each checked point with VDD times IREF times the window (within 10 %), and every energy table at five points with the mean of ngspice's integrals over the edges that the entry stands for (within 5 % or 0.0004 fJ), so a table of zeros or twice the true values fails. It compares every leakage state of every logic cell with VDD times the current of the cell's VSS pin within 0.1 %, and tests/test_characterise.py compares the leakage of mcml_buf_1 with VDD times IREF.

3 Second review of the plan
===========================

The cases below were found in a second reading of the plan. Each was checked by the shortest
simulation that shows it, where the part exists, and otherwise by reasoning alone. The
simulations ran on the schematics of mcml_buf_1 and mcml_bias, and their figures are in the
datasheet, section 5.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists yet
   * - S1
     - All cells of a block wake together from one SLEEP_N track, and each tail draws charge from
       the shared VBN, which only the 20 uA mirror diode restores. With 64 mcml_buf_1 on one
       mcml_bias, VBN dips from 483 mV to 403 mV at tt, 1.2 V, 25 C and a cell takes 15.7 ns to
       stay within 15 % of its tail current, against 0.72 ns with one cell and the
       specification's 2 ns. At ss, 1.08 V, 125 C it takes 23.3 ns, and at ss, 1.08 V, -40 C over
       33 ns, where the VBN switch of mcml_bias conducts only in weak inversion. The case holds
       (simulated on the schematics).
     - Serious
     - None yet. Moving each footer above its tail removed the dip in a run at tt, 25 C, but a
       review of that change found the bias cell's reference switch and VBN switch unable to pass
       VBN at ss, 1.08 V, -40 C, a footer drop about three times larger in a three-level stack,
       and a VBN rise on waking that the first run did not measure, so the change was not made.
       VBN needs a buffer or another fix inside mcml_bias, with a review before it is built, and the wake-up and
       start-up rows must be measured with 64 cells on one bias cell, all waking together.
     - tests/cases/case_wake_64_cells.sp and case_wake_1_cells.sp, and later the wake rows with
       64 cells
     - The case decks exist. The item stays on the pending list.
   * - S2
     - Asleep, every latch output rises to VDD, so mcml_m2c_1 sees no differential input and its
       CMOS output is undefined or floating while the CMOS datapath stays powered. The case holds
       for the plan, found by reasoning, since mcml_m2c_1 is not built.
     - Serious
     - mcml_m2c_1 must take a SLEEP_N input that forces Y to VSS, stated in its datasheet row and
       Verilog model and checked with both inputs at VDD.
     - The check of Y with both inputs at VDD, once mcml_m2c_1 exists
     - No, pending.
   * - S3
     - No row runs at ff, 1.32 V, 125 C, where leakage peaks, and the restorer's inverter could trip
       there if its NMOS leaks more than its weak PMOS supplies, pulling microamps through the
       pass gate. The case does not hold. With SG starting at 0 V, the inverter stays untripped,
       with 13 nA in sleep for the drawn sizes and 46 nA for the sizes of the plan's first run.
     - Moderate
     - None needed. The corner is kept as a project check of sleep current and SGB.
     - make check-op (tests/cases/case_sleep_fast_hot.sp at ff, 1.32 V, 125 C and -40 C)
     - Yes.
   * - S4
     - The spread bench takes only ordered pairs of distinct input states, so a cycle in which the
       data does not change is never measured. A converter whose two edges cost the same reads
       0 % NED while a repeated bit costs 11 % less, and the latch may never be measured with CLK
       rising and Q unequal to D. The case holds for the plan, found by reasoning, since the bench
       is not built.
     - Serious
     - The spread bench must add a cycle with unchanged inputs for every state, start the latch
       from both stored values of Q wherever CLK is low, and take NED and NSD over all cycles.
     - The spread rows of every logic cell, once the bench exists
     - No, pending.
   * - S5
     - The tile's bits leave through mcml_m2c_1 on the tile's own supply. A rising CMOS output
       draws C times VDD squared and a falling one almost nothing, so at 5 fF per output the
       energy of the 32 outputs differs by about 230 fJ between edges, over 4 % of the tile's
       5.0 pJ per nanosecond against the 2 % limit. The case holds for the plan, found by
       reasoning, since the tile is not built.
     - Serious
     - The slice and the tile must end in MCML pairs, and mcml_m2c_1 is placed in the CMOS
       datapath on that datapath's supply.
     - The spread rows of mcml_slice32, once the tile exists
     - No, pending.

4 Faults of the Project's Own Checks
====================================

The cases below were found in the operating-point runner (mcml/opcheck.py), the schematic
reader (mcml/schematic.py) and the frame rules (mcml/frame.py), by reading the code and by
changing it on a copy. With each change, the unit tests of that time still passed. After the
fixes, 25 such changes were made again, one at a time on a copy of the tree, and the unit tests
were run on each. All but one made a test fail. The one that passed replaced the narrower width
by the first in the node spacing of a string, which gives the same spacing for every pair of
widths and so changes nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - C1
     - ngspice starts two threads unless num_threads is set before the circuit is read, and
       OMP_NUM_THREADS does not limit it. Two threads were seen on a 64-cell deck with the kit's
       .spiceinit alone.
     - Moderate
     - The runner appends set num_threads=1 to the copied .spiceinit. One thread was seen on the
       same deck afterwards.
     - tests/test_runner.py, test_spiceinit_sets_one_thread
   * - C2
     - The runner's failure paths (ngspice missing, a non-zero exit, an error in the output) had no
       test, and a run was bounded by 120 s of wall time rather than by a count.
     - Moderate
     - Every analysis of a deck is bounded by stop after 100000 points, and an interrupted run
       fails. The wall-time limit is gone, and a deck without a .control block fails.
     - tests/test_runner.py, with a stand-in ngspice for each failure path and one real run
       stopped at 200 points
   * - C3
     - The schematic reader ignored a parameter that it does not use (ng=2 gave a one-finger
       device), stopped reading at the first .ends, and accepted a file without .ends.
     - Serious
     - Only w and l are accepted. The reader reads to the end of the file, refuses text after
       .ends and an .ends that names another subcircuit, and requires .ends.
     - tests/test_schematic.py, cases schematic_kit_fingers, schematic_unknown_parameter,
       schematic_text_after_ends, schematic_subckt_after_ends, schematic_ends_twice,
       schematic_ends_other_name and schematic_no_ends
   * - C4
     - The length range of 0.1 um to 100 um was tested only far outside it, and rounding to four
       digits let 0.09999u pass as 0.1 um.
     - Moderate
     - Lengths are read as decimals and compared before any rounding, and a length off the
       kit's 5 nm grid fails.
     - tests/test_schematic.py, 0.099u, 99n, 100.1u, 100005n, 0.09999u and 100.0001u fail, and
       the edges pass
   * - C5
     - Where the frame picks the widest device (the string centre) or the narrowest (the contact
       pad), only one order of unequal widths was built.
     - Minor
     - None needed, because the code picks correctly. Tests now build (0.15, 0.90) and
       (0.90, 0.15).
     - tests/test_frame.py, test_string_centre_takes_widest and test_contact_takes_narrowest
   * - C6
     - The datasheet's limit of 0.95 um of NMOS Activ was not enforced. XMIN at w=1.00u built a
       GDS, and at 1.20u the build stopped with a bare AssertionError inside PDKMaster. The
       left-side margin of 0.55 um was untested.
     - Moderate
     - The generator refuses any n device or contact pad outside y = 0.48 um to 1.43 um with a
       FrameError that names the device.
     - tests/test_frame.py, widths 0.95 (builds), 0.96, 1.00 and 1.20 (fail), a given string
       centre on either side of the band, and a string at 0.70 um (builds) and 0.69 um (fails)
   * - C7
     - The datasheet credited every corner of its footer and operating-point tables to make
       check-op, which ran the footer check at one corner and the operating point at one.
     - Minor
     - Every row of the datasheet's measured figures names its make target, and make op-corners
       remakes the rows that make check-op does not run.
     - make op-corners, run on 2026-12-22, which gave every figure of those tables again
   * - C8
     - The sleep current was compared only with its 200 nA limit, and the wake-up and VBN figures
       had no second value.
     - Moderate
     - Check leak compares the sleep current at ff, 1.32 V, 125 C with the off devices run alone
       (within 25 %), and check wake_hand compares the 64-cell wake-up and VBN dip at tt with a
       hand estimate (within 35 % and 25 %).
     - make check-op in CI, and tests/test_opcheck.py for both judges and the estimate

5 Review of the Bias Replica Loop
=================================

The replica loop of mcml_bias and the resizing of the logic cells' loads were given, before any
layout, to one reviewer who saw only the requirements, the architecture and a note of the change
(topology, sizes and first schematic figures). The reviewer rebuilt the circuit from the note and
simulated most cases on that rebuild. The findings are listed below, most severe first, with what
was done about each.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Exists yet
   * - R1
     - A compensation gate of W 0.9 um by L 30 um acts as a distributed RC line. The kit's
       quasi-static model shows it as a pure 0.34 pF, but cut into 30 segments its effective
       capacitance falls to 0.10 pF at 100 MHz, and the phase margin at ff, 1.32 V, -40 C with one
       cell drops from 68 deg to 37 deg (simulated on the rebuild).
     - Serious
     - The compensation is drawn as 15 fingers of W 1.2 um by L 2 um (36 um2 in all), so that no
       gate is longer than 2 um.
     - Check loop (make check-op at ff, 1.32 V, -40 C, make op-corners at six more corners)
     - Yes
   * - R2
     - The series VBN switch passes VBN in weak inversion at ss, 1.08 V, -40 C, so with 64 cells
       and 100 fF the tail is 32 % short at 200 ns after a start from all nodes at 0 V (simulated
       on the rebuild).
     - Serious
     - The switch moved into the IREF path as a PMOS whose gate is on the inverted SLEEP_N. VBN is
       the diode's own node, with nothing in series to the tails.
     - bias_startup row of the bias bench at both CI corners, -40 C and 125 C
     - Yes
   * - R3
     - The swing is the tail current times the rppd resistance, and the specification's corners
       hold the resistor at typical. At res_bcs the rebuild's swing fell to about 247 mV to
       260 mV.
     - Serious
     - The rppd chain was lengthened to 15.95 kOhm by hand (4 segments of 0.5 um by 7.4 um), for
       a swing of about 311 mV at tt. Run on the schematic at res_bcs and res_wcs, the swing
       stays from 274 mV to 350 mV at tt, 1.2 V, 25 C and at ss and ff at -40 C and 125 C (runs of
       2026-12-22, datasheet section 4). A divider of two resistors across VDD would make the
       swing independent of the sheet resistance and of IREF, but at 20 uA it needs as much rppd
       again, or a high-resistance poly with its own marker layers, and was not built.
     - The res_bcs and res_wcs runs named in the datasheet, by hand; no make target
     - Partly
   * - R4
     - Mismatch spreads the swing beyond the limits. On the rebuild, 40 samples gave a standard
       deviation of 55 mV at tt. On the drawn schematic, make mismatch (30 samples with the
       kit's mismatch models mos_tt_mismatch and res_typ_mismatch, fixed seeds 1 to 30) gave a
       mean of 360.0 mV, a standard deviation of 94.1 mV and a range of 198.3 mV to 557.5 mV,
       with 13 samples outside 250 mV to 400 mV. At tt the W 0.6 um loads sit near the edge of
       saturation at a 300 mV drop (one load alone needs 351 mV to carry the cell's whole
       tail), so every current error moves the swing strongly.
     - Serious
     - None yet. The cells' own loads and tails set much of the spread, and their sizing is to be
       chosen together with the smaller mcml_buf_1 of the footer repair. The suggested
       two-in-series copy of the replica load was not taken, because a triode load at half the
       drop has another resistance and would no longer be a replica. The specification's rows do
       not sample mismatch.
     - Pending row library:case:swing_mismatch
     - No
   * - R5
     - A step of IREF barely reaches the loop, because the reference branch carries the same
       mirrored current as the replica. VBP moves by about 15 mV, and the overshoot that follows
       does not map to the phase margin as a loop with two poles would.
     - Moderate
     - The bench keeps the IREF-step figure that the specification names. Check loop measures
       the closed loop's own step, a 5 mV step injected at the replica load's gate, and compares
       its overshoot with the one that the AC phase margin predicts, at the drawn compensation
       and at a third of it. The datasheet gives both and the VBP move in mV.
     - Check loop; the bias bench's overshoot rows
     - Yes
   * - R6
     - With the bias cell's own SLEEP_N low, IREF has no path, and an ideal 20 uA source drives the
       diode node to 7.3 V.
     - Moderate
     - In sleep the PMOS switch opens and IREF's node rises to the reference's compliance. The
       bias bench's sleeping cell takes IREF from a PMOS mirror with its own supply, and the
       datasheet states that the chip's reference must tolerate its output at VDD.
     - bias_standby row of the bias bench
     - Yes
   * - R7
     - One W 0.6 um by L 0.2 um load carries only 38 uA at a 300 mV drop at ss, -40 C even with VBP
       at 0 V, so mcml_buf_2 at 40 uA cannot hold its swing with it.
     - Moderate
     - mcml_buf_2 must have two such loads in parallel on each side. It is not built yet.
     - The swing rows of mcml_buf_2, once built (pending row library:cell:mcml_buf_2)
     - No
   * - R8
     - The architecture's VBP load range of 2 fF to 130 fF is out of date. With W 0.6 um loads a
       drive-1 cell puts about 4 fF on VBP, 64 cells about 250 fF, and with the strap about
       350 fF.
     - Minor
     - The bias bench loads VBP with 64 cells and 100 fF of strap, and the datasheet states the
       range. The architecture is not changed here.
     - bias_overshoot_64 row
     - Yes
   * - R9
     - The note gave the old load's greatest current at any drop (13.6 uA at ss, 125 C) where the
       figure at a 300 mV drop (9.6 uA) was meant.
     - Minor
     - The datasheet gives both with their conditions.
     - None needed
     - Yes
   * - R10
     - The bias cell draws about 80 uA awake against about 200 uA for a slice's logic, and it is
       large in a 3.78 um row.
     - Minor
     - None now. The rated load of one bias cell is to be set by the wake-up repair of VBN, and
       sharing one bias cell between slices follows from it.
     - The rated load in the datasheet, once stated
     - No


6 Characteriser and the Arcs Check
==================================

The first runs of the characteriser on mcml_buf_1 and of the arcs check of `signoff run` on its
Liberty files, at typ_1p20V_25C and slow_1p08V_125C, brought up cases K1 to K4. The arcs check
was read through the decks that it writes for each corner and through its installed source.
Case K6 came from the arcs check once K1 was mended, K5 from unit tests of the deck writers on
fake cells, and K7 from deliberate bugs applied to copies of the characteriser and the own arc
check. Cases K2, K3 and K6 concern the sign-off command, which the project does not change, so
each stands on the pending list as a 'tool:' row with the project's own check in its place.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 14 10

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Exists yet
   * - K1
     - The arcs check shapes an input's edge on the input's stated levels and places the
       Liberty's thresholds on that edge as shares of it, while the Liberty gave its thresholds
       as percentages of VDD (87.5 % for delay, 80 % and 95 % for slew at typ_1p20V_25C). Every
       input ramp then lasted four times the characteriser's, and the rising pin of a pair crossed
       its midpoint three quarters of a ramp before the falling one. The check reported output
       slews of 85 ps to 396 ps against 60 ps to 130 ps, and four B-arc delays of mcml_xor2_1 6 %
       to 8 % off.
     - Serious
     - The Liberty gives its thresholds as shares of each pin's own swing (50 %, 20 % and 80 %),
       and the characteriser measures each output on its own settled levels as the check does.
       The check then ramps both pins of a pair together over the characteriser's ramp, and
       passes every delay and slew item (393 of 416 items against 286 of 369).
     - signoff run, arcs check at both CI corners; make check-arcs; tests/test_decks.py
     - Yes
   * - K2
     - The arcs check takes the power of every source in its deck as the cell's leakage, and so
       counts the fixture's mcml_bias and its IREF (120.8 uW at typ_1p20V_25C against 24.8 uW
       through the cell's own pins).
     - Moderate
     - None in the project. The Liberty leakage is the power drawn through the cell's VDD and
       SLEEP_N pins, since one bias cell serves many logic cells. The stand-in once read only the
       cell leakage of mcml_buf_1 and simulated nothing.
     - make check-arcs, every leakage state and the cell figure of every logic cell against VDD
       times the current of the cell's VSS pin, within 0.1 %; tests/test_characterise.py, the
       leakage of mcml_buf_1 against VDD times IREF within 15 %
     - Yes
   * - K3
     - The arcs check takes the load's C times VDD squared off the supply energy for each
       output, as for a rail-to-rail output. An MCML output swings 0.3 V out of its constant tail
       current, so the check's figure is negative (-1.424 fJ for 0.5 fF at typ_1p20V_25C). The
       stand-in's tolerance of 1 % of VDD times IREF times the window (0.54 fJ to 1.35 fJ) lay
       above every table value, so a table of zeros or of twice the values passed it.
     - Moderate
     - None in the project (finding 12). The stand-in compares each table entry with the mean
       of ngspice's integrals over the edges that it stands for, within 5 % or 0.0004 fJ.
     - make check-arcs, every energy table at five points of every edge, and the supply energy
       against VDD times IREF times the window
     - Yes
   * - K4
     - ngspice stops an ac analysis with "out of memory" when KLU solves a deck that holds the
       kit's rppd resistor, so the capacitance of the bias cell's IREF pin could not be taken.
     - Minor
     - The capacitance runs use the default sparse solver, and every transient and operating
       point keeps KLU.
     - make lib, the bias cell's IREF and SLEEP_N capacitances in both Liberty files
     - Yes

   * - K5
     - The ac analysis of the bias and sleep pin capacitances left the data inputs floating. They
       settled near 0.64 V, the tail of mcml_buf_1 carried about 15 uA, and VBN and VBP were
       measured at 17.47 fF and 3.043 fF against 15.25 fF and 4.087 fF at the awake operating
       point (typ_1p20V_25C).
     - Moderate
     - The deck holds the data inputs at the levels of the first input state.
     - tests/test_decks.py, pin capacitance of a fake cell of known capacitances, and a deck
       that must hold the state; the mutation pin_capacitance_floating_inputs
     - Yes
   * - K6
     - The arcs check counts a glitch of a held latch output only beyond the output's stated
       levels (VDD - 0.2 V for a 0, VDD - 0.1 V for a 1), 100 mV from the held level. At
       slow_1p08V_125C, 10 ps of clock slew and 80 ps of data slew, D moving 20.38 ps before CLK
       lifts the held low output by 104 mV, which the check counts as 1 % of its band, so it calls
       the hold tables of 5.469 ps and 7.813 ps too long. The characteriser allows a held output
       to move 10 % of the swing beyond its excursion with the data 0.8 ns late.
     - Minor
     - None in the project. A third of the swing lost on the held output would reach the next
       stage, so the characteriser keeps its own criterion.
     - make check-arcs at that grid point: the latch meets the characteriser's criterion at the
       table's value and fails it one search step (2.34 ps) short of it
     - Yes
   * - K7
     - No test reached several deck writers of the characteriser and the own arc check. A ramp
       of half the stated slew in edge_run, D-to-Q arcs started from the state that their edge
       ends in, a leakage without the SLEEP_N current, a changed pin_capacitance, changes to the
       body of characterise() and a clock ramp of the wrong length in the own check's clock_deck
       all passed the unit tests.
     - Moderate
     - tests/test_decks.py reads every written deck: the 20 % to 80 % time of each ramp against
       the stated slew, the start state of each arc, the supplies whose current makes the
       leakage (in ngspice on fake cells of known currents) and the latch's clock deck.
     - tests/test_mutations.py applies eight deliberate bugs (tests/mutations) to copies, and
       each fails a unit test
     - Yes

7 Review of the mcml_xor2_1 Sizing
==================================

Schematic runs of mcml_xor2_1 showed that the lower A pair does not steer the whole tail when
every pair device is W 0.9 um, because its sources sit near 0.3 V and the off device still
conducts at ss, 125 C (swing 253 mV). Two-finger devices in both pairs restored the swing but
gave an A-arc delay of 136 ps to 148 ps at fanout 1. The chosen sizing keeps the A devices at two
W 0.9 um fingers and the B devices at one, which leaves A with more input capacitance than B, so
the balancing devices moved from the A rails to the B rails. This change of the architecture's
section 4.3 was reviewed first by one reviewer who saw only the specification, the architecture
and a change note. The findings and their outcome are listed below. The architecture's sentence
that B loads each rail with two gates and A with one no longer describes the cell, and section 4
of the datasheet describes the cell as drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 14 10

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Exists yet
   * - X1
     - The swing at tt, 1.2 V, 125 C was 254.9 mV on the schematic, 2 % above the
       specification's 250 mV, and 249.3 mV at ff, 1.32 V, 125 C, which no row covers. The loss
       comes from the lower pair, which the one-level replica of the bias cell cannot see.
     - Serious
     - None yet. A more resistive load would buy margin at the cost of the A-arc delay, which
       misses already. The swing rows judge the extracted cell, and a miss stays on the pending
       list with its value.
     - xor2_1_swing rows of signoff run
     - Yes
   * - X2
     - The A arc at ss, 1.08 V, 125 C was 115 ps on the schematic against 120 ps, and the
       extraction adds capacitance on N1 and N2, which set that arc.
     - Serious
     - The layout shares the drain diffusion of each A device's two fingers and keeps N1 and N2
       short. A miss stays on the pending list with its value.
     - xor2_1_delay rows of signoff run
     - Yes
   * - X3
     - A transitions move N1 and N2 by about 0.22 V, B transitions do not, and the node that is
       cut off settles slowly, so the charge of a cycle depends on its history (NED and NSD).
     - Serious
     - The sizing lowered NED and NSD at tt, 1.2 V, 25 C on the schematic from 1.97 % and
       0.55 % to 1.11 % and 0.28 %. A weak NMOS from VDD on each of N1 and N2 (W 0.15 um,
       L 1 um to 4 um) was tried and raised them to 1.19 % to 1.25 %, so it was not kept.
       Misses stay on the pending list with their values.
     - xor2_1_ned and xor2_1_nsd rows of the spread bench
     - Yes
   * - X4
     - With source and drain on CS, the balancing device on the low B rail is not inverted at
       ss, 1.08 V, -40 C (gate drive about 0.39 V with body effect), so the balance held only at
       the corner where it was measured.
     - Moderate
     - Source and drain are on VSS, so the channel is inverted at every MCML level and corner.
       W 0.42 um per finger gives equal pin capacitance in both Liberty files.
     - Pin capacitances of lib/mcml_typ_1p20V_25C.lib and lib/mcml_slow_1p08V_125C.lib
     - Yes
   * - X5
     - On CS the balancing devices load the tail node, couple B and B_N into it on any skew,
       and slow the wake-up.
     - Moderate
     - Fixed with X4, as they no longer touch CS.
     - LVS of signoff run (the devices' nets)
     - Yes
   * - X6
     - The spread bench feeds the drivers from supplies of their own, so it cannot see the
       balancing devices, whose effect is on the input capacitance.
     - Moderate
     - The devices' goal is stated as equal pin capacitance, judged from the Liberty files.
     - Pin capacitances in the datasheet, section 4
     - Yes
   * - X7
     - A device with source and drain on one net could be dropped by LVS as a shorted dummy.
     - Minor
     - Only devices with every terminal on one net are dropped, and the gate is on B or B_N.
       A wrong gate on a balancing device was made on a copy and failed LVS.
     - lvs of signoff run
     - Yes
   * - X8
     - The B and B_N pads are boxed in on Metal2 and reached only by a Via2, so whether a row's
       Metal3 tracks reach them depends on where the placer puts the cell.
     - Moderate
     - None yet. The routed block spreads its cells (density 0.55) to route.
     - routed check of signoff run
     - Yes


8 Pin Access of the Routed Block
================================

The routed block of section 9 of the datasheet needed via pads on pins that the cells' Metal2
tracks closed in. These are layout changes inside the architecture, so no separate review was
held. The cases that the pads raised are listed below with their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 14 10

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Exists yet
   * - P1
     - The first B pad of mcml_xor2_1 took the middle of the VDD track, under the Y track and
       beside Y alone, and split the VDD track that shields Y. NED rose to 2.10 % to 2.42 % and
       NSD to 0.578 % to 0.642 % at both CI corners, -40 C and 125 C.
     - Serious
     - The B pad sits on the mirror axis at the A track's height, between the A and A_N
       segments, and the VDD track is whole again above it. B_N gets a pad on either side of it.
       NED is 0.669 % to 1.045 % and NSD 0.168 % to 0.277 % (signoff run, 2026-12-23), the
       1.045 % at ss, 1.08 V, -40 C being the miss that stood before the pads.
     - xor2_1_ned and xor2_1_nsd rows of the spread bench
     - Yes
   * - P2
     - The pads add Metal2 to B and B_N unequally. B carries 5.83 fF and B_N 5.96 fF at
       typ_1p20V_25C, so a driver of B draws a charge that depends on the data.
     - Moderate
     - None yet. B pads of 0.90 um, 1.04 um and 1.20 um instead of 0.74 um brought the wiring
       of B to within 0.08 fF, 0.05 fF and 0.01 fF of B_N's, but raised NED at tt, 1.2 V, -40 C
       to 0.99 %, 1.05 % and 1.11 % (signoff sim spread). The case stands on the pending list.
     - Pin capacitances of both Liberty files
     - Yes
   * - P3
     - The VBP pad sits at the Y track's height left of Y and adds 0.035 fF between VBP and Y,
       and none to Y_N, in the extracted netlist.
     - Minor
     - None. With the first B pad in place, removing the VBP pad lowered NED at tt, 1.2 V,
       -40 C by 0.08 % (signoff sim spread), and VBP is a static bias net.
     - xor2_1_ned rows of the spread bench
     - Yes

9 mcml_dlat_1
=============

The latch was checked on the schematic and then after extraction. The cases found are listed
below with their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 14 10

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Exists yet
   * - L1
     - With one finger per hold device, the clock device that is off passed enough tail into the
       data pair that a D at the other level flipped the stored state at ff, 1.32 V, 125 C and
       cut the closed swing to 181 mV at tt, 1.2 V, 125 C (schematic).
     - Serious
     - More fingers per hold device, three since case L4. The closed swing is 302 mV to 328 mV
       at every corner of the runner on the schematic and 307 mV to 316 mV extracted at the
       three hot corners.
     - Check hold of make check-op (ff, 1.32 V, 125 C, schematic and extracted) and make
       op-corners
     - Yes
   * - L2
     - CLK carries 3.98 fF and CLK_N 2.98 fF at typ_1p20V_25C, so a clock driver draws a charge
       that depends on the clock's direction.
     - Moderate
     - None yet. The pass gates sit on D, so the difference comes from the wiring of the two
       clock sides, which are not mirror images in the layout.
     - Pin capacitances of both Liberty files
     - Yes
   * - L3
     - NED is 6.0 % to 6.7 % and NSD 1.9 % to 2.0 % against the specification's 1.0 % and 0.3 %.
     - Serious
     - None yet. The cause has not been studied. The rows stand on the pending list.
     - dlat_1_ned and dlat_1_nsd rows of the spread bench
     - Yes
   * - L4
     - Under mismatch at ff, 125 C, a latch clocked by mcml_buf_1 lost its stored low in one of
       15 samples (clock swing 231 mV to 235 mV).
     - Serious
     - Three fingers per hold device.
     - make check-op, check held
     - Yes


10 CI Budget
============

The profile of a two-core CI run (datasheet, section 11) brought up the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 14 10

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Exists yet
   * - B1
     - Every transient of the characteriser and of make check-arcs ran at a largest step of 4 ps
       over its whole settled tail, and the spread and delay benches at 5 ps and 2 ps, so the
       whole CI run took 4233 s on two cores with other runs beside it.
     - Serious
     - A print step of 10 ps, a largest step of 50 ps (20 ps in the benches) and trtol at 1, chosen
       by a study against a 1 ps reference. Every delay, slew and constraint of both Liberty files
       stayed within 1 % or 0.5 ps. The whole run took 2681 s, still above the aim of 25 minutes.
     - CI run of commit 1b23c4a; python -m mcml.libcompare on both Liberty files
     - Yes
   * - B2
     - At the chosen step the edge energies move by up to 0.0030 fJ, more than 1 % of most entries,
       and lie up to 0.0066 fJ from the 1 ps reference against 0.0013 fJ at the old step.
     - Minor
     - None. An edge energy lies between -1.49 fJ and 0.06 fJ beside 24 fJ of static energy in
       every nanosecond, so 0.007 fJ is below what any power analysis of the library resolves.
     - make check-arcs compares each energy table with a run at the same step
     - Yes
   * - B3
     - Each fault rebuilt every cell's GDS, and latch_d_clk_swapped simulated the logic of every
       cell (317 s).
     - Moderate
     - Each fault rebuilds the one cell that its patch touches and names the narrowest item
       (lvs:mcml_buf_1, logic:mcml_dlat_1/\*), 12 s for the latch's fault.
     - faults check of signoff run
     - Yes
   * - B4
     - The projection of the phase-1 library needs about 16 min of characterisation and 41 min of
       benches on two cores, against 10 min and 25 min. The sleep bench costs 238 core-seconds per
       logic cell and runs once more in full for sleep_gate_floating, and the hand test of the
       current in sleep runs the whole bench once more (165 s).
     - Serious
     - Not yet fixed. The architecture's Budgets section gives what yields: the side states of
       the 3-input cells screened at one grid point, then fixtures shared on one bias cell.
     - datasheet, section 11.3
     - No

11 Footer Gate under Mismatch
=============================

A run with the kit's mismatch models brought up the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - S6
     - With mismatch at ss, 1.08 V, -40 C, 11 of 24 cells never woke, because the VBN pull-down
       held SG at the trip point.
     - Serious
     - Pass gates widened to W 0.9 um. No cell stays asleep.
     - make check-op, check asleep
