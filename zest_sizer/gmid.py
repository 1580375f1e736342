"""gm/ID tables of the kit's low-voltage MOSFETs, swept by this tool from the kit models.

Characterisation (one nested ``dc`` run per corner, every L as its own instance):

* devices ``pdk.NMOS`` and ``pdk.PMOS``, W = 2 um per finger, ng = 2 (W_total = 4 um);
  every stored quantity is per unit of total width (A/m, S/m, F/m) or intensive (fT, VDSAT);
* L grid ``L_GRID`` (0.13 .. 2 um, roughly log-spaced, 16 values), VGS 0 .. 1.2 V in 12.5 mV,
  VDS 0.05 .. 1.2 V in 25 mV; source and bulk at 0;
* PMOS is swept with negative gate and drain and stored as magnitudes (|VGS|, |VDS|, |ID|).

fT is PSP's ``fug`` (gm / (2 pi Cgg) including the overlap capacitances); ``cgg`` alone omits
the overlaps and would overstate fT several times.

Lookups interpolate with cubic splines: in log L, in VDS, then in VGS, on log(ID/W),
log(gm/W), log(gds/W) and log(fT) (so ratios such as gm/ID and gm/gds stay smooth) and on
VDSAT, VTH and the capacitances directly.  ``lookup`` inverts gm/ID -> VGS on the
strong-inversion side of the gm/ID peak, where gm/ID falls monotonically with VGS.
"""

from __future__ import annotations

import hashlib
import json
import re
import time
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Sequence

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import pdk
from .errors import ZestError
from .paths import build_root
from .spice.runner import TEMPLATE_DIR, Deck, Runner

FORMAT = 2
DEVICES = (pdk.NMOS, pdk.PMOS)
W_FINGER = 2e-6
NG = 2
W_TOTAL = W_FINGER * NG
L_GRID = np.array([0.13, 0.15, 0.17, 0.20, 0.24, 0.28, 0.34, 0.40, 0.48, 0.58, 0.70, 0.85,
                   1.0, 1.25, 1.6, 2.0]) * 1e-6
VGS_STEP, VDS_STEP = 0.0125, 0.025
VGS_GRID = np.round(np.arange(0.0, 1.2 + 1e-9, VGS_STEP), 6)
VDS_GRID = np.round(np.arange(0.05, 1.2 + 1e-9, VDS_STEP), 6)
# PSP op-point vectors saved per device.
PSP_VECTORS = ("ids", "gm", "gds", "fug", "vdss", "vth", "cgg", "cgsol", "cgdol", "cgd", "cdd", "cjd", "sid")
# Stored quantities: name -> (PSP vector, divide by W_TOTAL).
QUANTITIES = {"id_w": ("ids", True), "gm_w": ("gm", True), "gds_w": ("gds", True),
              "ft": ("fug", False), "vdsat": ("vdss", False), "vth": ("vth", False),
              "cgg_w": ("cgg", True), "cgsol_w": ("cgsol", True), "cgdol_w": ("cgdol", True),
              "cgd_w": ("cgd", True), "cdd_w": ("cdd", True), "cjd_w": ("cjd", True), "sid_w": ("sid", True)}
LOG_QUANTITIES = ("id_w", "gm_w", "gds_w", "ft", "sid_w")
_TINY = 1e-30

# Typical plus the extremes (slow-hot, fast-cold) and the two mixed ones.
TABLE_CORNERS = (
    pdk.Corner("mos_tt", temp=27.0),
    pdk.Corner("mos_ss", temp=85.0),
    pdk.Corner("mos_ff", temp=-40.0),
    pdk.Corner("mos_ss", temp=-40.0),
    pdk.Corner("mos_ff", temp=85.0),
)


class GmIdRangeError(ZestError):
    """A gm/ID lookup outside what the tables (or the device) can give."""


def corner_tag(corner: pdk.Corner) -> str:
    """Tables depend on the MOS corner and temperature only: 'tt_+27C'."""
    return f"{corner.mos[4:]}_{corner.temp:+.0f}C"


def _table_corner(corner: pdk.Corner | str) -> pdk.Corner:
    if isinstance(corner, str):
        m = re.fullmatch(r"(?:mos_)?([a-z]{2})_([-+]?\d+(?:\.\d+)?)c?", corner.strip().lower())
        if not m:
            raise ZestError(f"cannot read gm/ID corner '{corner}'", fix="use e.g. 'tt_+27C' or a pdk.Corner")
        return pdk.Corner("mos_" + m.group(1), temp=float(m.group(2)))
    return pdk.Corner(corner.mos, temp=corner.temp)


def device_name(device: str) -> str:
    d = device.strip().lower()
    if d in ("n", "nmos", pdk.NMOS):
        return pdk.NMOS
    if d in ("p", "pmos", pdk.PMOS):
        return pdk.PMOS
    raise ZestError(f"no gm/ID table for device '{device}'", fix=f"use {pdk.NMOS} or {pdk.PMOS}")


def table_dir(build_dir: Path | str | None = None) -> Path:
    return (Path(build_dir) if build_dir is not None else build_root()) / "gmid"


def table_path(corner: pdk.Corner | str, build_dir: Path | str | None = None) -> Path:
    return table_dir(build_dir) / f"{corner_tag(_table_corner(corner))}.npz"


# --------------------------------------------------------------------------- sweeping

def _kit_info() -> dict:
    """Fingerprint of what the tables depend on: the lv MOS model files and the PSP OSDI."""
    mdir = pdk.models_dir()
    files = sorted(mdir.glob("sg13g2_moslv*.lib")) + [mdir / pdk.MOS_LIB,
                                                     mdir.parent / "osdi" / "psp103.osdi"]
    h = hashlib.sha256()
    for f in files:
        if f.is_file():
            h.update(f.name.encode())
            h.update(f.read_bytes())
    date = ""
    changelog = pdk.pdk_root() / "CHANGELOG.md"
    if changelog.is_file():
        m = re.search(r"^##\s*\[[^\]]*\]\s*-\s*(\S+)", changelog.read_text(errors="replace"), re.M)
        date = m.group(1) if m else ""
    return {"kit": pdk.PDK_NAME, "kit_models_sha256": h.hexdigest()[:16], "kit_changelog_date": date}


def _grid_meta() -> dict:
    return {"format": FORMAT, "w_finger": W_FINGER, "ng": NG, "w_total": W_TOTAL,
            "L": L_GRID.tolist(), "VGS": VGS_GRID.tolist(), "VDS": VDS_GRID.tolist(),
            "template_sha256": hashlib.sha256((TEMPLATE_DIR / "gmid_sweep.cir.j2").read_bytes()).hexdigest()[:16]}


def _inst(device: str, i: int) -> str:
    return f"x{'n' if device == pdk.NMOS else 'p'}{i}"


def sweep_deck() -> Deck:
    devices = [{"inst": _inst(dev, i), "model": dev, "nmos": dev == pdk.NMOS, "w": f"{W_TOTAL * 1e6:.4g}u",
                "l": f"{L * 1e6:.4g}u", "ng": NG}
               for dev in DEVICES for i, L in enumerate(L_GRID)]
    return Deck.from_template("gmid_sweep.cir.j2", name="gmid", devices=devices, quantities=PSP_VECTORS,
                              vds_start=VDS_GRID[0], vds_stop=VDS_GRID[-1], vds_step=VDS_STEP,
                              vgs_start=VGS_GRID[0], vgs_stop=VGS_GRID[-1], vgs_step=VGS_STEP)


def _tables_from_run(res) -> dict[str, np.ndarray]:
    shape = (len(VGS_GRID), len(VDS_GRID))
    vg = res.trace("v(g)").reshape(shape)
    vd = res.trace("v(d)").reshape(shape)
    if not (np.allclose(vg, VGS_GRID[:, None], atol=1e-9) and np.allclose(vd, VDS_GRID[None, :], atol=1e-9)):
        raise ZestError("gm/ID sweep came back on an unexpected bias grid", where=str(res.run_dir))
    out = {}
    for dev in DEVICES:
        raw = {v: np.stack([np.abs(res.trace(f"@n.{_inst(dev, i)}.n{dev}[{v}]").reshape(shape))
                            for i in range(len(L_GRID))]) for v in PSP_VECTORS}
        for q, (vec, per_w) in QUANTITIES.items():
            out[f"{dev}__{q}"] = raw[vec] / W_TOTAL if per_w else raw[vec]
    return out


def sweep(corners: Sequence[pdk.Corner] = TABLE_CORNERS, build_dir: Path | str | None = None,
          progress="auto", workers: int | None = None) -> list[Path]:
    """Characterise both devices at every corner (in parallel) and write one .npz per corner."""
    corners = list(dict.fromkeys(_table_corner(c) for c in corners))
    runner = Runner(build_dir, timeout=300)
    results = runner.run_many(sweep_deck(), corners, workers=workers, progress=progress)
    meta_common = {**_grid_meta(), **_kit_info()}
    paths = []
    out_dir = table_dir(build_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for corner, res in zip(corners, results):
        meta = {**meta_common, "corner": {"mos": corner.mos, "temp": corner.temp, "tag": corner_tag(corner)},
                "created": time.strftime("%Y-%m-%dT%H:%M:%S"), "run_dir": str(res.run_dir)}
        path = table_path(corner, build_dir)
        tmp = path.with_suffix(".tmp.npz")
        np.savez(tmp, L=L_GRID, VGS=VGS_GRID, VDS=VDS_GRID, meta=json.dumps(meta),
                            **_tables_from_run(res))
        tmp.replace(path)
        paths.append(path)
    return paths


def _is_fresh(path: Path, corner: pdk.Corner, expect: dict) -> bool:
    if not path.is_file():
        return False
    try:
        with np.load(path) as z:
            meta = json.loads(str(z["meta"]))
    except Exception:
        return False
    if meta.get("corner", {}).get("mos") != corner.mos or meta["corner"].get("temp") != corner.temp:
        return False
    return all(meta.get(k) == v for k, v in expect.items())


def ensure_tables(corners: Sequence[pdk.Corner] = TABLE_CORNERS, build_dir: Path | str | None = None,
                  progress="auto") -> list[Path]:
    """Paths of up-to-date tables for `corners`; sweeps only the missing or stale ones."""
    corners = list(dict.fromkeys(_table_corner(c) for c in corners))
    expect = {**_grid_meta(), **_kit_info()}
    stale = [c for c in corners if not _is_fresh(table_path(c, build_dir), c, expect)]
    if stale:
        sweep(stale, build_dir, progress)
    return [table_path(c, build_dir) for c in corners]


# --------------------------------------------------------------------------- lookup

@dataclass(frozen=True)
class OperatingPoint:
    """One bias point of a device, per unit width where it says _w. PMOS values are magnitudes."""

    device: str
    L: float          # m
    vds: float        # V
    vgs: float        # V
    gm_id: float      # 1/V
    id_w: float       # A/m
    gm_gds: float     # intrinsic gain
    ft: float         # Hz (PSP fug, overlaps included)
    vdsat: float      # V
    vth: float        # V
    gm_w: float       # S/m
    gds_w: float      # S/m
    cgg_w: float      # F/m, intrinsic (no overlap)
    cgsol_w: float    # F/m, gate-source overlap
    cgdol_w: float    # F/m, gate-drain overlap
    cgd_w: float      # F/m, intrinsic gate-drain (Miller) capacitance
    cdd_w: float      # F/m, intrinsic drain capacitance
    cjd_w: float      # F/m, drain junction capacitance (model default geometry)
    sid_w: float      # A^2/Hz/m, white drain-current noise PSD
    temp: float       # C, temperature of the table

    @property
    def gamma(self) -> float:
        """Channel thermal-noise factor: Sid = 4 k T gamma gm (T of the table's corner)."""
        return self.sid_w / (4 * 1.380649e-23 * (273.15 + self.temp) * self.gm_w)

    def width_for(self, i_d: float) -> float:
        """Total width (m) that carries drain current `i_d` (A) at this point."""
        return abs(i_d) / self.id_w

    def as_dict(self) -> dict:
        return asdict(self)


class GmIdTable:
    """gm/ID data of both lv devices at one (MOS corner, temperature)."""

    def __init__(self, data: dict[str, np.ndarray], L: np.ndarray, vgs: np.ndarray, vds: np.ndarray,
                 meta: dict, path: Path | None = None):
        self.data, self.L, self.vgs, self.vds, self.meta, self.path = data, L, vgs, vds, meta, path
        self._logL = np.log(L)
        self._tr: dict[str, np.ndarray] = {}
        for key, arr in data.items():
            q = key.split("__")[1]
            self._tr[key] = np.log(np.maximum(arr, _TINY)) if q in LOG_QUANTITIES else arr
        self._cache: dict = {}

    @property
    def corner(self) -> str:
        return self.meta["corner"]["tag"]

    @classmethod
    def load(cls, corner: pdk.Corner | str = pdk.TYPICAL, build_dir: Path | str | None = None,
             ensure: bool = True) -> "GmIdTable":
        """Load the table of `corner` (a pdk.Corner or 'tt_+27C'); sweeps it first if needed."""
        c = _table_corner(corner)
        path = table_path(c, build_dir)
        if ensure:
            ensure_tables([c], build_dir)
        elif not path.is_file():
            raise ZestError(f"no gm/ID table for {corner_tag(c)} at {path}",
                            fix="run zest_sizer.gmid.ensure_tables() (or load with ensure=True)")
        with np.load(path) as z:
            meta = json.loads(str(z["meta"]))
            data = {k: z[k] for k in z.files if "__" in k}
            return cls(data, z["L"], z["VGS"], z["VDS"], meta, path)

    # ---- interpolation
    def _check(self, device: str, L: float, vds: float) -> str:
        dev = device_name(device)
        lo, hi = self.L[0], self.L[-1]
        if not lo * (1 - 1e-9) <= L <= hi * (1 + 1e-9):
            raise GmIdRangeError(f"L = {L * 1e6:.4g} um is outside the table ({lo * 1e6:.4g} .. {hi * 1e6:.4g} um)",
                                 where=f"{dev} {self.corner}", fix="choose L inside the characterised range")
        vlo, vhi = self.vds[0], self.vds[-1]
        if not vlo - 1e-9 <= vds <= vhi + 1e-9:
            raise GmIdRangeError(f"VDS = {vds:.4g} V is outside the table ({vlo:.3g} .. {vhi:.3g} V)",
                                 where=f"{dev} {self.corner}", fix="use |VDS| within the table range")
        return dev

    def _curves(self, dev: str, L: float, vds: float) -> dict[str, CubicSpline]:
        """Splines over VGS of every (transformed) quantity at this L and VDS."""
        key = (dev, round(L, 15), round(vds, 9))
        if key not in self._cache:
            logL = np.log(L)
            curves = {}
            for q in QUANTITIES:
                arr = self._tr[f"{dev}__{q}"]
                a_l = CubicSpline(self._logL, arr, axis=0)(logL)            # (nVGS, nVDS)
                a_lv = CubicSpline(self.vds, a_l, axis=1)(vds)              # (nVGS,)
                curves[q] = CubicSpline(self.vgs, a_lv)
            if len(self._cache) > 256:
                self._cache.clear()
            self._cache[key] = curves
        return self._cache[key]

    def _point(self, dev: str, L: float, vds: float, vgs: float, curves) -> OperatingPoint:
        v = {q: float(curves[q](vgs)) for q in QUANTITIES}
        for q in LOG_QUANTITIES:
            v[q] = float(np.exp(v[q]))
        return OperatingPoint(device=dev, L=L, vds=vds, vgs=float(vgs), gm_id=v["gm_w"] / v["id_w"],
                              id_w=v["id_w"], gm_gds=v["gm_w"] / v["gds_w"], ft=v["ft"], vdsat=v["vdsat"],
                              vth=v["vth"], gm_w=v["gm_w"], gds_w=v["gds_w"], cgg_w=v["cgg_w"],
                              cgsol_w=v["cgsol_w"], cgdol_w=v["cgdol_w"], cgd_w=v["cgd_w"], cdd_w=v["cdd_w"],
                              cjd_w=v["cjd_w"], sid_w=v["sid_w"], temp=self.meta["corner"]["temp"])

    def at_vgs(self, device: str, L: float, vgs: float, vds: float) -> OperatingPoint:
        """Operating point at a given |VGS| (V), L (m), |VDS| (V)."""
        dev = self._check(device, L, vds)
        if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise GmIdRangeError(f"VGS = {vgs:.4g} V is outside the table ({self.vgs[0]:.3g} .. {self.vgs[-1]:.3g} V)",
                                 where=f"{dev} {self.corner}")
        return self._point(dev, L, vds, vgs, self._curves(dev, L, vds))

    def _branch(self, dev: str, L: float, vds: float):
        """gm/ID on the VGS grid and the index of its peak (start of the monotonic branch)."""
        curves = self._curves(dev, L, vds)
        g = np.exp(curves["gm_w"](self.vgs) - curves["id_w"](self.vgs))
        return curves, g, int(np.argmax(g))

    def at_density(self, device: str, L: float, id_w: float, vds: float) -> OperatingPoint:
        """Operating point that carries drain current density `id_w` (A/m): a drawn device at another
        corner under a constant-current bias."""
        f = lambda vgs: np.log(self.at_vgs(device, L, vgs, vds).id_w / id_w)
        return self.at_vgs(device, L, brentq(f, 0.1, float(self.vgs[-1]), xtol=1e-7), vds)

    def gm_id_range(self, device: str, L: float, vds: float) -> tuple[float, float]:
        """(lowest, highest) gm/ID reachable for VGS up to the table's top, at L and VDS."""
        dev = self._check(device, L, vds)
        _, g, k = self._branch(dev, L, vds)
        return float(g[-1]), float(g[k])

    def lookup(self, device: str, L: float, gm_id: float, vds: float) -> OperatingPoint:
        """Operating point with the requested gm/ID (1/V) at L (m) and |VDS| (V)."""
        dev = self._check(device, L, vds)
        curves, g, k = self._branch(dev, L, vds)
        where = f"{dev} L={L * 1e6:.4g}um VDS={vds:.3g}V {self.corner}"
        if gm_id > g[k]:
            raise GmIdRangeError(f"gm/ID = {gm_id:.4g} /V is not reachable (peak {g[k]:.3g} /V in weak inversion)",
                                 where=where, fix="ask for a lower gm/ID")
        if gm_id < g[-1]:
            raise GmIdRangeError(f"gm/ID = {gm_id:.4g} /V needs VGS above {self.vgs[-1]:.3g} V (lowest {g[-1]:.3g} /V)",
                                 where=where, fix="ask for a higher gm/ID or a shorter L")
        # scan from strong inversion back towards the peak: the first bracket is on the monotonic branch
        j = len(g) - 1
        while j > k and g[j - 1] < gm_id:
            j -= 1
        lo, hi = self.vgs[max(j - 1, k)], self.vgs[j]
        if lo == hi:
            vgs = float(lo)
        else:
            def f(v):
                return float(np.exp(curves["gm_w"](v) - curves["id_w"](v))) - gm_id
            vgs = brentq(f, lo, hi, xtol=1e-7) if f(lo) * f(hi) < 0 else (lo if abs(f(lo)) < abs(f(hi)) else hi)
        return self._point(dev, L, vds, vgs, curves)


# --------------------------------------------------------------------------- plots

def plot_tables(table: GmIdTable, out_dir: Path | str | None = None,
                Ls: Sequence[float] = (0.13e-6, 0.2e-6, 0.34e-6, 0.58e-6, 1.0e-6, 2.0e-6),
                vds: float = 0.6) -> list[Path]:
    """Classic gm/ID charts (ID/W, fT, gm/gds against gm/ID) per device, as PNG files."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out_dir) if out_dir is not None else (table.path.parent if table.path else table_dir())
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for dev in DEVICES:
        fig, axes = plt.subplots(1, 3, figsize=(15, 4.5))
        for L in Ls:
            if not table.L[0] <= L <= table.L[-1]:
                continue
            curves, g, k = table._branch(dev, L, vds)
            v = table.vgs[k:]
            gm_id = g[k:]
            id_w = np.exp(curves["id_w"](v))
            ft = np.exp(curves["ft"](v))
            gain = np.exp(curves["gm_w"](v) - curves["gds_w"](v))
            lab = f"L={L * 1e6:.3g} um"
            axes[0].semilogy(gm_id, id_w, label=lab)
            axes[1].semilogy(gm_id, ft, label=lab)
            axes[2].semilogy(gm_id, gain, label=lab)
        for ax, yl in zip(axes, ("ID/W [A/m]", "fT [Hz]", "gm/gds")):
            ax.set_xlabel("gm/ID [1/V]")
            ax.set_ylabel(yl)
            ax.grid(True, which="both", alpha=0.3)
        axes[0].legend(fontsize=8)
        fig.suptitle(f"{dev}, {table.corner}, |VDS| = {vds:g} V, W/finger = {W_FINGER * 1e6:g} um")
        fig.tight_layout()
        path = out / f"{dev}_{table.corner}.png"
        fig.savefig(path, dpi=110)
        plt.close(fig)
        paths.append(path)
    return paths
