#!/usr/bin/env bash
# signoff/lvs.sh CELL: the GDS (build/layout/CELL.gds) read back into Magic (gds read, load CELL, the
# schematic's ports made from their labels, extract, ext2spice lvs), then netgen lvs with the kit setup
# against netlist/CELL.spice (parameters evaluated into a copy) -> build/signoff/CELL.lvs.json.
# The form (ceripple/forms.py, signoff/common.sh): CERIPPLE_NETLIST_DIR / CERIPPLE_LAYOUT_DIR read another
# netlist / layout folder; a form's report goes to build/forms/<form>/signoff and names its form.
# LVS_GDS / LVS_OUT override the GDS compared / the output folder (planted faults).
# LVS_EXTRACTED names a layout netlist an earlier run of this script extracted (its CELL.lvs_layout.spice):
# no GDS is read or extracted, netgen compares that netlist with the schematic of the netlist folder in use
# (the schematic damage of ceripple/lvsdamage.py: the layout stays the one drawn from the undamaged netlist,
# which its caller checks). The report stamps that file as "extracted" in place of the GDS.
# The report carries the provenance stamp of the GDS, the schematic and params.spice (ceripple/provenance.py).
KIND=lvs; REPORT_DIR=${LVS_OUT:-}
source "$(dirname "$0")/common.sh"
[ -z "${LVS_MAG:-}" ] || die "LVS reads the GDS: set LVS_GDS (not LVS_MAG)"
need magic; need netgen; need "$PY"; need_netlist
GDS=${LVS_GDS:-$LAYOUT_DIR/$CELL.gds}
OUT=$REPORT_DIR
EXTRACTED=${LVS_EXTRACTED:-}
if [ -n "$EXTRACTED" ]; then
    [ -z "${LVS_GDS:-}" ] || die "LVS_EXTRACTED and LVS_GDS both set: one layout only"
    [ -s "$EXTRACTED" ] || die "$EXTRACTED (LVS_EXTRACTED) missing or empty"
    [ "$(realpath "$EXTRACTED")" != "$(realpath -m "$OUT/$CELL.lvs_layout.spice")" ] \
        || die "LVS_EXTRACTED is the layout netlist this run would write: give another LVS_OUT"
else
    [ -f "$GDS" ] || die "$GDS missing: run '$(layout_hint)' first"
fi
[ -f "$NETGEN_SETUP" ] || die "PDK_ROOT=$PDK_ROOT has no netgen setup ($NETGEN_SETUP)"
# a hierarchical schematic (the top: cells each in its own netlist/<cell>.spice) is checked cell by
# cell, and the top's place.json against the folder (signoff/flatparams.py check-layout)
SUBS=$("$PY" -c 'import sys; sys.path.insert(0, "signoff"); from flatparams import instanced_cells; from pathlib import Path
nd = Path(sys.argv[1]); print(" ".join(instanced_cells((nd / (sys.argv[2] + ".spice")).read_text(), nd)))' "$NETLIST_DIR" "$CELL") \
    || die "cannot read $NETLIST_DIR/$CELL.spice"
[ -n "$EXTRACTED" ] || need_layout_of_form
mkdir -p "$OUT"
OUT=$(realpath "$OUT")
EXT=$OUT/ext_$CELL; rm -rf "$EXT"; mkdir -p "$EXT"
LAY=$OUT/$CELL.lvs_layout.spice
SCH=$OUT/$CELL.lvs_schematic.spice
REP=$OUT/$CELL.lvs_report.txt
JSON=$OUT/$CELL.lvs.json
STAMP=$OUT/$CELL.lvs.stamp.json
rm -f "$LAY" "$SCH" "$REP" "$JSON" "${REP%.txt}.json" "$STAMP"
# what is compared, hashed before the tools read it: the GDS, the schematic netlist and its parameters
# (flatparams.py reads them from CERIPPLE_NETLIST_DIR when that is set)
SRC=$NETLIST_DIR/$CELL.spice
if [ -n "$EXTRACTED" ]; then LAYOUT_ARG="extracted=$EXTRACTED"; else LAYOUT_ARG="gds=$GDS"; fi
stamp "$LAYOUT_ARG" schematic="$SRC" params="$NETLIST_DIR/params.spice" >"$STAMP" \
    || { echo "lvs.sh: $CELL: cannot stamp ${LAYOUT_ARG#*=} / $SRC" >&2; exit 1; }
t0=$(now)
"$PY" signoff/flatparams.py "$CELL" "$SCH" >/dev/null || { echo "lvs.sh: cannot evaluate $SRC parameters" >&2; exit 1; }
# the schematic's ports, in its order: the GDS carries them as text labels, made ports again here
# (for a hierarchical cell also each instanced cell's, so the extraction connects the instances by them)
ports_of() { "$PY" - "$SCH" "$1" <<'PY'
import re, sys
lines, cur = [], None
for raw in open(sys.argv[1]).read().splitlines():
    if raw.startswith("+") and lines:
        lines[-1] += " " + raw[1:]
    else:
        lines.append(raw)
for l in lines:
    t = l.split()
    if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == sys.argv[2]:
        print(" ".join(p for p in t[2:] if "=" not in p))
        break
else:
    sys.exit(1)
PY
}
PORTS=$(ports_of "$CELL") || { echo "lvs.sh: $CELL: no .subckt $CELL in $SCH" >&2; exit 1; }
SUBPORTS=""
for s in $SUBS; do
    sp=$(ports_of "$s") || { echo "lvs.sh: $CELL: no .subckt $s in $SCH" >&2; exit 1; }
    SUBPORTS+="{$s {$sp}} "
done
if [ -n "$EXTRACTED" ]; then
    cp "$EXTRACTED" "$LAY" || { echo "lvs.sh: $CELL: cannot copy $EXTRACTED" >&2; exit 1; }
else
# the GDS is read into an empty folder: no .mag of the cell can stand in for it
cat >"$EXT/extract.tcl" <<TCL
cd $EXT
drc off
gds read $(realpath "$GDS")
if {[lsearch -exact [cellname list allcells] $CELL] < 0} { puts "LVS_NO_CELL $CELL"; quit -noprompt }
foreach sc {$SUBPORTS} {
    load [lindex \$sc 0]
    select top cell
    set i 1
    foreach p [lindex \$sc 1] {
        select clear
        box values -999999 -999999 -999998 -999998
        set off [box values]
        if {[catch {findlabel \$p}] || [box values] eq \$off} { puts "LVS_NO_PORT [lindex \$sc 0]/\$p"; quit -noprompt }
        port make \$i
        incr i
    }
}
load $CELL
select top cell
set i 1
foreach p {$PORTS} {
    select clear
    # findlabel leaves the box where it was when no label has the name: start from a spot off the layout
    box values -999999 -999999 -999998 -999998
    set off [box values]
    if {[catch {findlabel \$p}] || [box values] eq \$off} { puts "LVS_NO_PORT \$p"; quit -noprompt }
    port make \$i
    incr i
}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $LAY
quit -noprompt
TCL
magic_run "$EXT/extract.tcl" "$OUT/$CELL.lvs_extract.log"
if grep -q '^LVS_NO_CELL' "$OUT/$CELL.lvs_extract.log"; then
    echo "lvs.sh: $CELL: $GDS holds no cell $CELL" >&2; exit 1
fi
if grep -q '^LVS_NO_PORT' "$OUT/$CELL.lvs_extract.log"; then
    echo "lvs.sh: $CELL: port label(s) $(sed -n 's/^LVS_NO_PORT //p' "$OUT/$CELL.lvs_extract.log" | tr '\n' ' ')missing in $GDS" >&2; exit 1
fi
[ -s "$LAY" ] || { echo "lvs.sh: $CELL: extraction failed, see $OUT/$CELL.lvs_extract.log" >&2; exit 1; }
fi
t1=$(now)
netgen -batch lvs "$LAY $CELL" "$SCH $CELL" "$NETGEN_SETUP" "$REP" -json >"$OUT/$CELL.lvs_netgen.log" 2>&1 </dev/null
t2=$(now)
"$PY" - "$CELL" "$REP" "$JSON" "$(echo "$t1-$t0" | bc)" "$(echo "$t2-$t1" | bc)" "$STAMP" "$LAY" <<'PY' \
    || { echo "lvs.sh: $CELL: cannot write $JSON" >&2; exit 1; }
import hashlib, json, os, re, sys
cell, rep, out, te, tn, stamp, lay = sys.argv[1:]
try:
    text = open(rep).read()
except OSError:
    text = ""
errors = 0
unique = bool(re.search(r"Circuits match uniquely\.", text)) and "Netlists do not match" not in text
# netgen's machine-readable result: count device/net mismatches and property errors
try:
    d = json.load(open(rep.rsplit(".", 1)[0] + ".json"))
    top = d[-1] if isinstance(d, list) else d
    for key in ("badnets", "badelements"):
        errors += len(top.get(key, []) or [])
    errors += len(top.get("properties", []) or [])
    for k in ("devices", "nets"):
        v = top.get(k)
        if isinstance(v, list) and len(v) == 2 and v[0] != v[1]:
            errors += abs(v[0] - v[1])
except Exception:
    pass
if re.search(r"with property errors|Property errors were found|has no matching element|There were property errors", text):
    errors = max(errors, 1)
if not unique:
    errors = max(errors, 1)
json.dump({"cell": cell, "kind": "lvs", "form": os.environ["REPORT_FORM"], "netlist_dir": os.environ["REPORT_NETLIST"],
           "errors": errors, "unique_match": unique,
           "property_errors": "Property errors were found" in text, "report": rep,
           # the layout netlist netgen read (extracted here, or LVS_EXTRACTED's copy): what a later
           # comparison with a damaged schematic may reuse (ceripple/lvsdamage.py checks this sha)
           "layout_netlist": {"path": lay, "sha": hashlib.sha256(open(lay, "rb").read()).hexdigest()},
           "seconds": {"extract": round(float(te), 1), "netgen": round(float(tn), 1)}, **json.load(open(stamp))},
          open(out + ".tmp", "w"), indent=1)
os.replace(out + ".tmp", out)
os.remove(stamp)

PY
N=$("$PY" -c "import json,sys;print(json.load(open(sys.argv[1]))['errors'])" "$JSON")
printf 'lvs.sh: %s (%s form) errors=%s (gds read + extract %.1f s, netgen %.1f s) -> %s\n' "$CELL" "$FORM" "$N" "$(echo "$t1-$t0" | bc)" "$(echo "$t2-$t1" | bc)" "$JSON"
[ "$N" = 0 ] || { echo "lvs.sh: $CELL LVS failed, see $REP" >&2; exit 1; }
