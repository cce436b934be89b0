# Shared checks for signoff/*.sh (sourced). Sets ROOT, CELL, PDK, MAGICRC, NETGEN_SETUP, KLAYOUT_DECK,
# the form (FORM, NETLIST_DIR, LAYOUT_DIR, SIGNOFF_DIR, PEX_DIR; ceripple/forms.py) and, when the script
# set KIND, REPORT (removed here; REPORT_DIR overrides its folder).
set -u
die() { echo "$(basename "$0"): $*" >&2; exit 2; }
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
[ $# -ge 1 ] && [ -n "$1" ] || die "usage: $(basename "$0") CELL"
CELL=$1
[[ "$CELL" =~ ^[A-Za-z0-9_]+$ ]] || die "bad cell name '$CELL'"
# The form (ceripple/forms.py): the netlist folder read (CERIPPLE_NETLIST_DIR, relative to the project)
# says which. netlist/ is the design (form "full": build/layout, build/signoff, build/pex); a form's copy
# build/forms/<form>/netlist keeps all it makes under build/forms/<form>/; any other folder is form
# "other" (build/forms/other/). CERIPPLE_LAYOUT_DIR overrides the layout folder.
NETLIST_DIR=${CERIPPLE_NETLIST_DIR:-netlist}
_nd=$(realpath -m "$NETLIST_DIR")
case "$_nd" in
    "$ROOT/netlist") FORM=full ;;
    "$ROOT"/build/forms/*/netlist) FORM=${_nd#"$ROOT"/build/forms/}; FORM=${FORM%/netlist}
        [[ "$FORM" =~ ^[A-Za-z0-9_]+$ ]] || FORM=other ;;
    *) FORM=other ;;
esac
if [ "$FORM" = full ]; then FORM_DIR=build; else FORM_DIR=build/forms/$FORM; fi
LAYOUT_DIR=${CERIPPLE_LAYOUT_DIR:-$FORM_DIR/layout}
SIGNOFF_DIR=$FORM_DIR/signoff
PEX_DIR=$FORM_DIR/pex
# what every report says it was made from (read by the scripts' report writers)
export REPORT_FORM=$FORM
REPORT_NETLIST=$_nd; [[ "$_nd" == "$ROOT"/* ]] && REPORT_NETLIST=${_nd#"$ROOT"/}
export REPORT_NETLIST
# the calling script's report (KIND and REPORT_DIR set before sourcing) goes first, so that a script
# that stops anywhere below leaves no report behind
if [ -n "${KIND:-}" ]; then
    REPORT_DIR=${REPORT_DIR:-$SIGNOFF_DIR}
    # build/signoff holds the design's reports only: a form's report there could be read as the design's
    if [ "$FORM" != full ] && [ "$(realpath -m "$REPORT_DIR")" = "$ROOT/build/signoff" ]; then
        die "a report of the $FORM form (netlist $REPORT_NETLIST) must not go into build/signoff, the design's reports"
    fi
    REPORT=$REPORT_DIR/$CELL.$KIND.json; rm -f "$REPORT"
fi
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
need_netlist() { [ -f "$NETLIST_DIR/$CELL.spice" ] || die "$NETLIST_DIR/$CELL.spice not found (no cell '$CELL')"; }
layout_hint() { if [ "$FORM" = full ]; then echo "bash signoff/layout.sh $CELL"; else echo "python3 -m ceripple.forms run $FORM $CELL layout"; fi; }
need_layout() { [ -f "$LAYOUT_DIR/$CELL.mag" ] && [ -f "$LAYOUT_DIR/$CELL.gds" ] \
    || die "$LAYOUT_DIR/$CELL.{mag,gds} missing: run '$(layout_hint)' first"; }
# the layout in LAYOUT_DIR must be of the netlist folder read (its place.json: netlist folder, parameters,
# drawn MiM units per cap; ceripple/forms.py), else a report would name the wrong form
need_layout_of_form() {
    local why
    # flatparams.py's check covers a hierarchical cell (the top: each instanced cell, then its own record)
    why=$("$PY" signoff/flatparams.py check-layout "$CELL" "$LAYOUT_DIR" "$NETLIST_DIR" 2>&1) \
        || die "${why:-cannot check $LAYOUT_DIR/$CELL.place.json} (form $FORM)"
}
magic_run() {  # magic_run SCRIPT LOG
    magic -dnull -noconsole -rcfile "$MAGICRC" "$1" >"$2" 2>&1 </dev/null
}
now() { date +%s.%N; }
stamp() {  # stamp name=path ...: the report's provenance fields as JSON (ceripple/provenance.py)
    "$PY" -m ceripple.provenance stamp "$CELL" "$@"
}
