# scbc layout: devices, sizes (CF_M flying-cap units, switch widths) and connectivity all come from
# netlist/scbc.spice and netlist/params.spice ($CERIPPLE_NETLIST_DIR when set: the small CI form)
source layout/lib.tcl
if {[catch {ceripple_layout scbc} msg]} { puts stderr "layout: $msg"; exit 1 }
quit -noprompt
