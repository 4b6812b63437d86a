"""Shared fixtures of the FERAL tests."""

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    """Folder of hand-written test inputs."""
    return CASES
