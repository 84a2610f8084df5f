# ----------------------------------------------------------------------------------------------
# strap_keepout.tcl  placement blockages under the vertical power straps
# ----------------------------------------------------------------------------------------------
# The platform's grid joins each TopMetal1 strap to the Metal1 rails through a via stack whose
# Metal2 pads lie on the rails. The VDD shield of mcml_xor2_1 runs on Metal2 0.105 um inside
# the cell's VDD edge, so a pad beside it leaves a Metal2 gap or a wide merged shape too close
# to Y_N. No cell is placed under a strap. The bias cell is wider than the space between two
# straps, so it is placed first, by hand, and fixed.

set block [ord::get_db_block]

# bias cell, top row
set bias [$block findInst bias]
$bias setOrient MX
$bias setLocation [expr {int(62.88 * 1000)}] [expr {int(79.38 * 1000)}]
$bias setPlacementStatus FIRM
set box_bias [$bias getBBox]

set core  [$block getCoreArea]
set layer [[[ord::get_db] getTech] findLayer TopMetal1]

foreach net_name {VDD VSS} {
    set net [$block findNet $net_name]
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {[$box getTechLayer] ne $layer || [$box getDX] >= [$box getDY]} {
                continue
            }
            set left  [$box xMin]
            set right [$box xMax]
            if {$right <= [$core xMin] || $left >= [$core xMax]} {
                continue
            }
            # around the bias cell where a strap crosses it
            if {$right > [$box_bias xMin] && $left < [$box_bias xMax]} {
                odb::dbBlockage_create $block $left [$core yMin] $right [$box_bias yMin]
                odb::dbBlockage_create $block $left [$box_bias yMax] $right [$core yMax]
            } else {
                odb::dbBlockage_create $block $left [$core yMin] $right [$core yMax]
            }
            puts "strap_keepout: no cell from [expr {$left / 1000.0}] um to\
                  [expr {$right / 1000.0}] um"
        }
    }
}
