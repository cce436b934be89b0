#!/usr/bin/env bash
# signoff/pex.sh CELL: Magic R+C extraction of build/layout/CELL.mag -> build/pex/CELL.pex.spice,
# a subckt named CELL with the schematic's port order (checked here against netlist/CELL.spice).
source "$(dirname "$0")/common.sh"
need magic; need "$PY"; need_netlist; need_layout
mkdir -p build/pex build/signoff
OUTF=$ROOT/build/pex/$CELL.pex.spice
WORK=$ROOT/build/pex/ext_$CELL; rm -rf "$WORK"; mkdir -p "$WORK"
cp "build/layout/$CELL.mag" "$WORK/$CELL.mag"
rm -f "$OUTF"
t0=$(now)
cat >"$WORK/pex.tcl" <<TCL
cd $WORK
load $CELL -silent
select top cell
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0.01
ext2spice extresist on
ext2spice -o $OUTF
quit -noprompt
TCL
magic_run "$WORK/pex.tcl" "build/signoff/$CELL.pex.log"
[ -s "$OUTF" ] || { echo "pex.sh: $CELL: extraction failed, see build/signoff/$CELL.pex.log" >&2; exit 1; }
"$PY" - "$CELL" "$OUTF" <<'PY' || { echo "pex.sh: $CELL: port order differs from the schematic, see $OUTF" >&2; exit 1; }
import re, sys
cell, f = sys.argv[1:]
def header(text):
    lines, out = text.splitlines(), None
    for i, l in enumerate(lines):
        if re.match(rf"\.subckt\s+{cell}\b", l, re.I):
            out = l.split()[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                out += lines[j][1:].split(); j += 1
            return [t for t in out if "=" not in t]
lay = header(open(f).read())
sch = header(open(f"netlist/{cell}.spice").read())
if lay != sch:
    print(f"layout ports {lay} != schematic {sch}", file=sys.stderr); sys.exit(1)
PY
N_R=$(grep -c '^R' "$OUTF"); N_C=$(grep -c '^C' "$OUTF")
printf 'pex.sh: %s ok (%.1f s, %s R, %s C) -> %s\n' "$CELL" "$(echo "$(now)-$t0" | bc)" "$N_R" "$N_C" "build/pex/$CELL.pex.spice"
