"""The LNA's Verilog-A behavioural model: fitted to the transistor benches, compiled by OpenVAF, run in
ngspice on the same benches, and held against the transistor.

Fit (every number from the benches of zest_sizer.benches.lna, run on the schematic at the fit corner):

* differential gain H(jf), both GLO modes, complex, from the ``lna_ac`` bench (0.1-20 GHz and the band):
  a rational function N(s)/D(s) in s = jf/f0 by Sanathanan-Koerner iteration (linear least squares on the
  relative error, band points weighted 3x); the order is the lowest (at least two poles, fewer zeros than
  poles, all poles in the left half plane) whose error is below GAIN_FIT_DB in band and WIDE_FIT_DB from
  0.1 to 20 GHz.
* input admittance Y = (1 - S11) / (Z0 (1 + S11)) from the ``lna_sp`` bench, fitted as gin + j w cin over
  1-10 GHz (below 1 GHz the AC couplings act).
* input-referred noise: the ``lna_noise`` bench's source-referred S_in (noiseless source) is referred to
  the model's input pins through the fitted input admittance, e_n^2 = S_in |Zin / (Zin + Rs)|^2, and fitted
  as en_a + en_b (f/f0)^2 (non-negative least squares over 3-5 GHz).
* supply current and its slope: the ``lna_op`` bench at the fit corner and at its supply +-10 %.
* common-mode levels of the input and output pins: the ``lna_ac`` bench's operating point.
"""

from __future__ import annotations

import json
import math
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import pdk
from ..errors import ZestError
from . import build_views

F0 = 5e9                 # normalising frequency of the state-space realisation
GAIN_FIT_DB = 0.1        # required in-band fit error of the rational gain model
WIDE_FIT_DB = 0.5        # required fit error over 0.1-20 GHz
MAX_POLES = 8
GLO_WIDTH = 0.02         # V: width of the smooth GLO switch
KDIFF = 100.0           # corner of the noise differentiator (x f0)
ROUT = 1.0               # ohm per side: the loaded gain is fitted, the output is a stiff source
K_B = 1.380649e-23


@dataclass
class Rational:
    num: list[float]         # n0..nz (ascending powers of s/w0)
    den: list[float]         # d0..dnp (d0 = 1)
    band_err_db: float
    wide_err_db: float

    @property
    def nz(self) -> int:
        return len(self.num) - 1

    @property
    def np(self) -> int:
        return len(self.den) - 1

    def __call__(self, f):
        s = 1j * np.asarray(f) / F0
        return np.polyval(self.num[::-1], s) / np.polyval(self.den[::-1], s)


def _sk_fit(f, H, nz, npo, w, iters=25):
    s = 1j * f / F0
    D = np.ones_like(s)
    scale = w / np.abs(H)
    for _ in range(iters):
        wt = scale / np.abs(D)
        cols = [s ** k for k in range(nz + 1)] + [-H * s ** k for k in range(1, npo + 1)]
        A = np.array(cols).T * wt[:, None]
        b = H * wt
        x, *_ = np.linalg.lstsq(np.vstack([A.real, A.imag]), np.concatenate([b.real, b.imag]), rcond=None)
        num, den = x[:nz + 1], np.concatenate([[1.0], x[nz + 1:]])
        D = np.polyval(den[::-1], s)
    return [float(v) for v in num], [float(v) for v in den]


def fit_rational(f, H, band=(3.1e9, 5.0e9)) -> Rational:
    """Lowest-order stable rational fit (>= 2 poles, nz < np) meeting GAIN_FIT_DB / WIDE_FIT_DB."""
    f, H = np.asarray(f, float), np.asarray(H, complex)
    inb = (f >= band[0]) & (f <= band[1])
    w = np.where(inb, 3.0, 1.0)
    best = None
    for npo in range(2, MAX_POLES + 1):
        for nz in range(max(0, npo - 3), npo):
            num, den = _sk_fit(f, H, nz, npo, w)
            if not np.all(np.isfinite(den)) or abs(den[-1]) < 1e-14:
                continue
            if np.any(np.roots(den[::-1]).real >= 0):
                continue
            r = Rational(num, den, 0.0, 0.0)
            err = np.abs(20 * np.log10(np.abs(r(f) / H)))
            r.band_err_db, r.wide_err_db = float(err[inb].max()), float(err.max())
            if best is None or r.wide_err_db < best.wide_err_db:
                best = r
            if r.band_err_db <= GAIN_FIT_DB and r.wide_err_db <= WIDE_FIT_DB:
                return r
    if best is None:
        raise ZestError("no stable rational fit of the LNA gain", fix="inspect the ac bench results")
    return best


# --------------------------------------------------------------------------- measuring the transistor

def _runner(build_dir):
    from ..spice.runner import Runner
    return Runner(Path(build_dir))


def measure_transistor(design, spec, corner: pdk.Corner = pdk.TYPICAL, build_dir=None) -> dict:
    """Complex responses of the schematic on the LNA benches at `corner` (the fit data)."""
    from ..benches import lna as B
    from ..spice.runner import Deck

    build_dir = Path(build_dir) if build_dir else build_views() / "lna" / "fit"
    dk = B.decks(B.Dut.schematic(design), spec, "_vafit")
    r = _runner(build_dir)
    out = {"corner": corner.name, "z0": spec.z_diff, "t0": spec.t0}
    for mode, glo in (("hi", 0), ("lo", 1)):
        res = r.run(Deck(f"{dk['ac'].name}_{mode}", dk["ac"].text), corner, {"glo": glo})
        fs, hs = [], []
        for p in ("ac2", "ac1"):
            fs.append(res.trace("frequency", p).real)
            hs.append((res.trace("outp", p) - res.trace("outn", p)) / (res.trace("inp", p) - res.trace("inn", p)))
        f = np.concatenate(fs)
        order = np.argsort(f, kind="stable")
        out[f"f_{mode}"], out[f"H_{mode}"] = f[order], np.concatenate(hs)[order]
        if mode == "hi":
            out["vicm"] = float(np.real(res.trace("inp", "op1"))[0])
            out["vocm"] = 0.5 * float(np.real(res.trace("outp", "op1"))[0] + np.real(res.trace("outn", "op1"))[0])
    sp = r.run(dk["sp"], corner, {"glo": 0})
    out["f_sp"] = sp.trace("frequency", "sp2").real
    out["s11"] = sp.trace("s_1_1", "sp2")
    nz = r.run(dk["noise"], corner, {"glo": 0})
    out["f_noise"] = nz.trace("frequency", "noise1").real
    out["s_in"] = np.abs(nz.trace("inoise_spectrum", "noise1")) ** 2
    vdds = (corner.vdd, round(corner.vdd * 0.9, 4), round(corner.vdd * 1.1, 4))
    ops = r.run_many(dk["op"], [replace(corner, vdd=v) for v in vdds], workers=2, progress=None, params={"glo": 0})
    out["idd"] = {v: float(-np.real(o.trace("vdd#branch", "op1"))[0]) for v, o in zip(vdds, ops)}
    out["vdd0"] = corner.vdd
    return out


# --------------------------------------------------------------------------- the fit

def fit(data: dict) -> dict:
    """Model parameters (SI) and fit quality from measure_transistor()'s data."""
    hi = fit_rational(data["f_hi"], data["H_hi"])
    lo = fit_rational(data["f_lo"], data["H_lo"])
    z0 = data["z0"]
    f, s = np.asarray(data["f_sp"]), np.asarray(data["s11"])
    y = (1 - s) / (z0 * (1 + s))
    sel = (f >= 1e9) & (f <= 10e9)
    gin = float(np.mean(y[sel].real))
    w = 2 * np.pi * f[sel]
    cin = float(np.dot(w, y[sel].imag) / np.dot(w, w))
    ym = gin + 1j * 2 * np.pi * f * cin
    s_model = (1 - z0 * ym) / (1 + z0 * ym)
    inb = (f >= 3.1e9) & (f <= 5.0e9)
    s11_err = float(np.abs(20 * np.log10(np.abs(s_model[inb]) / np.abs(s[inb]))).max())
    fn, sin = np.asarray(data["f_noise"]), np.asarray(data["s_in"])
    zin = 1 / (gin + 1j * 2 * np.pi * fn * cin)
    en2 = sin * np.abs(zin / (zin + z0)) ** 2
    from scipy.optimize import nnls
    A = np.vstack([np.ones_like(fn), (fn / F0) ** 2]).T
    (en_a, en_b), _ = nnls(A / en2[:, None], np.ones_like(fn))
    en2_fit = en_a + en_b * (fn / F0) ** 2
    nf = lambda e2: 10 * np.log10(1 + e2 * np.abs((zin + z0) / zin) ** 2 / (4 * K_B * data["t0"] * z0))
    nf_err = float(np.abs(nf(en2_fit) - nf(en2)).max())
    idd = data["idd"]
    v0 = data["vdd0"]
    vs = sorted(idd)
    kidd = float(np.polyfit(vs, [idd[v] for v in vs], 1)[0])
    return {"corner": data["corner"], "f0": F0, "z0": z0, "t0": data["t0"], "hi": dict(hi.__dict__, np=hi.np, nz=hi.nz),
            "lo": dict(lo.__dict__, np=lo.np, nz=lo.nz),
            "gin": gin, "cin": cin, "s11_fit_err_db": s11_err, "en_a": float(en_a), "en_b": float(en_b),
            "nf_fit_err_db": nf_err, "idd0": idd[v0], "kidd": kidd, "vdd0": v0, "vicm": data["vicm"],
            "vocm": data["vocm"], "rout": ROUT, "glo_width": GLO_WIDTH}


def _g(x: float) -> str:
    return f"{x:.12g}"


def render_va(p: dict, title: str = "LNA behavioural model") -> str:
    from ..benches import lna as B

    keep = ("num", "den", "band_err_db", "wide_err_db")
    hi, lo = (Rational(**{k: p[m][k] for k in keep}) for m in ("hi", "lo"))
    params = [("w0", _g(2 * math.pi * p["f0"]), "rad/s, time normalisation of the state-space chains")]
    params += [(f"hn{k}", _g(v), f"high gain: numerator coefficient of (s/w0)^{k}") for k, v in enumerate(hi.num)]
    params += [(f"hd{k}", _g(v), f"high gain: denominator coefficient of (s/w0)^{k}") for k, v in enumerate(hi.den)]
    params += [(f"ln{k}", _g(v), f"low gain: numerator coefficient of (s/w0)^{k}") for k, v in enumerate(lo.num)]
    params += [(f"ld{k}", _g(v), f"low gain: denominator coefficient of (s/w0)^{k}") for k, v in enumerate(lo.den)]
    params += [("gin", _g(p["gin"]), "S, differential input conductance"),
               ("cin", _g(p["cin"]), "F, differential input capacitance"),
               ("vicm", _g(p["vicm"]), "V, input common mode (self-bias)"),
               ("vocm", _g(p["vocm"]), "V, output common mode"),
               ("rout", _g(p["rout"]), "ohm per side"),
               ("en_a", _g(p["en_a"]), "V^2/Hz, white input-referred noise"),
               ("en_b", _g(p["en_b"]), "V^2/Hz at f = f0, the (f/f0)^2 part"),
               ("kdiff", _g(KDIFF), "the f^2 noise network's corner, in units of f0"),
               ("idd0", _g(p["idd0"]), "A, supply current at vdd0"),
               ("kidd", _g(p["kidd"]), "A/V, supply current slope"),
               ("vdd0", _g(p["vdd0"]), "V, supply of the fit"),
               ("glo_width", _g(p["glo_width"]), "V, width of the GLO switch")]
    from ..spice.runner import render_template
    return render_template("views_lna_model.va.j2",
        title=title, corner=p["corner"], hi=hi, lo=lo, f0_ghz=f"{p['f0'] / 1e9:g}", params=params,
        c_load_ff=f"{B.C_LOAD * 1e15:g}", r_load_k=f"{B.R_LOAD / 1e3:g}", z0=f"{p['z0']:g}",
        glo_width_mv=f"{p['glo_width'] * 1e3:g}")


def compile_va(va: Path, osdi: Path | None = None) -> Path:
    exe = shutil.which("openvaf")
    if not exe:
        raise ZestError("openvaf not found", fix="install OpenVAF (see scripts/ensure_tools.sh) and put it on PATH")
    osdi = Path(osdi) if osdi else Path(va).with_suffix(".osdi")
    osdi.parent.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([exe, str(va), "-o", str(osdi)], capture_output=True, text=True, timeout=300)
    if proc.returncode != 0 or not osdi.is_file():
        raise ZestError(f"openvaf failed: {(proc.stdout + proc.stderr).strip()[-600:]}", where=str(va))
    return osdi


def model_dut(osdi: Path):
    """The model as the LNA benches' device under test (same pins, same subckt name)."""
    from ..benches import lna as B
    from ..blocks import lna as L
    return B.Dut(osdi_subckt(osdi, "lna", L.PINS), "lna", L.PINS, "schematic")


def osdi_subckt(osdi: Path, block: str, pins) -> str:
    """A subckt `block` (pins in block order) holding one instance of the compiled model <block>_va."""
    return "\n".join([".control", f"pre_osdi {Path(osdi).resolve()}", ".endc", f".model {block}_vamodel {block}_va",
                      f".subckt {block} {' '.join(pins)}", f"N1 {' '.join(pins)} {block}_vamodel", f".ends {block}"])


def write_model(block: str, params: dict, va_text: str, out: Path, bdir: Path) -> dict:
    """views/<block>/<block>_model.va and .json (the fitted parameters), compiled to build/views/<block>."""
    from ..fileio import atomic_write_text

    out.mkdir(parents=True, exist_ok=True)
    va = out / f"{block}_model.va"
    atomic_write_text(va, va_text)
    atomic_write_text(out / f"{block}_model.json", json.dumps(params, indent=2) + "\n")
    return {"va": va, "json": out / f"{block}_model.json", "osdi": compile_va(va, bdir / f"{block}_model.osdi"),
            "params": params}


def build(design=None, spec=None, out_dir=None, build_dir=None, corner: pdk.Corner = pdk.TYPICAL) -> dict:
    """Measure, fit, write <out_dir>/lna_model.va and lna_model.json (default <build>/views/lna; the committed copies
    are views/lna), compile to <build>/views/lna/lna_model.osdi."""
    from ..blocks import lna as L

    design = design or L.LnaDesign.load()
    spec = spec or L.LnaSpec.from_file()
    bdir = Path(build_dir) if build_dir else build_views() / "lna"
    p = fit(measure_transistor(design, spec, corner, bdir / "fit"))
    return write_model("lna", p, render_va(p), Path(out_dir) if out_dir else bdir, bdir)


# --------------------------------------------------------------------------- model versus transistor

def compare(design, spec, osdi: Path, corner: pdk.Corner = pdk.TYPICAL, build_dir=None, tran: bool = False) -> dict:
    """Run the LNA benches on the transistor schematic and on the model at `corner`; the errors.
    tran=True also runs the step/kick transient bench on the model (its settle figure)."""
    from ..benches import lna as B

    bdir = Path(build_dir) if build_dir else build_views() / "lna" / "check"
    tr = B.run(design, spec, [corner], build_dir=bdir, tag="_vachk_tr", workers=1, progress=None)[0]
    md = B.run(model_dut(osdi), spec, [corner], build_dir=bdir, tag="_vachk_va", workers=1, progress=None,
               tran=tran)[0]
    ct, cm = tr.curves, md.curves
    band = lambda f: (f >= spec.band_lo - 1) & (f <= spec.band_hi + 1)
    gain_err = float(np.abs(cm.gain_band - ct.gain_band).max())
    sb = band(ct.f_s11)
    s11_err = float(np.abs(cm.s11[sb] - ct.s11[sb]).max())
    nf_err = abs(md.rows["lna.nf"] - tr.rows["lna.nf"])
    return {"corner": corner.name, "gain_err_db": gain_err, "s11_err_db": s11_err, "nf_err_db": float(nf_err),
            "rows_transistor": tr.rows, "rows_model": md.rows,
            "lowgain_drop_err_db": abs(md.rows["lna.lowgain_drop"] - tr.rows["lna.lowgain_drop"]),
            "idd_err_rel": abs(md.rows["lna.idd"] / tr.rows["lna.idd"] - 1),
            "model_settle": md.info.get("settle", math.nan), "curves": (ct, cm)}


def plot_compare(cmp: dict, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ct, cm = cmp["curves"]
    fig, axs = plt.subplots(1, 3, figsize=(11, 3.4))
    for ax, (xa, ya, lab) in zip(axs, (("f_wide", "gain_wide", "gain (dB)"), ("f_s11", "s11", "S11 (dB)"),
                                       ("f_nf", "nf", "NF, source at 290 K (dB)"))):
        ax.plot(getattr(ct, xa) / 1e9, getattr(ct, ya), lw=2.2, label="transistor (schematic)")
        ax.plot(getattr(cm, xa) / 1e9, getattr(cm, ya), "--", lw=1.4, label="Verilog-A model (OSDI)")
        ax.axvspan(3.1, 5.0, color="0.92", zorder=0)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(lab)
        ax.grid(True, alpha=0.4)
        if xa == "f_wide":
            ax.set_xscale("log")
    axs[0].legend(fontsize=7)
    fig.suptitle(f"LNA model versus transistor, {cmp['corner']}: gain err {cmp['gain_err_db']:.2f} dB, "
                 f"S11 err {cmp['s11_err_db']:.2f} dB, NF err {cmp['nf_err_db']:.2f} dB", fontsize=9)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path
