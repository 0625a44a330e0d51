"""Shared fixtures of the project's tests"""

import pathlib
import shutil

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def icarus():
    """Fail, never skip, where Icarus Verilog is missing."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path")


@pytest.fixture(scope="session")
def case():
    """Reader of the known inputs under tests/cases; a missing file fails the test."""
    def read(name):
        path = CASES / name
        if not path.is_file():
            pytest.fail(f"case file {path} is missing")
        return path.read_text()
    return read
