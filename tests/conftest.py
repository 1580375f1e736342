"""Shared pytest setup: markers only (fixtures live in the test files that use them)."""


def pytest_configure(config):
    config.addinivalue_line("markers", "sim: runs ngspice on the IHP SG13G2 models (needs PDK_ROOT and ngspice)")
    config.addinivalue_line("markers", "layout: runs KLayout / the kit's DRC, LVS or extraction")
