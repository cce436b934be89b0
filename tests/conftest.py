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
