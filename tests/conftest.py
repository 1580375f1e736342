"""Shared pytest setup: markers, and where the independent checker cases live."""

import os
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SHARED_CASES = Path(os.environ.get("ZEST_SHARED_CASES", REPO.parent / "shared" / "cases"))
FIXTURES = REPO / "tests" / "fixtures"


def pytest_configure(config):
    config.addinivalue_line("markers", "sim: runs ngspice on the IHP SG13G2 models (needs PDK_ROOT and ngspice)")
    config.addinivalue_line("markers", "layout: runs KLayout / the kit's DRC, LVS or extraction")


def case_dir(name: str) -> Path:
    """A checker case: ../shared/cases/<name> (the cases as the checks wrote them, which may change), else the
    copy in tests/fixtures.  In CI the shared folder must be there: a missing case is a failure, not a skip."""
    shared = SHARED_CASES / name
    if shared.is_dir():
        return shared
    if os.environ.get("CI"):
        pytest.fail(f"checker case {shared} is missing: CI runs the cases in ../shared/cases beside the checkout")
    local = FIXTURES / name
    if not local.is_dir():
        pytest.fail(f"checker case {name} is neither in {SHARED_CASES} nor in {FIXTURES}")
    return local
