# coldstart layout: devices, sizes and connectivity all come from
# netlist/coldstart.spice ($CERIPPLE_NETLIST_DIR/coldstart.spice when set)
source layout/lib.tcl
if {[catch {ceripple_layout coldstart} msg]} { puts stderr "layout: $msg"; exit 1 }
quit -noprompt
