# Shared checks for signoff/*.sh (sourced). Sets ROOT, CELL, PDK, MAGICRC, NETGEN_SETUP, KLAYOUT_DECK
# (and REPORT, removed here, when the script set KIND).
set -u
die() { echo "$(basename "$0"): $*" >&2; exit 2; }
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
[ $# -ge 1 ] && [ -n "$1" ] || die "usage: $(basename "$0") CELL"
CELL=$1
[[ "$CELL" =~ ^[A-Za-z0-9_]+$ ]] || die "bad cell name '$CELL'"
# the calling script's report (KIND and REPORT_DIR set before sourcing) goes first, so that a script
# that stops anywhere below leaves no report behind
if [ -n "${KIND:-}" ]; then REPORT=${REPORT_DIR:-build/signoff}/$CELL.$KIND.json; rm -f "$REPORT"; fi
PY=${PYTHON:-python3}
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set (point it at the directory holding the kit the specification names)"
# the kit is the one the specification names (top-level pdk:); CERIPPLE_SPEC points at another spec file
SPEC=${CERIPPLE_SPEC:-$ROOT/spec/ceripple.yaml}
[ -f "$SPEC" ] || die "specification $SPEC not found"
PDK=$("$PY" -c 'import sys, yaml; d = yaml.safe_load(open(sys.argv[1])); print(d.get("pdk") or "" if isinstance(d, dict) else "")' "$SPEC" 2>/dev/null) \
    || die "cannot read pdk: from $SPEC (python3 with PyYAML needed)"
[ -n "$PDK" ] || die "$SPEC names no kit (top-level pdk:)"
[[ "$PDK" =~ ^[A-Za-z0-9_.-]+$ ]] && [ -d "$PDK_ROOT/$PDK" ] \
    || die "kit '$PDK' named by $SPEC (pdk:) is not installed under PDK_ROOT=$PDK_ROOT"
MAGICRC=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
NETGEN_SETUP=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl
KLAYOUT_DECK=$PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc
[ -f "$MAGICRC" ] || die "PDK_ROOT=$PDK_ROOT has no $PDK Magic rc ($MAGICRC)"
need() { command -v "$1" >/dev/null 2>&1 || die "$1 not found on PATH"; }
need_netlist() { [ -f "netlist/$CELL.spice" ] || die "netlist/$CELL.spice not found (no cell '$CELL')"; }
need_layout() { [ -f "build/layout/$CELL.mag" ] && [ -f "build/layout/$CELL.gds" ] \
    || die "build/layout/$CELL.{mag,gds} missing: run 'bash signoff/layout.sh $CELL' first"; }
magic_run() {  # magic_run SCRIPT LOG
    magic -dnull -noconsole -rcfile "$MAGICRC" "$1" >"$2" 2>&1 </dev/null
}
now() { date +%s.%N; }
stamp() {  # stamp name=path ...: the report's provenance fields as JSON (ceripple/provenance.py)
    "$PY" -m ceripple.provenance stamp "$CELL" "$@"
}
