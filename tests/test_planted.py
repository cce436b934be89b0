"""Planted faults in simulation: each is derived from the real netlist by ceripple.faults and run at
tt/27.  Every one runs in CI and in make signoff, whether or not its real row is on spec/unmet.yaml:
the faulted figure must move against the real design's as ceripple.faults.EXPECTED predicts, and where
the real row is not on the list the checker must also read the faulted row FAIL.  Both figures come
from the same form's `ceripple sim` run, which runs the faulted copies in its own batch (make test /
make signoff run it first; CERIPPLE_FORM=full in make signoff); what it did not give is run here, into
the fault check's own folder (build/fault_results/<form>), never over a row's result of the batch, which
stays the checker's evidence (tests/test_trust_check.py plants an errored row to hold this)."""
import os

import pytest

from ceripple import faultcheck, faults

FORM = os.environ.get("CERIPPLE_FORM", "short")
PLANTS = sorted(faults.EXPECTED)
# the planted faults that prove an item of the spec's inventory as the specification states it (the
# others are shown on a proxy: C_S/4 on the integrator gain, not the 3 % decision; the natives at a 4 ms
# window from the solar cell, not a 0.30 V source over 20 ms): they are evidence of nothing yet
INVENTORY = {"ota_offset_noswap": "cds_swap_tied_off"}


@pytest.fixture(scope="module")
def verdicts():
    return faultcheck.caught(PLANTS, FORM)


@pytest.mark.parametrize("plant", [pytest.param(p, marks=[pytest.mark.fault(INVENTORY[p])] if p in INVENTORY else [])
                                   for p in PLANTS])
def test_planted_fault_is_caught(verdicts, plant):
    ok, why = verdicts[plant]
    assert ok, f"planted fault {plant} ({faults.DERIVATIONS[plant][0]}) not caught: {why}"
