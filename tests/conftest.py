"""Shared fixtures of the project's tests"""

import shutil

import pytest


@pytest.fixture(scope="session")
def icarus():
    """Fail, never skip, where Icarus Verilog is missing."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path")
