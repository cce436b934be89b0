#!/usr/bin/env bash
# signoff/drc.sh CELL: Magic drc(full) on build/layout/CELL.mag + KLayout kit deck (FEOL, BEOL,
# offgrid; no density) on build/layout/CELL.gds -> build/signoff/CELL.drc.json
# The form (ceripple/forms.py, signoff/common.sh): CERIPPLE_NETLIST_DIR / CERIPPLE_LAYOUT_DIR name another
# netlist / layout folder; a form's report goes to build/forms/<form>/signoff and names its form.
# DRC_MAG / DRC_GDS override the layout files checked (used by the planted-fault tests), DRC_OUT the
# output folder. The report carries the provenance stamp of the files checked (ceripple/provenance.py).
KIND=drc; REPORT_DIR=${DRC_OUT:-}
source "$(dirname "$0")/common.sh"
need magic; need klayout; need "$PY"
MAG=${DRC_MAG:-$LAYOUT_DIR/$CELL.mag}
GDS=${DRC_GDS:-$LAYOUT_DIR/$CELL.gds}
OUT=$REPORT_DIR
[ -f "$MAG" ] && [ -f "$GDS" ] || die "$MAG / $GDS missing: run '$(layout_hint)' first"
[ -f "$KLAYOUT_DECK" ] || die "PDK_ROOT=$PDK_ROOT has no KLayout deck ($KLAYOUT_DECK)"
need_layout_of_form
mkdir -p "$OUT"
MREP=$OUT/$CELL.magic_drc.txt
KREP=$OUT/$CELL.klayout_drc.lyrdb
JSON=$OUT/$CELL.drc.json
rm -f "$MREP" "$KREP" "$JSON" "$OUT/$CELL.drc.stamp.json"
# what is checked, hashed before the tools read it (a file changed meanwhile makes the report stale)
STAMP=$OUT/$CELL.drc.stamp.json
stamp mag="$MAG" gds="$GDS" >"$STAMP" || { echo "drc.sh: $CELL: cannot stamp $MAG / $GDS" >&2; exit 1; }
t0=$(now)
TCL=$OUT/$CELL.drc.tcl
cat >"$TCL" <<TCL
gds readonly true
load $(realpath "$MAG") -dereference
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n [drc list count total]
set f [open $MREP w]
puts \$f "magic drc(full) errors: \$n"
foreach {why boxes} [drc listall why] { foreach b \$boxes { puts \$f "\$why :: \$b" } }
close \$f
puts "MAGIC_DRC_COUNT \$n"
quit -noprompt
TCL
magic_run "$TCL" "$OUT/$CELL.magic_drc.log"
MN=$(sed -n 's/^MAGIC_DRC_COUNT \([0-9]*\).*/\1/p' "$OUT/$CELL.magic_drc.log" | tail -1)
t1=$(now)
klayout -b -r "$KLAYOUT_DECK" -rd input="$(realpath "$GDS")" -rd top_cell="$CELL" -rd report="$(realpath -m "$KREP")" \
    -rd feol=true -rd beol=true -rd offgrid=true -rd thr="$(nproc)" >"$OUT/$CELL.klayout_drc.log" 2>&1
KRC=$?
t2=$(now)
KN=$("$PY" - "$KREP" <<'PY'
import sys, xml.etree.ElementTree as ET
try:
    print(sum(1 for _ in ET.parse(sys.argv[1]).getroot().iter("item")))
except Exception:
    print("")
PY
)
if [ -z "$MN" ] || [ -z "$KN" ] || [ $KRC -ne 0 ]; then
    echo "drc.sh: $CELL: a DRC tool did not finish (magic='$MN' klayout rc=$KRC), see $OUT/$CELL.*_drc.log" >&2
    exit 1
fi
"$PY" - "$CELL" "$MN" "$KN" "$MREP" "$KREP" "$JSON" "$(echo "$t1-$t0" | bc)" "$(echo "$t2-$t1" | bc)" "$STAMP" <<'PY' \
    || { echo "drc.sh: $CELL: cannot write $JSON" >&2; exit 1; }
import json, os, sys
cell, mn, kn, mrep, krep, out, tm, tk, stamp = sys.argv[1:]
d = {"cell": cell, "kind": "drc", "form": os.environ["REPORT_FORM"], "netlist_dir": os.environ["REPORT_NETLIST"], "errors": int(mn) + int(kn), "magic": int(mn), "klayout": int(kn),
     "report": mrep, "klayout_report": krep, "seconds": {"magic": round(float(tm), 1), "klayout": round(float(tk), 1)},
     **json.load(open(stamp))}
open(out + ".tmp", "w").write(json.dumps(d, indent=1) + "\n")
os.replace(out + ".tmp", out)
os.remove(stamp)
PY
printf 'drc.sh: %s (%s form) magic=%s klayout=%s (magic %.1f s, klayout %.1f s) -> %s\n' "$CELL" "$FORM" "$MN" "$KN" "$(echo "$t1-$t0" | bc)" "$(echo "$t2-$t1" | bc)" "$JSON"
if [ $((MN + KN)) -ne 0 ]; then echo "drc.sh: $CELL has DRC errors, see $MREP and $KREP" >&2; exit 1; fi
