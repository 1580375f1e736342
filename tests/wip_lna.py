"""LNA: committed sizing result, benches at the worst corners, planted faults, search smoke test.

The sizing search takes minutes, so CI does not re-run it: its result (the Knobs, a small JSON of
design variables, not a simulation output) is committed as tests/cases/lna_*_knobs.json by
``python -m zest_sizer.blocks.lna --spec SPEC --write-knobs FILE``.  The tests rebuild the design from
those knobs and simulate it with ngspice here, so every asserted figure is measured in this run.
"""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from zest_sizer import pdk
from zest_sizer.benches import lna as B
from zest_sizer.blocks import lna as L
from zest_sizer.checker import check
from zest_sizer.errors import InfeasibleSpec
from zest_sizer.spec import load_spec

pytestmark = pytest.mark.sim

ROOT = Path(__file__).resolve().parents[1]
LOW_POWER = ROOT / "tests" / "cases" / "lna_low_power.toml"
DEFAULT_KNOBS = ROOT / "tests" / "cases" / "lna_default_knobs.json"
LOW_POWER_KNOBS = ROOT / "tests" / "cases" / "lna_low_power_knobs.json"
# typical, the two CI extremes and the worst corners of the 81-corner sign-off
CORNERS = [pdk.TYPICAL, pdk.SLOW_HOT, pdk.FAST_COLD, *L.WORST_CORNERS]


def _limits_ok(spec_path: Path, limits: dict) -> None:
    spec = load_spec(spec_path)
    now = {r.id: r.limit for r in spec.rows_for("lna")}
    for rid, lim in limits.items():
        assert math.isclose(now[rid], lim, rel_tol=1e-9), \
            f"knobs were sized for {rid} = {lim}, the spec now says {now[rid]}: re-size (--write-knobs)"


def _assert_rows(results, spec_path: Path) -> None:
    spec = load_spec(spec_path)
    rows = {r.id: r for r in spec.rows_for("lna")}
    bad = []
    for res in results:
        assert set(res.rows) == set(B.ROW_IDS)
        for rid, value in res.rows.items():
            assert math.isfinite(value), (res.corner.name, rid)
            row = rows[rid]
            ok = value >= row.limit if row.sense == ">=" else value <= row.limit
            if not ok:
                bad.append(f"{rid} = {value:.4g} at {res.corner.name} misses {row.sense} {row.limit:.4g}")
    assert not bad, "\n".join(bad)
    rep = check(B.measurements(results), spec.rows_for("lna"), corners=[r.corner.name for r in results])
    assert rep.ok, rep.table()


@pytest.fixture(scope="session")
def build_tmp(tmp_path_factory):
    return tmp_path_factory.mktemp("lna_runs")


@pytest.fixture(scope="session")
def default_design():
    knobs, limits = L.read_knobs(DEFAULT_KNOBS)
    _limits_ok(L.default_spec_path(), limits)
    return L.build(knobs)


@pytest.fixture(scope="session")
def default_results(default_design, build_tmp):
    return B.run(default_design, L.LnaSpec.from_file(), CORNERS, tran=True, build_dir=build_tmp, tag="_t")


def test_default_design_meets_every_lna_row_at_worst_corners(default_results):
    _assert_rows(default_results, L.default_spec_path())


def test_stability(default_results):
    for r in default_results:
        assert math.isfinite(r.info["peaking_db"]) and math.isfinite(r.info["settle"])
        assert r.info["peaking_db"] <= L.PEAKING_MAX, (r.corner.name, r.info["peaking_db"])
        assert r.info["settle"] < 0.05, (r.corner.name, r.info["settle"])


def test_netlists_snap_to_kit(default_design, tmp_path):
    sp, cdl = L.write_netlists(default_design, tmp_path)
    text = sp.read_text()
    assert ".subckt lna INP INN OUTP OUTN VDD VSS GLO" in text
    for m in list(default_design.mn) + list(default_design.mp) + list(default_design.msw):
        assert m.l >= pdk.L_MIN - 1e-12
        assert m.w / m.ng >= pdk.W_FINGER_MIN - 1e-12
        assert abs(round(m.w / m.ng / pdk.GRID) * pdk.GRID - m.w / m.ng) < 1e-12
    assert "ptap1" in cdl.read_text() and "\nM" in cdl.read_text()
    for line in text.splitlines():  # no ideal element in the block: kit x-instances only
        assert line.startswith(("x", "*", ".subckt", ".ends")) or not line.strip(), line


def test_planted_fault_rf_halved_fails_s11(default_design, build_tmp):
    spec = load_spec(L.default_spec_path())
    good = B.run(default_design, L.LnaSpec.from_file(), [pdk.TYPICAL], build_dir=build_tmp, tag="_grf", lowgain=False)
    res = B.run(default_design, L.LnaSpec.from_file(), [pdk.TYPICAL], fault={"rf_scale": 0.5},
                build_dir=build_tmp, tag="_frf", lowgain=False)
    assert check(B.measurements(good), [spec.row("lna.s11")]).result("lna.s11").passed
    rep = check(B.measurements(res), [spec.row("lna.s11")])
    assert not rep.result("lna.s11").passed, res[0].rows["lna.s11"]


def test_planted_fault_input_width_quarter_fails_gain_and_nf(default_design, build_tmp):
    spec = load_spec(L.default_spec_path())
    res = B.run(default_design, L.LnaSpec.from_file(), [pdk.TYPICAL], fault={"mn1_scale": 0.25},
                build_dir=build_tmp, tag="_fmn", lowgain=False)
    rep = check(B.measurements(res), [spec.row("lna.gain"), spec.row("lna.nf")])
    assert not rep.result("lna.gain").passed, res[0].rows["lna.gain"]
    assert not rep.result("lna.nf").passed, res[0].rows["lna.nf"]


def test_low_power_spec_gives_another_design_that_meets_it(default_design, build_tmp):
    knobs, limits = L.read_knobs(LOW_POWER_KNOBS)
    _limits_ok(LOW_POWER, limits)
    design = L.build(knobs)
    assert design.knobs != default_design.knobs
    assert sum(design.stage_currents()) < sum(default_design.stage_currents())
    res = B.run(design, L.LnaSpec.from_file(LOW_POWER), CORNERS, build_dir=build_tmp, tag="_lp")
    _assert_rows(res, LOW_POWER)


def test_size_search_runs(tmp_path, build_tmp):
    """Smoke test of the search path with a tiny budget: it must evaluate, write a best-effort design
    whose knobs stay inside the search box, and round-trip the knobs file."""
    spec = L.LnaSpec.from_file()
    d = L.size(spec, budget_s=1, build_dir=build_tmp, out_dir=tmp_path, log=lambda *a: None, strict=False,
               start=L.read_knobs(DEFAULT_KNOBS)[0])
    assert (tmp_path / "design_best_effort.json").is_file()
    assert "sized by zest-sizer" in d.note
    for name, (lo, hi) in L.SEARCH.items():
        assert lo * (1 - 1e-9) <= getattr(d.knobs, name) <= hi * (1 + 1e-9), name
    path = L.write_knobs(d, spec, tmp_path / "k.json")
    assert L.read_knobs(path)[0] == d.knobs


def test_infeasible_spec_is_refused(tmp_path, build_tmp):
    spec = L.replace(L.LnaSpec.from_file(), gain_min=40.0, idd_max=2e-3)
    with pytest.raises(InfeasibleSpec) as exc:
        L.size(spec, budget_s=1, build_dir=build_tmp, out_dir=tmp_path, log=lambda *a: None,
               start=L.read_knobs(DEFAULT_KNOBS)[0])
    assert "lna." in str(exc.value)
    assert not (tmp_path / "design.json").exists()
