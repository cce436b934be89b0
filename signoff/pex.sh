#!/usr/bin/env bash
# signoff/pex.sh CELL: Magic R+C extraction of build/layout/CELL.mag -> build/pex/CELL.pex.spice,
# a subckt named CELL with the schematic's port order (checked here against netlist/CELL.spice),
# and its report build/signoff/CELL.pex.json: the provenance stamp of the .mag extracted and of the pex
# netlist written (ceripple/provenance.py; ceripple.provenance.pex_stale_reason reads it).
KIND=pex; REPORT_DIR=build/signoff
source "$(dirname "$0")/common.sh"
OUTF=$ROOT/build/pex/$CELL.pex.spice
rm -f "$OUTF"
need magic; need "$PY"; need_netlist; need_layout
mkdir -p build/pex build/signoff
JSON=build/signoff/$CELL.pex.json
STAMP=build/signoff/$CELL.pex.stamp.json
rm -f "$JSON" "$STAMP"
WORK=$ROOT/build/pex/ext_$CELL; rm -rf "$WORK"; mkdir -p "$WORK"
# the layout extracted, hashed before Magic reads it
stamp mag="build/layout/$CELL.mag" >"$STAMP" || { echo "pex.sh: $CELL: cannot stamp build/layout/$CELL.mag" >&2; exit 1; }
cp "build/layout/$CELL.mag" "$WORK/$CELL.mag"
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
T=$(echo "$(now)-$t0" | bc)
stamp pex="$OUTF" >"$STAMP.out" || { echo "pex.sh: $CELL: cannot stamp $OUTF" >&2; exit 1; }
"$PY" - "$CELL" "$JSON" "$STAMP" "$STAMP.out" "$N_R" "$N_C" "$T" <<'PY' || { echo "pex.sh: $CELL: cannot write $JSON" >&2; exit 1; }
import json, os, sys
cell, out, s_in, s_out, n_r, n_c, t = sys.argv[1:]
st, so = json.load(open(s_in)), json.load(open(s_out))
if so["sources_sha"] != st["sources_sha"]:
    sys.exit(f"pex.sh: {cell}: layout/ or netlist/ changed during the extraction")
st["checked"].update(so["checked"])
d = {"cell": cell, "kind": "pex", "errors": 0, "netlist": so["checked"]["pex"]["path"],
     "resistors": int(n_r), "capacitors": int(n_c), "seconds": round(float(t), 1), **st}
open(out + ".tmp", "w").write(json.dumps(d, indent=1) + "\n")
os.replace(out + ".tmp", out)
os.remove(s_in); os.remove(s_out)
PY
printf 'pex.sh: %s ok (%.1f s, %s R, %s C) -> %s, %s\n' "$CELL" "$T" "$N_R" "$N_C" "build/pex/$CELL.pex.spice" "$JSON"
