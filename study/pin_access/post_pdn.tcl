# Probe hook after the power grid

# Freeze the netlist only here, because global_connect skips the supply pins of a dont_touch instance (ODB-0383)
set probe_dir [file dirname [info script]]
source [file join $probe_dir cut_rows.tcl]
source [file join $probe_dir dont_touch.tcl]
