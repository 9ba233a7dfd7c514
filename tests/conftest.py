"""Shared pytest fixtures."""

import shutil

import pytest


@pytest.fixture
def ngspice_tools():
    """Fails the test, never skips it, when ngspice or prlimit (which hakea.spice.run needs) is missing."""
    for name in ("ngspice", "prlimit"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed, so this check cannot run")
