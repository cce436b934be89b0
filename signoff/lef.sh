#!/usr/bin/env bash
# signoff/lef.sh CELL: the LEF abstract of the top cell, its hand-over view for placement and routing:
# Magic `lef write -hide` on build/layout/CELL.mag (the pins and one obstruction over the rest of the block)
# -> build/layout/CELL.lef, checked by ceripple/lef.py -> build/signoff/CELL.lef.json.
# Before writing, the macro's boundary is set to the drawn box of CELL.place.json ("bbox", the box the spec's
# area row uses; Magic's own bounding box of the geometry is smaller) with the property FIXED_BBOX, and each
# pin of the spec's pin table gets its class (DIRECTION) and use (USE) with Magic's `port` (ceripple/lef.py
# magic_setup). The report: {"cell", "kind": "lef", "form", "netlist_dir", "errors": the count of problems,
# "problems", "lef", "pins", "size", "seconds"} and the provenance stamp (ceripple/provenance.py) of the
# layout read (the .mag, its subcells' .mag, place.json; hashed before Magic reads them) and of the LEF
# written (checked "lef": a later change of the LEF makes the report stale). make lef copies the LEF to
# views/CELL.lef, the committed copy (ceripple/lef.py view_reason). Exit 1 on problems, 2 on bad input.
# The form (ceripple/forms.py, signoff/common.sh): in a form other than the design's (CERIPPLE_NETLIST_DIR)
# the layout and the report are those of build/forms/<form>/ (layout, signoff); CERIPPLE_LAYOUT_DIR names
# another layout folder (the LEF is written there) and LEF_OUT another report folder (used by the tests).
KIND=lef; REPORT_DIR=${LEF_OUT:-}
source "$(dirname "$0")/common.sh"
need magic; need "$PY"
MAG=$LAYOUT_DIR/$CELL.mag
PLACE=$LAYOUT_DIR/$CELL.place.json
LEF=$LAYOUT_DIR/$CELL.lef
rm -f "$LEF"
[ -f "$MAG" ] && [ -f "$PLACE" ] || die "$MAG / $PLACE missing: run '$(layout_hint)' first"
need_layout_of_form
# the Magic commands setting the boundary and the pins (the spec's pin table is the top cell's)
SETUP=$("$PY" -m ceripple.lef magic "$CELL" --place "$PLACE" 2>&1) || { SETUP=${SETUP#lef: }; die "${SETUP:-cannot read the pin table or $PLACE}"; }
mkdir -p "$REPORT_DIR"
STAMP=$REPORT_DIR/$CELL.lef.stamp.json
TCL=$REPORT_DIR/$CELL.lef.tcl
LOG=$REPORT_DIR/$CELL.lef.log
TMP=$LAYOUT_DIR/$CELL.tmp.lef
rm -f "$STAMP" "$STAMP.out" "$TMP"
# what is read, hashed before Magic reads it: the cell, the subcells it uses, its drawn box
SUBS=()
for s in $(sed -n 's/^use \([A-Za-z0-9_]*\) .*/\1/p' "$MAG" | sort -u); do
    [ -f "$LAYOUT_DIR/$s.mag" ] || die "$LAYOUT_DIR/$s.mag (a subcell of $CELL) missing: run '$(layout_hint)' first"
    SUBS+=("mag_$s=$LAYOUT_DIR/$s.mag")
done
stamp mag="$MAG" place="$PLACE" ${SUBS[@]+"${SUBS[@]}"} >"$STAMP" || { echo "lef.sh: $CELL: cannot stamp $MAG / $PLACE" >&2; exit 1; }
t0=$(now)
cat >"$TCL" <<TCL
path search [concat [list {$(realpath "$LAYOUT_DIR")}] [path search]]
load {$(realpath "$MAG")} -dereference
select top cell
$SETUP
lef write {$(realpath -m "$TMP")} -hide
puts "LEF_WRITTEN"
quit -noprompt
TCL
magic_run "$TCL" "$LOG"
T=$(echo "$(now)-$t0" | bc)
if ! grep -q '^LEF_WRITTEN' "$LOG" || [ ! -s "$TMP" ]; then
    rm -f "$TMP"; echo "lef.sh: $CELL: Magic wrote no LEF, see $LOG" >&2; exit 1
fi
MISSING=$(sed -n 's/^LEF_NOPORT //p' "$LOG" | paste -sd ' ')
[ -z "$MISSING" ] || echo "lef.sh: $CELL: no port label in the layout for the spec's pin(s) $MISSING" >&2
# the gates (ceripple/lef.py check): exit 0 clean, 1 problems (one a line), 2 a LEF it cannot read
PROBS=$REPORT_DIR/$CELL.lef.problems
"$PY" -m ceripple.lef check "$TMP" "$CELL" --place "$PLACE" >"$PROBS" 2>"$PROBS.err"
CRC=$?
if [ $CRC -gt 1 ]; then
    echo "lef.sh: $CELL: $(head -1 "$PROBS.err")" >&2; rm -f "$TMP" "$PROBS" "$PROBS.err"; exit 1
fi
mv "$TMP" "$LEF"
stamp lef="$LEF" >"$STAMP.out" || { echo "lef.sh: $CELL: cannot stamp $LEF" >&2; exit 1; }
"$PY" - "$CELL" "$REPORT" "$STAMP" "$STAMP.out" "$PROBS" "$T" <<'PY' || { echo "lef.sh: $CELL: cannot write $REPORT" >&2; exit 1; }
import json, os, sys
from ceripple import lef
cell, out, s_in, s_out, probs, t = sys.argv[1:]
st, so = json.load(open(s_in)), json.load(open(s_out))
if so["sources_sha"] != st["sources_sha"]:
    sys.exit(f"lef.sh: {cell}: layout/ or netlist/ changed while the LEF was written")
st["checked"].update(so["checked"])
problems = [l for l in open(probs).read().splitlines() if l.strip()]
m = lef.parse(open(so["checked"]["lef"]["path"]).read())
d = {"cell": cell, "kind": "lef", "form": os.environ["REPORT_FORM"], "netlist_dir": os.environ["REPORT_NETLIST"],
     "errors": len(problems), "problems": problems, "lef": so["checked"]["lef"]["path"], "pins": len(m["pins"]),
     "size": [f"{v:.3f}" for v in m["size"]] if m["size"] else None, "seconds": round(float(t), 1), **st}
open(out + ".tmp", "w").write(json.dumps(d, indent=1) + "\n")
os.replace(out + ".tmp", out)
os.remove(s_in); os.remove(s_out)
PY
N=$(grep -c . "$PROBS")
rm -f "$PROBS" "$PROBS.err"
printf 'lef.sh: %s (%s form) %s problem(s) (%.1f s) -> %s, %s\n' "$CELL" "$FORM" "$N" "$T" "$LEF" "$REPORT"
if [ "$N" -ne 0 ]; then echo "lef.sh: $CELL: the LEF has $N problem(s), see $REPORT" >&2; exit 1; fi
