# comparator layout: devices, sizes and connectivity all come from netlist/comparator.spice
source layout/lib.tcl
if {[catch {ceripple_layout comparator} msg]} { puts stderr "layout: $msg"; exit 1 }
quit -noprompt
