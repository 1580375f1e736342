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


def swap_subckt_ports(cdl: str, cell: str, a: str, b: str) -> str:
    """`cdl` with ports a and b exchanged in the .SUBCKT line of `cell` only (element lines unchanged): the
    damage the LVS port check must catch."""
    out = []
    for ln in cdl.splitlines(keepends=True):
        w = ln.split()
        if len(w) > 2 and w[0].upper() == ".SUBCKT" and w[1].upper() == cell.upper():
            ln = " ".join(b if x == a else a if x == b else x for x in w) + "\n"
        out.append(ln)
    return "".join(out)


# ------------------------------------------------------------------ the CI sign-off gate

# Every view CI must judge on a full run (`make test`): each block's schematic and extracted views at the CI
# corners, and the front end's drawn layout.  A full CI run that judged fewer fails (a skipped gate is no gate).
GATE_VIEWS = ("lna/schematic", "lna/extracted", "envdet/schematic", "envdet/extracted", "frontend/layout")
_GATE_LINES: list[str] = []
_GATE_JUDGED: set[str] = set()


def gate_corners(view: str) -> list[str]:
    """The corners a view is judged at: the CI corners for a simulated view, the drawn layout for 'layout'."""
    from zest_sizer import pdk

    return ["layout"] if view == "layout" else [c.name for c in pdk.CI_CORNERS]


def gate(block: str, view: str, measurements: dict, rows, *, docs=(), layout: dict | None = None, extra=None,
         not_measured: dict | None = None, record: bool = True):
    """Hold one view's CI measurements ({corner: {row id: SI}}) against the spec rows and the list of rows not
    yet met (specs/unmet.json), print that list in the CI log, and compare the figures with the committed
    documents `docs` (paths of datasheets or reports holding the CI section).  `layout`: drc / lvs / area_mm2
    of the view's layout.  Every row of the block in the spec table (and of `rows`) must have a finite figure at
    every corner of gate_corners(view), unless `not_measured` names it with the reason.  Fails on any problem;
    returns the record built from the measurements.  `record=False`: judge only (a test of the gate itself),
    without counting the view as judged or printing its list."""
    from zest_sizer import unmet
    from zest_sizer.checker import check, signoff_dict
    from zest_sizer.spec import load_spec
    from zest_sizer.views.datasheet import ci_mismatches

    rows = list(rows)
    key = f"{block}/{view}"
    measurements = {c: {r: unmet.as_float(v) for r, v in vals.items()} for c, vals in measurements.items()}
    table_ids = [r.id for r in load_spec(REPO / "specs" / "uwb_rx.toml", check_kit=False).rows_for(block)]
    problems = unmet.coverage(key, measurements, [*table_ids, *(r.id for r in rows)], gate_corners(view),
                              not_measured)
    rec = signoff_dict(check(measurements, rows, corners=list(measurements)), block,
                       view if view in ("schematic", "extracted") else "extracted", len(measurements),
                       drc=(layout or {}).get("drc"), lvs=(layout or {}).get("lvs"),
                       area_mm2=(layout or {}).get("area_mm2"), extra={"measurements": measurements, **(extra or {})})
    rec_view = {key: measurements}
    r = unmet.reconcile([e for e in unmet.load() if e.view == key], rec_view, rows)
    if record:
        _GATE_LINES.extend([f"### {key}", *r.lines, *(f"FAIL: {p}" for p in problems), ""])
        _GATE_JUDGED.add(key)
    problems += list(r.problems)
    for doc in docs:
        text = Path(doc).read_text() if Path(doc).is_file() else ""
        problems += [f"{Path(doc).relative_to(REPO)}: {m}" for m in ci_mismatches(text, {view: rec})]
    assert problems == [], "\n".join(problems)
    return rec


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if _GATE_LINES:
        terminalreporter.section("CI sign-off gate: rows not yet met")
        for line in _GATE_LINES:
            terminalreporter.write_line(line)


def pytest_sessionfinish(session, exitstatus):
    full = not session.config.getoption("keyword") and not session.config.getoption("markexpr")
    missing = [v for v in GATE_VIEWS if v not in _GATE_JUDGED]
    if os.environ.get("CI") and full and exitstatus == 0 and missing:
        session.config.pluginmanager.get_plugin("terminalreporter").write_line(
            f"CI sign-off gate: these views were not judged this run: {', '.join(missing)}", red=True)
        session.exitstatus = 1
