# monitor layout: devices, sizes and connectivity all come from netlist/monitor.spice
source layout/lib.tcl
if {[catch {ceripple_layout monitor} msg]} { puts stderr "layout: $msg"; exit 1 }
quit -noprompt
