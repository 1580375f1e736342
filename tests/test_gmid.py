"""gm/ID tables: interpolation logic on a synthetic table, and the kit tables against direct ngspice."""

from __future__ import annotations

import itertools
import json

import numpy as np
import pytest

from zest_sizer import gmid, pdk
from zest_sizer.errors import ZestError
from zest_sizer.spice import Deck, Runner

# ---------------------------------------------------------------- synthetic table (no ngspice)

UT, N_SLOPE, VT0 = 0.02585, 1.3, 0.4


def _ekv(L, vgs, vds):
    """A smooth long-channel-like model: returns id_w, gm_w, gds_w, ft, vdsat (per width)."""
    lam = 0.05e-6 / L
    k = 2 * N_SLOPE * UT
    x = (vgs - VT0) / k
    sp = np.logaddexp(0, x)                        # ln(1 + e^x)
    sig = 1 / (1 + np.exp(-x))
    i0 = 2e-6 / L * 1e-6                           # A/m scale ~ 1/L
    clm = 1 + lam * vds
    id_w = i0 * sp ** 2 * clm
    gm_w = i0 * 2 * sp * sig / k * clm
    gds_w = i0 * sp ** 2 * lam
    ft = gm_w / (2 * np.pi * 1e-2 * L)
    vdsat = 2 * UT * sp + 0.1 * UT
    return id_w, gm_w, gds_w, ft, vdsat


@pytest.fixture(scope="module")
def synthetic():
    L, VG, VD = gmid.L_GRID, gmid.VGS_GRID, gmid.VDS_GRID
    LL, GG, DD = np.meshgrid(L, VG, VD, indexing="ij")
    id_w, gm_w, gds_w, ft, vdsat = _ekv(LL, GG, DD)
    data = {}
    for dev in gmid.DEVICES:
        data.update({f"{dev}__id_w": id_w, f"{dev}__gm_w": gm_w, f"{dev}__gds_w": gds_w, f"{dev}__ft": ft,
                     f"{dev}__vdsat": vdsat, f"{dev}__vth": np.full_like(id_w, VT0),
                     f"{dev}__cgg_w": np.ones_like(id_w), f"{dev}__cgsol_w": np.ones_like(id_w),
                     f"{dev}__cgdol_w": np.ones_like(id_w), f"{dev}__cgd_w": np.ones_like(id_w),
                     f"{dev}__cdd_w": np.ones_like(id_w), f"{dev}__cjd_w": np.ones_like(id_w),
                     f"{dev}__sid_w": 4 * 1.380649e-23 * 300.15 * gm_w})
    return gmid.GmIdTable(data, L, VG, VD, {"corner": {"tag": "synthetic", "temp": 27.0}})


@pytest.mark.parametrize("L, gm_id, vds", [(0.21e-6, 7.3, 0.53), (0.67e-6, 14.1, 0.87), (1.7e-6, 20.0, 0.31)])
def test_synthetic_lookup_inverts_gm_id(synthetic, L, gm_id, vds):
    op = synthetic.lookup("nmos", L, gm_id, vds)
    id_w, gm_w, gds_w, ft, vdsat = _ekv(L, op.vgs, vds)
    assert op.gm_id == pytest.approx(gm_id, rel=1e-6)
    assert gm_w / id_w == pytest.approx(gm_id, rel=2e-3)
    assert op.id_w == pytest.approx(id_w, rel=2e-3)
    assert op.gm_gds == pytest.approx(gm_w / gds_w, rel=2e-3)
    assert op.ft == pytest.approx(ft, rel=2e-3)
    assert op.vdsat == pytest.approx(vdsat, rel=2e-3)
    assert op.width_for(1e-3) == pytest.approx(1e-3 / op.id_w)


def test_synthetic_at_vgs_matches_model(synthetic):
    op = synthetic.at_vgs("pmos", 0.33e-6, 0.6123, 0.777)
    id_w, gm_w, gds_w, ft, vdsat = _ekv(0.33e-6, 0.6123, 0.777)
    assert op.device == pdk.PMOS
    assert op.id_w == pytest.approx(id_w, rel=1e-3) and op.gm_gds == pytest.approx(gm_w / gds_w, rel=1e-3)


def test_synthetic_ranges(synthetic):
    lo, hi = synthetic.gm_id_range("nmos", 0.5e-6, 0.6)
    assert hi == pytest.approx(1 / (N_SLOPE * UT), rel=0.02) and lo < 3
    with pytest.raises(gmid.GmIdRangeError, match="not reachable"):
        synthetic.lookup("nmos", 0.5e-6, hi * 1.05, 0.6)
    with pytest.raises(gmid.GmIdRangeError, match="VGS above"):
        synthetic.lookup("nmos", 0.5e-6, lo * 0.9, 0.6)
    with pytest.raises(gmid.GmIdRangeError, match="L = 0.1 um"):
        synthetic.lookup("nmos", 0.1e-6, 10, 0.6)
    with pytest.raises(gmid.GmIdRangeError, match="L = 3 um"):
        synthetic.at_vgs("nmos", 3e-6, 0.5, 0.6)
    with pytest.raises(gmid.GmIdRangeError, match="VDS"):
        synthetic.lookup("nmos", 0.5e-6, 10, 1.5)
    with pytest.raises(gmid.GmIdRangeError, match="VGS"):
        synthetic.at_vgs("nmos", 0.5e-6, 1.3, 0.6)
    with pytest.raises(ZestError):
        synthetic.lookup("npn", 0.5e-6, 10, 0.6)


def test_corner_tags_and_paths(tmp_path):
    assert gmid.corner_tag(pdk.Corner("mos_ss", temp=85.0)) == "ss_+85C"
    assert gmid.table_path("ff_-40C", tmp_path) == tmp_path / "gmid" / "ff_-40C.npz"
    assert gmid.table_path(pdk.Corner("mos_tt", "res_wcs", 1.08, 27.0), tmp_path).name == "tt_+27C.npz"
    with pytest.raises(ZestError):
        gmid.table_path("typical", tmp_path)
    # grids avoid the off-grid points the kit tests use
    for L in (0.21e-6, 0.67e-6):
        assert np.min(np.abs(gmid.L_GRID - L)) > 5e-9
    assert gmid.L_GRID[0] == pytest.approx(pdk.L_MIN) and gmid.L_GRID[-1] >= 1e-6


def test_sweep_deck_shape():
    text = gmid.sweep_deck().text
    n = len(gmid.L_GRID)
    assert text.count(f" {pdk.NMOS} ") == n and text.count(f" {pdk.PMOS} ") == n
    assert f"@n.xn0.n{pdk.NMOS}[fug]" in text and f"@n.xp{n - 1}.n{pdk.PMOS}[vdss]" in text
    assert ".dc vd 0.05 1.2 0.025 vg 0.0 1.2 0.0125" in text


# ---------------------------------------------------------------- against the kit (ngspice)

CHECK_CORNERS = (pdk.TYPICAL, pdk.Corner("mos_ss", temp=85.0))
CHECK_POINTS = list(itertools.product(gmid.DEVICES, (0.21e-6, 0.44e-6, 0.67e-6), (7.3, 14.1, 22.3), (0.53, 0.87)))
TOL = 0.02


@pytest.fixture(scope="session")
def kit_tables(tmp_path_factory):
    build = tmp_path_factory.mktemp("gmid_build")
    paths = gmid.ensure_tables(CHECK_CORNERS, build, progress=None)
    return build, {c: gmid.GmIdTable.load(c, build, ensure=False) for c in CHECK_CORNERS}, paths


def _direct_op(build, corner, points):
    """One .op run with one device per point, each biased at its own (VGS, VDS)."""
    lines = ["* direct operating points for the gm/ID check"]
    saves = []
    for i, (dev, L, vgs, vds) in enumerate(points):
        s = 1 if dev == pdk.NMOS else -1
        lines += [f"vg{i} g{i} 0 {s * vgs:.9g}", f"vd{i} d{i} 0 {s * vds:.9g}",
                  f"xm{i} d{i} g{i} 0 0 {dev} w={gmid.W_TOTAL * 1e6:g}u l={L * 1e6:.6g}u ng={gmid.NG} m=1"]
        saves += [f"@n.xm{i}.n{dev}[{q}]" for q in ("ids", "gm", "gds", "fug", "vdss")]
    lines += [".save " + " ".join(saves), ".op"]
    res = Runner(build).run(Deck("gmid_check", "\n".join(lines)), corner)
    out = []
    for i, (dev, *_rest) in enumerate(points):
        v = {q: abs(res.trace(f"@n.xm{i}.n{dev}[{q}]")[0]) for q in ("ids", "gm", "gds", "fug", "vdss")}
        out.append({"id_w": v["ids"] / gmid.W_TOTAL, "gm_id": v["gm"] / v["ids"], "gm_gds": v["gm"] / v["gds"],
                    "ft": v["fug"], "vdsat": v["vdss"]})
    return out


def _rel(a, b):
    return abs(a - b) / abs(b)


@pytest.mark.sim
@pytest.mark.parametrize("corner", CHECK_CORNERS, ids=gmid.corner_tag)
def test_lookup_matches_direct_op_off_grid(kit_tables, corner):
    build, tables, _ = kit_tables
    tbl = tables[corner]
    ops = [tbl.lookup(dev, L, g, vds) for dev, L, g, vds in CHECK_POINTS]
    ref = _direct_op(build, corner, [(op.device, op.L, op.vgs, op.vds) for op in ops])
    worst = {}
    for op, r, pt in zip(ops, ref, CHECK_POINTS):
        for q in ("id_w", "gm_id", "gm_gds", "ft", "vdsat"):
            err = _rel(getattr(op, q), r[q])
            worst[q] = max(worst.get(q, 0.0), err)
            assert err < TOL, f"{pt} {q}: table {getattr(op, q):.5g} vs ngspice {r[q]:.5g}"
    print(f"\n{gmid.corner_tag(corner)} lookup max rel. error: " + ", ".join(f"{q} {e * 100:.3f}%" for q, e in worst.items()))


@pytest.mark.sim
def test_at_vgs_matches_direct_op_off_grid(kit_tables):
    build, tables, _ = kit_tables
    tbl = tables[pdk.TYPICAL]
    pts = [(dev, L, vgs, vds) for dev in gmid.DEVICES for L, vgs, vds in
           ((0.21e-6, 0.5437, 0.613), (0.67e-6, 0.7071, 0.3337), (0.145e-6, 0.9013, 1.0111))]
    ops = [tbl.at_vgs(*p) for p in pts]
    ref = _direct_op(build, pdk.TYPICAL, pts)
    for op, r, pt in zip(ops, ref, pts):
        for q in ("id_w", "gm_gds", "ft", "vdsat"):
            assert _rel(getattr(op, q), r[q]) < TOL, f"{pt} {q}: {getattr(op, q):.5g} vs {r[q]:.5g}"


@pytest.mark.sim
def test_tables_metadata_reuse_and_plots(kit_tables, tmp_path):
    build, tables, paths = kit_tables
    assert [p.name for p in paths] == ["tt_+27C.npz", "ss_+85C.npz"]
    with np.load(paths[0]) as z:
        meta = json.loads(str(z["meta"]))
        assert z[f"{pdk.NMOS}__id_w"].shape == (len(gmid.L_GRID), len(gmid.VGS_GRID), len(gmid.VDS_GRID))
    assert meta["w_finger"] == gmid.W_FINGER and meta["ng"] == gmid.NG
    assert meta["corner"] == {"mos": "mos_tt", "temp": 27.0, "tag": "tt_+27C"}
    assert meta["kit_models_sha256"] and meta["L"] == pytest.approx(gmid.L_GRID.tolist())
    stamp = paths[0].stat().st_mtime_ns
    assert gmid.ensure_tables([pdk.TYPICAL], build, progress=None) == [paths[0]]
    assert paths[0].stat().st_mtime_ns == stamp                      # fresh table reused, not re-swept
    # slow-hot really is slower than typical at equal bias
    tt = tables[pdk.TYPICAL].at_vgs("nmos", 0.5e-6, 0.7, 0.6)
    ss = tables[CHECK_CORNERS[1]].at_vgs("nmos", 0.5e-6, 0.7, 0.6)
    assert ss.id_w < 0.9 * tt.id_w and ss.ft < tt.ft
    pngs = gmid.plot_tables(tables[pdk.TYPICAL], tmp_path)
    assert sorted(p.name for p in pngs) == sorted(f"{d}_tt_+27C.png" for d in gmid.DEVICES)
    assert all(p.stat().st_size > 10_000 for p in pngs)
