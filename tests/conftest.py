"""The test suite needs the simulator, the sign-off tools and the kit: a missing one is a one-line
error that stops the run (exit 2), never a skipped test."""
import os
import shutil
from pathlib import Path

import pytest

TOOLS = ("ngspice", "magic", "netgen", "klayout", "bc")


def pytest_sessionstart(session):
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        pytest.exit(f"tests: {', '.join(missing)} not found on PATH (the tests need {', '.join(TOOLS)})", returncode=2)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice").is_file():
        pytest.exit(f"tests: PDK_ROOT={pdk or '(unset)'} does not hold sky130A", returncode=2)
