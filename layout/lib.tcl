# Shared Magic driver for layout/<cell>.tcl: run from the repository root by signoff/layout.sh.
# 1. layout/gen.py devices  -> Tcl that draws each transistor with the kit generator in a scratch cell
# 2. layout/gen.py assemble -> Tcl that places (and flattens) them, draws routing, wells, rings, pins
proc ceripple_layout {cell} {
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set root [pwd]
    file mkdir build/layout/tmp
    set f1 [exec $py layout/gen.py devices $cell]
    cd build/layout/tmp
    if {[catch {source $f1} msg]} { cd $root; error "device generation: $msg" }
    cd $root
    set f2 [exec $py layout/gen.py assemble $cell]
    cd build/layout/tmp
    if {[catch {source $f2} msg]} { cd $root; error "assembly: $msg" }
    cd $root
    puts "layout: wrote build/layout/$cell.mag and build/layout/$cell.gds"
}
