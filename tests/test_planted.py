"""Planted faults (issues 5, 6, 7): each is derived from the real netlist by ceripple.faults and must
make its spec row FAIL in the checker.  A fault test means something only when the real design
passes the same row; while it does not, the test is reported as xfail with the row's status, and it
turns into a live check by itself once the row passes."""
import os
import shutil

import pytest

from ceripple import check, faultcheck, specfile
from ceripple.spice import ROOT

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

CORNER = "tt/27"
# make signoff sets this: the planted faults whose runs are too long for CI (spec key fault_ci: false) run too
SIGNOFF = os.environ.get("CERIPPLE_SIGNOFF") == "1"


def fault_in_this_form(row_name):
    row = next(r for r in specfile.load()["parameters"] if r["name"] == row_name)
    return SIGNOFF or row.get("fault_ci", True)


def real_status(row_name):
    """The row's verdict at tt on the real netlist: from the last `ceripple sim` if there is one
    (make test runs sim first), else run it now."""
    spec = specfile.load()
    st = {cs: s for r, cs, s, *_ in check.evaluate(spec) if r["name"] == row_name}
    if st.get(CORNER, "NOT MEASURED") != "NOT MEASURED":
        return st[CORNER]
    row = next(r for r in spec["parameters"] if r["name"] == row_name)
    if CORNER not in row.get("short_corners", row["corners"]):
        # the row is make-signoff only (its bench is too long for CI): measuring the real design here
        # would cost the same run time the spec keeps out of CI
        return "NOT IN CI FORM"
    return faultcheck.verdicts(row_name, None, (CORNER,))[CORNER][0]


CASES = [("cds_residual", "ota_offset_noswap", "tb_monitor_cds"),
         ("monitor_gain", "csample_quarter", "tb_monitor_cds"),
         ("coldstart_time", "coldstart_no_native", "tb_coldstart_startup")]


@pytest.fixture(scope="module")
def planted():
    """Every live fault run in one parallel batch: the cases whose real row passes."""
    live = [(r, p) for r, p, b in CASES
            if (ROOT / "benches" / f"{b}.spice").is_file() and fault_in_this_form(r) and real_status(r) == "PASS"]
    return faultcheck.verdicts_many(live, (CORNER,))


def caught(planted, row_name, plant, bench):
    if not (ROOT / "benches" / f"{bench}.spice").is_file():
        pytest.xfail(f"{bench} does not exist yet: the fault cannot be exercised")
    if not fault_in_this_form(row_name):
        pytest.xfail(f"planted fault {plant} on {row_name} runs in make signoff only (spec: fault_ci: false)")
    real = real_status(row_name)
    if real != "PASS":
        pytest.xfail(f"{row_name} is {real} on the real netlist: the fault test needs a passing design")
    v = planted[(row_name, plant)]
    assert CORNER in v, f"planted fault {plant}: no verdict at {CORNER}: {v}"
    st, val, note = v[CORNER]
    if "invalid run" in note:
        # the bench's own sequencing check rejected the faulted run: nothing was measured either way
        pytest.xfail(f"planted fault {plant}: the simulation of the faulted run was invalid: {note}")
    assert not note.startswith("ERROR"), f"planted fault {plant}: the run failed, nothing measured: {note}"
    assert st == "FAIL", f"planted fault {plant} not caught by {row_name}: {st} {val} {note}"


def test_cds_swap_tied_off_is_caught(planted):
    caught(planted, "cds_residual", "ota_offset_noswap", "tb_monitor_cds")


def test_csample_quarter_is_caught(planted):
    # C_S / 4 cuts the integrator gain C_S/C_INT ~4x, below the floor the 3 % decision needs
    # (docs/hand_analysis.md section 10). The decision bench itself (tb_ceripple_decision, 30+ CPU-min a
    # run) is in make signoff; the CI form catches the fault on the gain row of the CDS bench.
    caught(planted, "monitor_gain", "csample_quarter", "tb_monitor_cds")


def test_native_replaced_is_caught(planted):
    caught(planted, "coldstart_time", "coldstart_no_native", "tb_coldstart_startup")
