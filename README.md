# Jovra MCML library

MOS current-mode logic (MCML) cells on IHP SG13G2 for the key-mixing datapath of a crypto block.
Every signal is a differential pair with a swing of about 300 mV below VDD, and every cell steers
a constant tail current of 20 uA between two triode sg13_lv_pmos loads, so the supply current does
not depend on the data. Each logic cell sits on its own footer sleep transistor, whose gate is
driven from the SLEEP_N track through two NMOS pass gates on the cell's input pair, restored to
VDD by a skewed inverter and a weak keeper and held low by a long pull-down on VBN. The bias cell
mcml_bias mirrors an external 20 uA reference (IREF) onto VBN through a reference leg on the same
footer, and a replica loop sets VBP so that the swing is IREF times a 15.95 kOhm rppd chain. Cells are drawn on the kit's CoreSite (0.48 um by 3.78 um) by Python generators built on
PDKMaster, from hand-written SPICE schematics, and operate at 1.2 V from -40 C to 125 C on sg13_lv
devices. The datasheet (doc/datasheet.rst) lists the cells, their figures and the runs that made
them, and doc/design_review.rst holds the project's review table.

## Set-up

A fresh Debian machine of the project's kind (with the EDA tools, the IHP SG13G2 kit under
`PDK_ROOT` and the `signoff` command installed) is set up by two commands:

    apt-get install -y make patch git
    make venv

`make venv` creates `build/venv` with the pinned Python packages of `requirements.txt`
(PDKMaster, pdkmaster-io-klayout, c4m-pdk-ihpsg13g2, c4m-flexcell, matplotlib for the spread
plot, and pytest).

## Build and test

    make          # GDS, LEF, Liberty, Verilog and the spread plot, into build/
    make test     # unit tests, operating-point and arc checks, then signoff run signoff/mcml.toml

`make routed` places and routes the block of blocks/routed with OpenROAD-flow-scripts
($FLOW_HOME, platform ihp-sg13g2) into build/routed, which the sign-off's routed check reads.

`make op-corners` remakes, by hand, the datasheet's operating-point, footer, resistor-corner,
loop and wake-up rows that `make test` does not run, and `make mismatch` its mismatch study. Both
run every row and exit with status 1 while any row misses.

`.ci/run` installs what it uses and calls `make test`. Every built file goes to `build/`, which
is never committed. The committed LEF under `lef/`, the Liberty files under `lib/` and the
Verilog models under `cells/` are compared with the rebuilt ones by the sign-off. `make
update-lef` refreshes the LEF after a layout change, and `make update-lib` the Liberty files and
the path delays of the Verilog models after a change to a cell or to the characteriser.

The characteriser (`python -m mcml.characterise`, run by `make lib`) simulates the netlists that
`signoff extract` writes, with the kit's ngspice models, the fixture of each cell's sign-off
entry, ideal complementary input ramps between the MCML levels and capacitor loads. It writes one
Liberty file for each CI corner, typ_1p20V_25C and slow_1p08V_125C. Its thresholds are shares of
each pin's own swing, 50 % for delay and 20 % to 80 % for slew, an input's swing lying between its
stated levels and an output's between its settled levels before and after the edge. `make
check-arcs` compares five points of every table, every leakage state and every energy table with
ngspice's own measures. `python -m mcml.libcompare OLD NEW` lists how far every table entry of a
remade Liberty file moved, and `make test` prints the wall time of each of its steps.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`). It judges DRC, LVS,
abutment, extraction, LEF, originality, the routed block, the Liberty models and the
specification's rows. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
in `SIGNOFF OPEN` still has items on `signoff/pending`, each with its reason, and `.ci/run`
prints that list. `signoff/mcml.limits.toml` is the locked specification and is never edited here.

## Packages

Every package that the plan names is served. c4m-flexcell is installed, because
c4m-pdk-ihpsg13g2 depends on it, but the project does not import it: its standard-cell canvas
drew cells at the kit's 3.78 um height whose device Activ and gate poly ran over the tie rows and
failed the kit's DRC (Cnt, CntB, Gat.d, M1, pSD and LU.a rules), so the cell frame is drawn with
PDKMaster's own layouter instead.
