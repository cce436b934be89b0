# Shared checks for signoff/*.sh (sourced). Sets ROOT, CELL, MAGICRC, NETGEN_SETUP, KLAYOUT_DECK.
set -u
die() { echo "$(basename "$0"): $*" >&2; exit 2; }
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
[ $# -ge 1 ] && [ -n "$1" ] || die "usage: $(basename "$0") CELL"
CELL=$1
[[ "$CELL" =~ ^[A-Za-z0-9_]+$ ]] || die "bad cell name '$CELL'"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set (point it at the directory holding sky130A)"
MAGICRC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
KLAYOUT_DECK=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$MAGICRC" ] || die "PDK_ROOT=$PDK_ROOT has no sky130A Magic rc ($MAGICRC)"
PY=${PYTHON:-python3}
need() { command -v "$1" >/dev/null 2>&1 || die "$1 not found on PATH"; }
need_netlist() { [ -f "netlist/$CELL.spice" ] || die "netlist/$CELL.spice not found (no cell '$CELL')"; }
need_layout() { [ -f "build/layout/$CELL.mag" ] && [ -f "build/layout/$CELL.gds" ] \
    || die "build/layout/$CELL.{mag,gds} missing: run 'bash signoff/layout.sh $CELL' first"; }
magic_run() {  # magic_run SCRIPT LOG
    magic -dnull -noconsole -rcfile "$MAGICRC" "$1" >"$2" 2>&1 </dev/null
}
now() { date +%s.%N; }
