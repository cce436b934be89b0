"""The test suite needs the simulator, the sign-off tools and the kit: a missing one is a one-line
error that stops the run (exit 2), never a skipped test."""
import shutil

import pytest

TOOLS = ("ngspice", "magic", "netgen", "klayout", "bc")


def pytest_sessionstart(session):
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.exit(f"tests: {', '.join(missing)} not found on PATH (the tests need {', '.join(TOOLS)})", returncode=2)
    from ceripple import specfile, spice
    try:
        spice.pdk_root(specfile.load()["pdk"])      # the kit the spec names, under $PDK_ROOT
    except (spice.SpiceError, specfile.SpecError) as e:
        pytest.exit(f"tests: {e}", returncode=2)


def pytest_configure(config):
    config.addinivalue_line("markers", "fault(name): the test proves that the planted fault NAME of the spec's "
                                       "inventory is caught (its outcome is the fault's evidence for the checker)")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    # a test marked fault(name) that passed caught the fault; one that failed did not. The checker reads
    # build/evidence/faults/<name>.json (ceripple/inventory.py); a test that never ran leaves no record.
    outcome = yield
    rep = outcome.get_result()
    if rep.when == "call":
        marks = list(item.iter_markers("fault"))
        if marks:
            from ceripple import inventory
            for m in marks:
                inventory.record_fault(m.args[0], item.nodeid, rep.passed)
