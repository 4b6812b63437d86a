"""Shared fixtures of the FERAL tests."""

import os
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    """Folder of hand-written test inputs."""
    return CASES


@pytest.fixture(scope="session")
def kit():
    """The ihp-sg13g2 kit, with ngspice on PATH; a test that needs them fails without them."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: this test needs the ihp-sg13g2 kit")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
