# ceripple (the whole block) layout: the cells of netlist/ceripple.spice ($CERIPPLE_NETLIST_DIR when
# set) as subcells from the same layout folder (each laid out first when missing or of another form),
# routed and ringed by layout/top.py; writes ceripple.mag / .gds / .place.json to $CERIPPLE_LAYOUT_DIR.
set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set root [pwd]
if {[catch {
    puts [exec $py layout/top.py cells]
    set f [exec $py layout/top.py assemble]
    source $f
    cd $root
    puts "layout: wrote [file dirname [file dirname $f]]/ceripple.mag and ceripple.gds"
} msg]} { cd $root; puts stderr "layout: $msg"; exit 1 }
quit -noprompt
