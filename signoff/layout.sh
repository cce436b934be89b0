#!/usr/bin/env bash
# signoff/layout.sh CELL: run layout/CELL.tcl in Magic -> CELL.mag, CELL.gds, CELL.place.json (and the
# kit generator's scratch cells in tmp/) in the layout folder: $CERIPPLE_LAYOUT_DIR, else the form's
# (build/layout for the design; signoff/common.sh). The schematic is read from $CERIPPLE_NETLIST_DIR
# (default netlist/). Relative folders are taken from the repository root.
source "$(dirname "$0")/common.sh"
need magic; need "$PY"; need_netlist
[ -f "layout/$CELL.tcl" ] || die "layout/$CELL.tcl not found (no layout script for '$CELL')"
# the generator (layout/geom.py) reads both folders from the environment, as absolute paths
export CERIPPLE_NETLIST_DIR=$(realpath -m "$NETLIST_DIR") CERIPPLE_LAYOUT_DIR=$(realpath -m "$LAYOUT_DIR")
OUTD=$CERIPPLE_LAYOUT_DIR
mkdir -p "$OUTD/tmp" || die "cannot create $OUTD"
rm -f "$OUTD/$CELL.mag" "$OUTD/$CELL.gds" "$OUTD/$CELL.place.json"
LOG=$OUTD/$CELL.layout.log
t0=$(now)
magic -dnull -noconsole -rcfile "$MAGICRC" "layout/$CELL.tcl" >"$LOG" 2>&1 </dev/null
rc=$?
if [ $rc -ne 0 ] || [ ! -s "$OUTD/$CELL.gds" ] || [ ! -s "$OUTD/$CELL.place.json" ] || ! grep -q '^layout: wrote' "$LOG"; then
    echo "layout.sh: $CELL layout failed, see $LOG" >&2; exit 1
fi
printf 'layout.sh: %s ok (%.1f s) -> %s/%s.gds\n' "$CELL" "$(echo "$(now) - $t0" | bc)" "$OUTD" "$CELL"
