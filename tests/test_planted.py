"""Planted faults in simulation: each is derived from the real netlist by ceripple.faults and run at
tt/27 in one parallel batch.  Every one runs in CI and in make signoff, whether or not its real row is
on spec/unmet.yaml: the faulted figure must move against the real design's as ceripple.faults.EXPECTED
predicts, and where the real row is not on the list the checker must also read the faulted row FAIL.
The real design's figures come from the same form's `ceripple sim` run (make test / make signoff run
it first; CERIPPLE_FORM=full in make signoff)."""
import os

import pytest

from ceripple import faultcheck, faults

FORM = os.environ.get("CERIPPLE_FORM", "short")
PLANTS = sorted(faults.EXPECTED)


@pytest.fixture(scope="module")
def verdicts():
    return faultcheck.caught(PLANTS, "tt/27", FORM)


@pytest.mark.parametrize("plant", PLANTS)
def test_planted_fault_is_caught(verdicts, plant):
    ok, why = verdicts[plant]
    assert ok, f"planted fault {plant} ({faults.DERIVATIONS[plant][0]}) not caught: {why}"
