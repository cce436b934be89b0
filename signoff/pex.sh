#!/usr/bin/env bash
# signoff/pex.sh CELL: Magic R+C extraction of build/layout/CELL.mag -> build/pex/CELL.pex.spice,
# a subckt named CELL with the schematic's port order (checked here against netlist/CELL.spice),
# and its report build/signoff/CELL.pex.json: the provenance stamp of the .mag extracted and of the pex
# netlist written (ceripple/provenance.py; ceripple.provenance.pex_stale_reason reads it).
# The form (ceripple/forms.py, signoff/common.sh): in a form other than the design's (CERIPPLE_NETLIST_DIR)
# the layout, the pex netlist and the report are those of build/forms/<form>/ (layout, pex, signoff).
KIND=pex; REPORT_DIR=
source "$(dirname "$0")/common.sh"
OUTF=$ROOT/$PEX_DIR/$CELL.pex.spice
rm -f "$OUTF"
need magic; need "$PY"; need_netlist; need_layout; need_layout_of_form
mkdir -p "$PEX_DIR" "$REPORT_DIR"
JSON=$REPORT
STAMP=$REPORT_DIR/$CELL.pex.stamp.json
rm -f "$JSON" "$STAMP"
WORK=$ROOT/$PEX_DIR/ext_$CELL; rm -rf "$WORK"; mkdir -p "$WORK"
# the layout extracted, hashed before Magic reads it
MAG=$LAYOUT_DIR/$CELL.mag
stamp mag="$MAG" >"$STAMP" || { echo "pex.sh: $CELL: cannot stamp $MAG" >&2; exit 1; }
cp "$MAG" "$WORK/$CELL.mag"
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
magic_run "$WORK/pex.tcl" "$REPORT_DIR/$CELL.pex.log"
[ -s "$OUTF" ] || { echo "pex.sh: $CELL: extraction failed, see $REPORT_DIR/$CELL.pex.log" >&2; exit 1; }
"$PY" - "$CELL" "$OUTF" "$NETLIST_DIR/$CELL.spice" <<'PY' || { echo "pex.sh: $CELL: port order differs from the schematic, see $OUTF" >&2; exit 1; }
import re, sys
cell, f, schematic = sys.argv[1:]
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
sch = header(open(schematic).read())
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
d = {"cell": cell, "kind": "pex", "form": os.environ["REPORT_FORM"], "netlist_dir": os.environ["REPORT_NETLIST"], "errors": 0, "netlist": so["checked"]["pex"]["path"],
     "resistors": int(n_r), "capacitors": int(n_c), "seconds": round(float(t), 1), **st}
open(out + ".tmp", "w").write(json.dumps(d, indent=1) + "\n")
os.replace(out + ".tmp", out)
os.remove(s_in); os.remove(s_out)
PY
printf 'pex.sh: %s (%s form) ok (%.1f s, %s R, %s C) -> %s, %s\n' "$CELL" "$FORM" "$T" "$N_R" "$N_C" "$PEX_DIR/$CELL.pex.spice" "$JSON"
