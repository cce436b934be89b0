#!/usr/bin/env bash
# signoff/pex.sh CELL: Magic extraction of build/layout/CELL.mag -> build/pex/CELL.pex.spice, the extracted
# view the benches simulate (VIEW=pex): every net's capacitance to substrate and its coupling to other nets
# (cthresh 0.01 fF), no resistance; and build/pex/CELL.rc.spice, the R+C extraction (extresist), kept for the
# nets' resistance. Why not simulate the R+C file: with coupling on, Magic 8.3's extresist writes each
# resistive net's whole capacitance again as node caps to substrate on top of the coupling caps, so every
# such net carries its capacitance twice (scbc: t2 4.37 pF against 2.25 pF, PH2 133 fF against 75 fF; the
# flying caps' plate-to-plate coupling, 2.06 pF each, became 2.1 pF to ground on each plate and ran the
# converter backwards, docs/cells/scbc.md). Without coupling extraction the plates' capacitance all goes to
# substrate instead (t2 0.45 pF against 0.12 pF shielded by the bottom plate). The report carries both files'
# counts. A subckt named CELL with the schematic's port order (checked here against netlist/CELL.spice),
# and its report build/signoff/CELL.pex.json: the provenance stamp of the .mag extracted and of the pex
# netlist written (ceripple/provenance.py; ceripple.provenance.pex_stale_reason reads it).
# The form (ceripple/forms.py, signoff/common.sh): in a form other than the design's (CERIPPLE_NETLIST_DIR)
# the layout, the pex netlist and the report are those of build/forms/<form>/ (layout, pex, signoff).
KIND=pex; REPORT_DIR=
source "$(dirname "$0")/common.sh"
OUTF=$ROOT/$PEX_DIR/$CELL.pex.spice
RCF=$ROOT/$PEX_DIR/$CELL.rc.spice
rm -f "$OUTF" "$RCF"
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
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0.01
ext2spice extresist off
ext2spice -o $OUTF
quit -noprompt
TCL
magic_run "$WORK/pex.tcl" "$REPORT_DIR/$CELL.pex.log"
[ -s "$OUTF" ] || { echo "pex.sh: $CELL: extraction failed, see $REPORT_DIR/$CELL.pex.log" >&2; exit 1; }
RCW=$WORK/rc; mkdir -p "$RCW"; cp "$MAG" "$RCW/$CELL.mag"
cat >"$RCW/rc.tcl" <<TCL
cd $RCW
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
ext2spice -o $RCF
quit -noprompt
TCL
magic_run "$RCW/rc.tcl" "$REPORT_DIR/$CELL.pex_rc.log"
[ -s "$RCF" ] || { echo "pex.sh: $CELL: R+C extraction failed, see $REPORT_DIR/$CELL.pex_rc.log" >&2; exit 1; }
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
N_R=$(grep -c '^R' "$RCF"); N_C=$(grep -c '^C' "$OUTF")
T=$(echo "$(now)-$t0" | bc)
stamp pex="$OUTF" >"$STAMP.out" || { echo "pex.sh: $CELL: cannot stamp $OUTF" >&2; exit 1; }
RC_NETLIST=${RCF#$ROOT/} "$PY" - "$CELL" "$JSON" "$STAMP" "$STAMP.out" "$N_R" "$N_C" "$T" <<'PY' || { echo "pex.sh: $CELL: cannot write $JSON" >&2; exit 1; }
import json, os, sys
cell, out, s_in, s_out, n_r, n_c, t = sys.argv[1:]
st, so = json.load(open(s_in)), json.load(open(s_out))
if so["sources_sha"] != st["sources_sha"]:
    sys.exit(f"pex.sh: {cell}: layout/ or netlist/ changed during the extraction")
st["checked"].update(so["checked"])
d = {"cell": cell, "kind": "pex", "form": os.environ["REPORT_FORM"], "netlist_dir": os.environ["REPORT_NETLIST"], "errors": 0, "netlist": so["checked"]["pex"]["path"],
     "capacitors": int(n_c), "rc_netlist": os.environ["RC_NETLIST"], "rc_resistors": int(n_r),
     "seconds": round(float(t), 1), **st}
open(out + ".tmp", "w").write(json.dumps(d, indent=1) + "\n")
os.replace(out + ".tmp", out)
os.remove(s_in); os.remove(s_out)
PY
printf 'pex.sh: %s (%s form) ok (%.1f s, %s C; R+C %s R) -> %s, %s, %s\n' "$CELL" "$FORM" "$T" "$N_C" "$N_R" "$PEX_DIR/$CELL.pex.spice" "$PEX_DIR/$CELL.rc.spice" "$JSON"
