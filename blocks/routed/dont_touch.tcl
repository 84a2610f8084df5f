# ----------------------------------------------------------------------------------------------
# dont_touch.tcl  keeps the resizer off every MCML instance and net
# ----------------------------------------------------------------------------------------------
# A kit buffer on one net of a pair breaks its swing, and Liberty gives mcml_buf_1 the function
# of a buffer that remove_buffers would take out. Every instance and net is kept as drawn.
foreach instance [get_cells *] {
    set_dont_touch $instance
}
foreach net [get_nets *] {
    set_dont_touch $net
}
