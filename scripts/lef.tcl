# ----------------------------------------------------------------------------------------------
# lef.tcl  writes a cell's LEF abstract from its GDS with Magic
# ----------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     scripts/lef.tcl CELL GDS OUTDIR WIDTH HEIGHT PINSPEC
# PINSPEC holds "NAME DIRECTION USE" triples, in port order.

set cell    [lindex $argv end-5]
set gds     [lindex $argv end-4]
set outdir  [lindex $argv end-3]
set width   [lindex $argv end-2]
set height  [lindex $argv end-1]
set pinspec [lindex $argv end]

# read
gds readonly true
gds rescale false
gds read $gds
load $cell
select top cell

# ports, in the schematic's order
set index 1
foreach {name direction use} $pinspec {
    set found [port $name index]
    if {$found eq ""} {
        puts stderr "lef.tcl: no label for port $name in $cell"
        exit 2
    }
    port $name index $index
    port $name class $direction
    port $name use $use
    if {$use eq "power" || $use eq "ground"} {
        port $name shape abutment
    }
    incr index
}

# abstract
property LEFclass CORE
property LEFsite CoreSite
property LEFsymmetry "X Y"
box 0um 0um ${width}um ${height}um
property FIXED_BBOX [box values]
cd $outdir
lef write $cell
quit -noprompt
