# ----------------------------------------------------------------------------------------------
# dont_touch.tcl  keeps the resizer off every MCML instance and net
# ----------------------------------------------------------------------------------------------
# A kit buffer on one net of a pair breaks its swing, and Liberty gives mcml_buf_1 the function
# of a buffer that remove_buffers would take out. Every instance and net is kept as drawn.

# supplies
# The rails are joined first and stay free, because the PDN step connects nothing that is
# dont_touch.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# instances and nets
foreach instance [get_cells *] {
    set_dont_touch $instance
}
foreach net [get_nets *] {
    if {[get_full_name $net] ni {VDD VSS}} {
        set_dont_touch $net
    }
}
