#!/usr/bin/env bash
# signoff/lvs.sh CELL: Magic extraction (ext2spice, lvs style) of build/layout/CELL.mag, then netgen
# lvs with the kit setup against netlist/CELL.spice (parameters evaluated into a build/ copy)
# -> build/signoff/CELL.lvs.json. LVS_MAG / LVS_OUT override the layout / output folder (faults).
# The report carries the provenance stamp of the .mag and the schematic netlist (ceripple/provenance.py).
KIND=lvs; REPORT_DIR=${LVS_OUT:-build/signoff}
source "$(dirname "$0")/common.sh"
need magic; need netgen; need "$PY"; need_netlist
MAG=${LVS_MAG:-build/layout/$CELL.mag}
OUT=${LVS_OUT:-build/signoff}
[ -f "$MAG" ] || die "$MAG missing: run 'bash signoff/layout.sh $CELL' first"
[ -f "$NETGEN_SETUP" ] || die "PDK_ROOT=$PDK_ROOT has no netgen setup ($NETGEN_SETUP)"
mkdir -p "$OUT"
OUT=$(realpath "$OUT")
EXT=$OUT/ext_$CELL; rm -rf "$EXT"; mkdir -p "$EXT"
LAY=$OUT/$CELL.lvs_layout.spice
SCH=$OUT/$CELL.lvs_schematic.spice
REP=$OUT/$CELL.lvs_report.txt
JSON=$OUT/$CELL.lvs.json
STAMP=$OUT/$CELL.lvs.stamp.json
rm -f "$LAY" "$REP" "$JSON" "$REP.json" "$STAMP"
# what is compared, hashed before the tools read it: the layout and the schematic netlist
# (flatparams.py reads it from CERIPPLE_NETLIST_DIR when that is set)
SRC=${CERIPPLE_NETLIST_DIR:-netlist}/$CELL.spice
stamp mag="$MAG" schematic="$SRC" >"$STAMP" || { echo "lvs.sh: $CELL: cannot stamp $MAG / $SRC" >&2; exit 1; }
t0=$(now)
cp "$MAG" "$EXT/$CELL.mag"
cat >"$EXT/extract.tcl" <<TCL
cd $EXT
load $CELL -silent
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $LAY
quit -noprompt
TCL
magic_run "$EXT/extract.tcl" "$OUT/$CELL.lvs_extract.log"
[ -s "$LAY" ] || { echo "lvs.sh: $CELL: extraction failed, see $OUT/$CELL.lvs_extract.log" >&2; exit 1; }
"$PY" signoff/flatparams.py "$CELL" "$SCH" >/dev/null || { echo "lvs.sh: cannot evaluate netlist/$CELL.spice parameters" >&2; exit 1; }
t1=$(now)
netgen -batch lvs "$LAY $CELL" "$SCH $CELL" "$NETGEN_SETUP" "$REP" -json >"$OUT/$CELL.lvs_netgen.log" 2>&1 </dev/null
t2=$(now)
"$PY" - "$CELL" "$REP" "$JSON" "$(echo "$t1-$t0" | bc)" "$(echo "$t2-$t1" | bc)" "$STAMP" <<'PY' \
    || { echo "lvs.sh: $CELL: cannot write $JSON" >&2; exit 1; }
import json, os, re, sys
cell, rep, out, te, tn, stamp = sys.argv[1:]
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
json.dump({"cell": cell, "kind": "lvs", "errors": errors, "unique_match": unique,
           "property_errors": "Property errors were found" in text, "report": rep,
           "seconds": {"extract": round(float(te), 1), "netgen": round(float(tn), 1)}, **json.load(open(stamp))},
          open(out + ".tmp", "w"), indent=1)
os.replace(out + ".tmp", out)
os.remove(stamp)

PY
N=$(python3 -c "import json;print(json.load(open('$JSON'))['errors'])")
printf 'lvs.sh: %s errors=%s (extract %.1f s, netgen %.1f s) -> %s\n' "$CELL" "$N" "$(echo "$t1-$t0" | bc)" "$(echo "$t2-$t1" | bc)" "$JSON"
[ "$N" = 0 ] || { echo "lvs.sh: $CELL LVS failed, see $REP" >&2; exit 1; }
