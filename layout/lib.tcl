# Shared Magic driver for layout/<cell>.tcl: run from the repository root by signoff/layout.sh.
# 1. layout/gen.py devices  -> Tcl that draws each transistor and MiM unit with the kit generator in a scratch cell
# 2. layout/gen.py assemble -> Tcl that places (and flattens) them, draws routing, wells, rings, pins
# The schematic folder is $CERIPPLE_NETLIST_DIR (default netlist/), the output folder
# $CERIPPLE_LAYOUT_DIR (default build/layout); gen.py reads both and prints absolute paths.
proc ceripple_layout {cell} {
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set root [pwd]
    set f1 [exec $py layout/gen.py devices $cell]
    cd [file dirname $f1]
    if {[catch {source $f1} msg]} { cd $root; error "device generation: $msg" }
    cd $root
    set f2 [exec $py layout/gen.py assemble $cell]
    cd [file dirname $f2]
    if {[catch {source $f2} msg]} { cd $root; error "assembly: $msg" }
    set out [file dirname [file dirname $f2]]
    cd $root
    puts "layout: wrote $out/$cell.mag and $out/$cell.gds"
}
