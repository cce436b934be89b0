#!/usr/bin/env bash
# signoff/layout.sh CELL: run layout/CELL.tcl in Magic -> build/layout/CELL.mag and .gds
source "$(dirname "$0")/common.sh"
need magic; need "$PY"; need_netlist
[ -f "layout/$CELL.tcl" ] || die "layout/$CELL.tcl not found (no layout script for '$CELL')"
mkdir -p build/layout build/signoff
rm -f "build/layout/$CELL.mag" "build/layout/$CELL.gds"
LOG=build/signoff/$CELL.layout.log
t0=$(now)
magic -dnull -noconsole -rcfile "$MAGICRC" "layout/$CELL.tcl" >"$LOG" 2>&1 </dev/null
rc=$?
if [ $rc -ne 0 ] || [ ! -s "build/layout/$CELL.gds" ] || ! grep -q '^layout: wrote' "$LOG"; then
    echo "layout.sh: $CELL layout failed, see $LOG" >&2; exit 1
fi
printf 'layout.sh: %s ok (%.1f s) -> build/layout/%s.gds\n' "$CELL" "$(echo "$(now) - $t0" | bc)" "$CELL"
