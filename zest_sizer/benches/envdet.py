"""Benches of the envelope detector: op/idd, burst envelope and rise, mismatch MC, noise, sign-off, report.

Bench conventions (every figure here is measured on these benches)
------------------------------------------------------------------
* **Views.**  The same benches run on the schematic netlist (``EnvDetDesign.subckt()``) or on the
  KLayout-PEX netlist of the layout (``build/envdet/envdet_pex.spice``, its extra ``sub!`` port tied to
  the bench's VSS).  A :class:`View` holds the subckt text and the instance line.
* **LNA output impedance** (bench only): per side a source, a series resistor ``R_LNA`` (noiseless) and
  a shunt ``C_LNA`` at the detector input pin.  R_LNA ~ the LNA's last-stage load in parallel with its
  transistors' output resistance; C_LNA its drain and wiring capacitance.
* **Input amplitude at the detector pins.**  The source amplitude is set per corner from an .ac run at
  the carrier so that each detector input pin sees a sine of ``spec.a_side`` peak (opposite phases), as
  the spec defines the burst at the detector input.  The source sweeps whole carrier cycles from ``T0``
  for ``spec.t_burst`` (zero mean, no DC step).
* **Envelope** = max over t >= T0 of (vd(t) - vd0), vd = v(OUTP)-v(OUTN), vd0 = mean of vd over the
  0.5 ns before T0 (the pre-burst value).  **Rise** = time from the first 10 % to the first 90 % crossing
  of that peak change.  **idd** = current out of the VDD source at the static op point.
* **Offset** = sample standard deviation (ddof=1) of the static vd over ``MC_RUNS`` mismatch runs
  (``setseed`` once, then ``mc_source`` + ``op`` per run: the kit's agauss() mismatch is drawn at parse
  time, so every run re-parses the netlist).
* **Noise.**  ``.noise`` of v(OUTP,OUTN) at the static op point gives the output PSD and its rms
  (10 kHz - 20 GHz).  The transient source that reproduces it is added at the OUTPUT (see noise_source).
"""

from __future__ import annotations

import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import pdk
from ..blocks import envdet as E
from ..spice.runner import Deck, Runner

R_LNA = 400.0       # ohm per side
C_LNA = 40e-15      # F per side
T0 = 3e-9           # burst start
T_STOP = 11e-9       # the envelope peaks near 5.5 ns; 0.4 % from a 14 ns / 5 ps run (measured)
T_STEP = 10e-12
PTS_PER_CYCLE = 24
MC_RUNS = 30
MC_SEED = 12345
NOISE_FMIN = 1e4
NOISE_FMAX = 2e10
K_SIGMA = 6.0
DETECT_SEEDS = (1, 2, 3, 4, 5)


def ci_corners() -> list[pdk.Corner]:
    """Typical and the two extremes CI runs (the 81-point grid is for sign-off)."""
    return list(pdk.CI_CORNERS)


_runners: dict = {}


def runner(build_dir=None) -> Runner:
    from ..paths import build_root

    key = str(Path(build_dir) if build_dir else build_root())
    if key not in _runners:
        r = Runner(key)
        # benches run many single-threaded ngspice processes side by side
        r.env = dict(r.env, OMP_NUM_THREADS="1")
        _runners[key] = r
    return _runners[key]


MAX_WORKERS = 4          # parallel ngspice processes (the machine is shared); ZEST_WORKERS overrides


def _workers() -> int:
    env = os.environ.get("ZEST_WORKERS")
    return max(1, int(env) if env else min(MAX_WORKERS, pdk.cores()))


def _map(fn, items):
    items = list(items)
    if len(items) <= 1:
        return [fn(x) for x in items]
    with ThreadPoolExecutor(max_workers=min(_workers(), len(items))) as pool:
        return list(pool.map(fn, items))


# --------------------------------------------------------------------------- views

@dataclass(frozen=True)
class View:
    """What the benches instantiate: netlist text defining the subckt, and the instance line."""

    name: str
    text: str
    dut: str


def schematic_view(d: E.EnvDetDesign) -> View:
    return View("schematic", d.subckt(), "xdut inp inn outp outn vdd vss envdet")


def extracted_view(netlist: Path | str | None = None, cell: str = "envdet", name: str = "extracted") -> View:
    """The KLayout-PEX netlist (default <build>/envdet/envdet_pex.spice), or any netlist file holding the subckt
    `cell` with the block pins (name it, e.g. 'netlist' for a known-answer input of the benches).  Its ports are
    the block pins (the layout ties the substrate to VSS with plain taps); a netlist that also has a sub! port
    gets it tied to the bench's VSS."""
    from . import netlist_subckt

    p = Path(netlist) if netlist else E.build_folder() / "envdet_pex.spice"
    if not p.is_file():
        from ..errors import ZestError

        raise ZestError(f"no extracted netlist at {p}", fix="run `zest-sizer signoff envdet --view extracted` "
                        "(it builds the layout, checks it and extracts it)")
    _, _, ports = netlist_subckt(p, "detector", E.PINS, cell)
    conn = {"INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "VDD": "vdd", "VSS": "vss", "SUB!": "vss"}
    return View(name, f".include {p.resolve()}", f"xdut {' '.join(conn[q.upper()] for q in ports)} {cell}")


def as_view(x) -> View:
    return x if isinstance(x, View) else schematic_view(x)


def _ctx(v: View) -> dict:
    return {"models": str(pdk.models_dir()), "subckt": v.text, "dut": v.dut, "r_lna": R_LNA, "c_lna": C_LNA}


# --------------------------------------------------------------------------- op and bias refinement

def op(d, corners, build_dir=None, tag: str = "") -> list[dict]:
    v = as_view(d)
    deck = Deck.from_template("envdet_op.cir.j2", name=f"envdet_op{tag}", **_ctx(v))
    res = runner(build_dir).run_many(deck, list(corners), workers=_workers(), progress=None)
    out = []
    for r in res:
        t = r.traces()
        out.append({"corner": r.corner.name, "idd": -float(np.real(t["vdd#branch"][0])),
                    "vdiff": float(np.real(t["outp"][0] - t["outn"][0])),
                    "nodes": {k: float(np.real(val[0])) for k, val in t.items() if not k.endswith("#branch")}})
    return out


def idd_grid(d, build_dir=None, tag: str = "_idd") -> list[float]:
    """VDD current at every corner of the 81-point grid."""
    return [r["idd"] for r in op(d, pdk.pvt_grid(), build_dir, tag=tag)]


def refine_rs(d: E.EnvDetDesign, build_dir=None, log=print, tol: float = 0.01) -> E.EnvDetDesign:
    """Adjust the beta-multiplier resistor until i_ref flows at typical (I ~ 1/Rs in weak inversion)."""
    k = d.knobs
    rs = k.r_s
    i = math.nan
    for _ in range(10):
        d = E.from_knobs(E.replace(k, r_s=rs))
        nodes = op(d, [pdk.TYPICAL], build_dir, tag="_rs")[0]["nodes"]
        i = nodes["xdut.nrs"] / d.dev["rs"].r
        if abs(i / k.i_ref - 1) < tol:
            break
        rs = rs * (i / k.i_ref)
    log(f"envdet: Rs = {d.dev['rs'].r:.0f} ohm gives i_ref = {i * 1e6:.2f} uA at typical")
    return d


# --------------------------------------------------------------------------- burst

def _pwl(spec: E.EnvDetSpec) -> str:
    n_cyc = int(round(spec.f_carrier * spec.t_burst))
    per = 1 / spec.f_carrier
    pts = [(0.0, 0.0), (T0, 0.0)]
    for j in range(1, n_cyc * PTS_PER_CYCLE + 1):
        t = j * per / PTS_PER_CYCLE
        pts.append((T0 + t, math.sin(2 * math.pi * spec.f_carrier * t)))
    pts[-1] = (pts[-1][0], 0.0)
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def input_gain(d, spec: E.EnvDetSpec, corners, build_dir=None, tag: str = "") -> list[float]:
    """|v(inp)-v(inn)| per volt of differential source at the carrier, per corner."""
    v = as_view(d)
    deck = Deck.from_template("envdet_ac.cir.j2", name=f"envdet_ac{tag}", f=spec.f_carrier, **_ctx(v))
    res = runner(build_dir).run_many(deck, list(corners), workers=_workers(), progress=None)
    return [float(abs(r.trace("inp", "ac")[0] - r.trace("inn", "ac")[0])) for r in res]


def input_admittance(d, spec: E.EnvDetSpec, corners, build_dir=None, tag: str = "") -> list[dict]:
    """Per-side load the detector puts on the LNA at the carrier: INP driven, INN at AC ground.  Returns the
    shunt capacitance c_in = Im(Y)/w (F) and the shunt resistance r_in = 1/Re(Y) (ohm) per corner."""
    v = as_view(d)
    deck = Deck.from_template("envdet_zin.cir.j2", name=f"envdet_zin{tag}", f=spec.f_carrier, **_ctx(v))
    res = runner(build_dir).run_many(deck, list(corners), workers=_workers(), progress=None)
    out = []
    for c, r in zip(corners, res):
        y = -complex(r.trace("vzp#branch", "ac")[0])
        out.append({"corner": c.name, "c_in": y.imag / (2 * math.pi * spec.f_carrier),
                    "r_in": 1 / y.real if y.real > 0 else math.inf})
    return out


def burst_deck(d, spec: E.EnvDetSpec, tag: str = "", noise: dict | None = None, t_stop: float = T_STOP) -> Deck:
    v = as_view(d)
    ctx = dict(_ctx(v), f_ghz=spec.f_carrier / 1e9, t_burst_ns=spec.t_burst * 1e9, pwl=_pwl(spec),
               noise=bool(noise), tstep=f"{T_STEP:.3g}", tstop=f"{t_stop:.4g}")
    if noise:
        ctx.update(seed=noise["seed"], **shaping_ctx(noise))
    return Deck.from_template("envdet_tran.cir.j2", name=f"envdet_tran{tag}", **ctx)


def measure_burst(t: np.ndarray, vd: np.ndarray) -> dict:
    t = np.real(t)
    vd = np.real(vd)
    pre = (t >= T0 - 0.5e-9) & (t < T0)
    v0 = float(np.mean(vd[pre]))
    after = t >= T0
    dv = vd[after] - v0
    ta = t[after]
    j = int(np.argmax(dv))
    peak = float(dv[j])
    if peak <= 0:
        return {"vout": peak, "rise": math.nan, "v0": v0, "t_peak": float(ta[j])}

    def cross(level):
        k = int(np.argmax(dv >= level))
        if k == 0:
            return float(ta[0])
        return float(np.interp(level, [dv[k - 1], dv[k]], [ta[k - 1], ta[k]]))

    return {"vout": peak, "rise": cross(0.9 * peak) - cross(0.1 * peak), "v0": v0, "t_peak": float(ta[j])}


def burst(d, spec: E.EnvDetSpec, corners, build_dir=None, tag: str = "", keep_wave: bool = False,
          amplitude_scale: float = 1.0) -> list[dict]:
    """Burst bench at each corner (source amplitude set per corner for spec.a_side at the pins)."""
    corners = list(corners)
    v = as_view(d)
    gains = input_gain(v, spec, corners, build_dir, tag)
    deck = burst_deck(v, spec, tag)
    ops = op(v, corners, build_dir, tag=tag)
    r = runner(build_dir)

    def one(i):
        c = corners[i]
        asrc = amplitude_scale * spec.a_side / gains[i]
        res = r.run(deck, c, params={"asrc": asrc})
        t = res.trace("time")
        vd = res.trace("outpn") - res.trace("outn")
        m = measure_burst(t, vd)
        vin = np.real(res.trace("inp") - res.trace("inn"))
        tr = np.real(t)
        sel = (tr > T0 + 0.5e-9) & (tr < T0 + spec.t_burst - 0.25e-9)
        m.update(corner=c.name, idd=ops[i]["idd"], vdiff_static=ops[i]["vdiff"], asrc=asrc,
                 vin_pp_meas=float(vin[sel].max() - vin[sel].min()) if sel.any() else math.nan)
        if keep_wave:
            m["t"] = tr
            m["vd"] = np.real(vd)
        return m

    return _map(one, range(len(corners)))


def measurements(results: list[dict]) -> dict[str, dict[str, float]]:
    return {r["corner"]: {"envdet.vout": r["vout"], "envdet.rise": r["rise"], "envdet.idd": r["idd"]}
            for r in results}


# --------------------------------------------------------------------------- Monte Carlo

def _mc_run(deck_tpl: str, name: str, corner: pdk.Corner, ctx: dict, build_dir=None) -> np.ndarray:
    outfile = "mc_values.txt"
    deck = Deck.from_template(deck_tpl, name=name, outfile=outfile, **ctx)
    r = runner(build_dir)
    rd = r.run_dir(deck, corner)
    if (rd / outfile).exists():
        (rd / outfile).unlink()
    res = r.run(deck, corner)
    vals = [float(line.split("=")[-1]) for line in (res.run_dir / outfile).read_text().splitlines() if "=" in line]
    return np.array(vals)


def mc_pair(model: str = pdk.NMOS, w: float = 1e-6, l: float = 0.5e-6, runs: int = 200, seed: int = 1,
            corner: pdk.Corner = pdk.TYPICAL, build_dir=None) -> np.ndarray:
    """vth(xm1) - vth(xm2) of two identical devices over `runs` mismatch runs (MC set-up check)."""
    c = pdk.Corner(corner.mos, corner.res, corner.vdd, corner.temp, mismatch=True)
    kind = "n" if model == pdk.NMOS else "p"
    return _mc_run("envdet_mcpair.cir.j2", f"envdet_mcpair_{kind}_s{seed}", c,
                   {"model": model, "w": w, "l": l, "runs": runs, "seed": seed}, build_dir)


def mc_offset(d, corner: pdk.Corner = pdk.TYPICAL, seed: int = MC_SEED, runs: int = MC_RUNS,
              build_dir=None, tag: str = "") -> np.ndarray:
    """Static v(OUTP)-v(OUTN) over `runs` mismatch runs (mos and res _mismatch sections, re-parsed per run)."""
    v = as_view(d)
    c = pdk.Corner(corner.mos, corner.res, corner.vdd, corner.temp, mismatch=True)
    return _mc_run("envdet_mc.cir.j2", f"envdet_mc{tag}_s{seed}", c, dict(_ctx(v), runs=runs, seed=seed), build_dir)


def mc_corners() -> list[pdk.Corner]:
    return ci_corners()


def mc_all(d, corners=None, seed: int = MC_SEED, build_dir=None, tag: str = "") -> dict:
    corners = list(corners or mc_corners())
    vals = _map(lambda c: mc_offset(d, c, seed, MC_RUNS, build_dir, tag), corners)
    return {c.name: v for c, v in zip(corners, vals)}


# --------------------------------------------------------------------------- noise

def noise(d, corner: pdk.Corner = pdk.TYPICAL, build_dir=None, tag: str = "",
          fmin: float = NOISE_FMIN, fmax: float = NOISE_FMAX, ppd: int = 40) -> dict:
    """Output noise of v(OUTP,OUTN) at the static op point: spectrum (one-sided V^2/Hz) and rms."""
    v = as_view(d)
    deck = Deck.from_template("envdet_noise.cir.j2", name=f"envdet_noise{tag}", fmin=fmin, fmax=fmax, ppd=ppd,
                              **_ctx(v))
    res = runner(build_dir).run(deck, corner)
    f = np.real(res.trace("frequency", "noise1"))
    s = np.real(res.trace("onoise_spectrum", "noise1")) ** 2
    var = float(np.real(res.trace("onoise_total", "noise2")[0])) ** 2
    return {"corner": corner.name, "f": f, "psd": s, "var": var, "var_trapz": float(np.trapezoid(s, f)),
            "sigma": math.sqrt(var), "s_peak": float(s.max()), "f_peak": float(f[int(np.argmax(s))])}


def _half_power_band(nz: dict) -> tuple[float, float]:
    f, s = nz["f"], nz["psd"]
    j = int(np.argmax(s))
    half = s[j] / 2
    lo = f[:j + 1][s[:j + 1] < half]
    hi = f[j:][s[j:] < half]
    return (float(lo[-1]) if lo.size else float(f[0]), float(hi[0]) if hi.size else float(f[-1]))


def shaping_response(f: np.ndarray, src: dict) -> np.ndarray:
    """|H(f)|^2 of the bench's shaping network: n_hp buffered high-pass RCs at f_hp, n_lp low-pass RCs at f_lp."""
    x = (f / src["f_hp"]) ** 2
    y = (f / src["f_lp"]) ** 2
    return (x / (1 + x)) ** src["n_hp"] / (1 + y) ** src["n_lp"]


def noise_source(nz: dict, ts: float = 100e-12) -> dict:
    """A repeatable transient source reproducing the .noise output spectrum of one corner.

    trrandom gaussian sample-and-hold (period ts, std sigma; one-sided PSD 2 sigma^2 ts sinc^2(f ts)), shaped
    by n_hp buffered high-pass and n_lp low-pass RC sections (noiseless, bench only) whose orders and corners
    are fitted to the .noise PSD (least squares in dB over the band within 20 dB of the peak); sigma then
    makes the shaped variance equal to the .noise variance.  check_noise() compares the transient with .noise.
    The source is added at the OUTPUT: .noise gives the detector's own baseband noise at its output, the
    burst adds to it linearly there, and an input-side RF source would reach the output only through the
    square law (a different, signal-dependent path).  trrandom + `.options seed` repeats exactly; trnoise
    does not repeat under any seed setting here."""
    f, s = nz["f"], nz["psd"]
    band = s >= s.max() / 100
    fb, lsb = f[band], np.log10(s[band])
    fpk = nz["f_peak"]
    best = None
    for n_hp in (1, 2, 3):
        for n_lp in (1, 2, 3, 4):
            for f_hp in np.logspace(math.log10(fpk / 50), math.log10(fpk * 2), 30):
                for f_lp in np.logspace(math.log10(fpk / 2), math.log10(fpk * 50), 30):
                    m = np.log10(shaping_response(fb, {"f_hp": f_hp, "f_lp": f_lp, "n_hp": n_hp, "n_lp": n_lp}))
                    off = np.mean(lsb - m)
                    err = float(np.mean((lsb - m - off) ** 2))
                    if best is None or err < best[0]:
                        best = (err, n_hp, n_lp, f_hp, f_lp)
    err, n_hp, n_lp, f_hp, f_lp = best
    src = {"ts": ts, "n_hp": n_hp, "n_lp": n_lp, "f_hp": float(f_hp), "f_lp": float(f_lp),
           "fit_rms_db": 10 * math.sqrt(err)}
    ff = np.logspace(math.log10(NOISE_FMIN), math.log10(0.5 / ts), 6000)
    g = np.trapezoid(shaping_response(ff, src) * np.sinc(ff * ts) ** 2, ff)
    src["sigma"] = math.sqrt(nz["var"] / (2 * ts * g))
    return src


def shaping_ctx(src: dict) -> dict:
    """Template values of the shaping network: 1 kohm resistors, capacitors from the corner frequencies."""
    return {"ts": f"{src['ts']:.4g}", "nsig": f"{src['sigma']:.6g}", "n_hp": src["n_hp"], "n_lp": src["n_lp"],
            "chp": f"{1 / (2 * math.pi * 1e3 * src['f_hp']):.6g}",
            "clp": f"{1 / (2 * math.pi * 1e3 * src['f_lp']):.6g}"}


def noise_tran(src: dict, seed: int = 1, t_stop: float | None = None, build_dir=None, corner=pdk.TYPICAL) -> dict:
    """Transient of the output-noise source alone (the same source and network the burst bench adds to
    v(OUTP)): variance and Welch PSD, the trace resampled uniformly at the source period."""
    t_stop = t_stop or 20e-6
    deck = Deck.from_template("envdet_nzsrc.cir.j2", name=f"envdet_nzsrc_s{seed}", seed=seed,
                              tstop=f"{t_stop:.4g}", **shaping_ctx(src))
    res = runner(build_dir).run(deck, corner)
    t = np.real(res.trace("time"))
    v = np.real(res.trace("nz"))
    settle = 10 / (2 * math.pi * src["f_hp"])
    tu = np.arange(settle, t_stop, src["ts"])
    vu = np.interp(tu, t, v)
    f, psd = _welch(vu, src["ts"])
    return {"var": float(np.var(vu)), "t": tu, "v": vu, "f": f, "psd": psd, "t_stop": t_stop}


def _welch(v: np.ndarray, dt: float, nseg: int = 16):
    n = len(v) // nseg
    win = np.hanning(n)
    acc = 0
    for k in range(nseg):
        x = v[k * n:(k + 1) * n]
        x = (x - x.mean()) * win
        acc = acc + np.abs(np.fft.rfft(x)) ** 2
    psd = 2 * acc / nseg * dt / np.sum(win ** 2)
    return np.fft.rfftfreq(n, dt), psd


def check_noise(nz: dict, tr: dict, src: dict) -> dict:
    """Transient against .noise: variance ratio and mean PSD ratio (dB) over the band where the .noise
    PSD is within 10 dB of its peak, in log-spaced bins (Welch estimate averaged per bin)."""
    db_var = 10 * math.log10(tr["var"] / nz["var"])
    f_lo = float(nz["f"][nz["psd"] >= nz["s_peak"] / 10][0])
    f_hi = float(nz["f"][nz["psd"] >= nz["s_peak"] / 10][-1])
    edges = np.logspace(math.log10(max(f_lo, 4 / (tr["t_stop"]))), math.log10(f_hi), 13)
    ratios = []
    for a, b in zip(edges[:-1], edges[1:]):
        sel = (tr["f"] >= a) & (tr["f"] < b)
        if sel.sum() < 3:
            continue
        ref = np.interp(tr["f"][sel], nz["f"], nz["psd"])
        ratios.append(float(np.mean(tr["psd"][sel]) / np.mean(ref)))
    db_band = [10 * math.log10(r) for r in ratios]
    return {"db_var": db_var, "db_psd_bins": db_band, "db_psd_mean": float(np.mean(db_band)),
            "db_psd_maxabs": float(np.max(np.abs(db_band))), "band": (f_lo, f_hi)}


MF_T_STOP = 400e-9      # long enough for the AC-coupled chain to settle after the burst


def matched_filter_snr(wave_t: np.ndarray, wave_v: np.ndarray, nz: dict) -> float:
    """Estimate of the envelope/sigma an ideal linear post-filter could reach at this output (a bound for a
    linear chain; the chain compresses at strong corners, so it is an estimate):
    SNR^2 = 2 int |Y(f)|^2 / S(f) df, Y the spectrum of the noiseless envelope response (a run long enough
    to settle, see matched_filter_bound), S the .noise PSD (one-sided)."""
    dt = 20e-12
    tu = np.arange(wave_t[0], wave_t[-1], dt)
    y = np.interp(tu, wave_t, wave_v)
    y = y - y[tu < T0].mean()
    n = 1 << int(math.ceil(math.log2(len(y) * 4)))
    Y = np.fft.rfft(y, n) * dt
    f = np.fft.rfftfreq(n, dt)
    # only where the output noise is within 60 dB of its peak: beyond the chain's bandwidth both spectra fall
    # steeply and their ratio is numerical residue of the transient, not signal
    band = nz["f"][nz["psd"] >= nz["s_peak"] * 1e-6]
    sel = (f >= band[0]) & (f <= band[-1])
    S = np.exp(np.interp(np.log(f[sel]), np.log(nz["f"]), np.log(nz["psd"])))
    return float(math.sqrt(2 * np.trapezoid(np.abs(Y[sel]) ** 2 / S, f[sel])))


def matched_filter_bound(d, spec: E.EnvDetSpec, corner, nz: dict, build_dir=None, tag: str = "") -> float:
    v = as_view(d)
    g = input_gain(v, spec, [corner], build_dir, tag=f"_mf{tag}")[0]
    deck = burst_deck(v, spec, tag=f"_mf{tag}", t_stop=MF_T_STOP)
    res = runner(build_dir).run(deck, corner, params={"asrc": spec.a_side / g})
    return matched_filter_snr(np.real(res.trace("time")), np.real(res.trace("outpn") - res.trace("outn")), nz)


def detect_with_noise(d, spec: E.EnvDetSpec, corner, seeds=DETECT_SEEDS, k_sigma: float = K_SIGMA,
                      build_dir=None, amplitude_scale: float = 1.0, nz: dict | None = None,
                      tag: str = "", noise_scale: float = 1.0) -> dict:
    """Burst plus that corner's output noise, one run per seed.  The threshold is k_sigma x the corner's
    .noise rms above the static (noise-free) differential output; detected when vd crosses it within
    8 ns of the burst start.  The 3 ns before the burst are checked for false crossings too.
    noise_scale scales the injected noise and the threshold together (a check of the bench itself)."""
    v = as_view(d)
    nz = nz or noise(v, corner, build_dir, tag=f"_det_{corner.name}")
    src = noise_source(nz)
    src = dict(src, sigma=src["sigma"] * noise_scale)
    gains = input_gain(v, spec, [corner], build_dir, tag=f"_det{tag}")
    vd0 = op(v, [corner], build_dir, tag=f"_det{tag}")[0]["vdiff"]
    asrc = amplitude_scale * spec.a_side / gains[0]
    thr = k_sigma * nz["sigma"] * noise_scale

    def one(seed):
        deck = burst_deck(v, spec, tag=f"_det{tag}_s{seed}", noise=dict(src, seed=seed))
        res = runner(build_dir).run(deck, corner, params={"asrc": asrc})
        t = np.real(res.trace("time"))
        vd = np.real(res.trace("outpn") - res.trace("outn")) - vd0
        win = (t >= T0) & (t <= T0 + 8e-9)
        pre = (t >= 0.5e-9) & (t < T0)
        return {"seed": seed, "peak": float(vd[win].max()), "detected": bool(vd[win].max() >= thr),
                "pre_max": float(vd[pre].max()), "false_alarm": bool(vd[pre].max() >= thr)}

    runs = _map(one, list(seeds))
    return {"corner": corner.name, "threshold": thr, "sigma": nz["sigma"] * noise_scale, "k_sigma": k_sigma,
            "runs": runs, "amplitude_scale": amplitude_scale, "noise_scale": noise_scale,
            "all_detected": all(r["detected"] for r in runs), "any_false_alarm": any(r["false_alarm"] for r in runs)}


# --------------------------------------------------------------------------- sign-off

def signoff(view: str = "schematic", corners=None, design: E.EnvDetDesign | None = None,
            spec_path=E.SPEC_DEFAULT, build_dir=None, out_dir=None, with_mc: bool = True, log=print,
            extracted: Path | str | None = None, layout: dict | None = None):
    """Burst bench (vout, rise, idd) over `corners` (default: the 81-point grid) and the mismatch MC (offset
    at typical and the two extremes) on the schematic or the extracted view; writes <out_dir>/signoff.json
    and returns the CheckReport.  `layout` (DRC/LVS/area facts) is recorded for the extracted view."""
    from ..checker import check, write_signoff
    from ..spec import load_spec

    d = design or E.EnvDetDesign.load()
    v = schematic_view(d) if view == "schematic" else extracted_view(extracted or E.build_folder() / "envdet_pex.spice")
    spec = E.EnvDetSpec.from_file(spec_path)
    corners = list(corners or pdk.pvt_grid())
    t0 = time.perf_counter()
    res = burst(v, spec, corners, build_dir=build_dir, tag=f"_so_{view}")
    meas = measurements(res)
    zin = input_admittance(v, spec, corners, build_dir=build_dir, tag=f"_so_{view}")
    mc = {}
    if with_mc:
        mc = mc_all(v, build_dir=build_dir, tag=f"_{view}")
        for name, vals in mc.items():
            meas.setdefault(name.replace("_mm", ""), {})["envdet.offset_sigma"] = float(np.std(vals, ddof=1))
    rows = load_spec(spec_path).rows_for("envdet")
    if not with_mc:
        rows = [r for r in rows if r.id != "envdet.offset_sigma"]
    rep = check(meas, rows)
    out = Path(out_dir or E.build_folder())
    layout = layout or {}
    extra = {"design": str(out / "design.json"), "runtime_s": round(time.perf_counter() - t0, 1),
             "measurements": meas,
             "burst": [{k: val for k, val in r.items() if k not in ("t", "vd")} for r in res],
             "input_load": {"c_in_max_fF": max(z["c_in"] for z in zin) * 1e15,
                            "c_in_max_corner": max(zin, key=lambda z: z["c_in"])["corner"],
                            "r_in_min_kohm": min(z["r_in"] for z in zin) / 1e3,
                            "c_in_typ_fF": next((z["c_in"] * 1e15 for z in zin if z["corner"] == pdk.TYPICAL.name),
                                                None),
                            "limit_fF": E.C_IN_MAX * 1e15, "per_corner": zin},
             "mc_sigma_mV": {k: float(np.std(val, ddof=1)) * 1e3 for k, val in mc.items()},
             "mc_values_V": {k: [float(x) for x in val] for k, val in mc.items()},
             "bench": {"r_lna": R_LNA, "c_lna": C_LNA, "a_side": spec.a_side, "mc_runs": MC_RUNS,
                       "mc_seed": MC_SEED, "netlist": v.text if view == "extracted" else "schematic subckt"},
             "layout": {k: val for k, val in layout.items() if k not in ("drc", "lvs", "area_mm2")}}
    write_signoff(rep, "envdet", view, len(corners), out / "signoff.json", drc=layout.get("drc"),
                  lvs=layout.get("lvs"), area_mm2=layout.get("area_mm2"), extra=extra)
    (out / f"signoff_{view}.json").write_text((out / "signoff.json").read_text())
    log(rep.table())
    return rep


# --------------------------------------------------------------------------- report

def _plot_waves(path: Path, waves: dict, spec: E.EnvDetSpec, title: str) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 3.5))
    for name, w in waves.items():
        ax.plot(w["t"] * 1e9, (w["vd"] - w["v0"]) * 1e3, label=name)
    ax.axvspan(T0 * 1e9, (T0 + spec.t_burst) * 1e9, color="0.9", label="burst")
    ax.axhline(spec.vout_min * 1e3, ls="--", color="k", lw=0.8, label="limit")
    ax.set_xlabel("t (ns)")
    ax.set_ylabel("v(OUTP)-v(OUTN) - pre-burst (mV)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def _plot_mc(path: Path, mc: dict) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 3.2))
    for name, v in mc.items():
        ax.hist(np.asarray(v) * 1e3, bins=12, alpha=0.5, label=f"{name}: sigma {np.std(v, ddof=1) * 1e3:.2f} mV")
    ax.set_xlabel("static v(OUTP)-v(OUTN) (mV)")
    ax.set_ylabel("runs")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def _plot_noise(path: Path, nz: dict, tr: dict, src: dict, det: dict) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 3.4))
    a1.loglog(nz["f"], np.sqrt(nz["psd"]) * 1e9, label=".noise (output)")
    sel = tr["f"] > 0
    a1.loglog(tr["f"][sel], np.sqrt(tr["psd"][sel]) * 1e9, alpha=0.6, label="trrandom transient (Welch)")
    a1.set_xlabel("f (Hz)")
    a1.set_ylabel("nV/rtHz")
    a1.set_xlim(1e5, 3e9)
    a1.legend(fontsize=7)
    a1.grid(alpha=0.3, which="both")
    for r in det.get("waves", []):
        a2.plot(r["t"] * 1e9, r["vd"] * 1e3, lw=0.6, label=f"seed {r['seed']}")
    a2.axhline(det["threshold"] * 1e3, color="k", ls="--", lw=0.8, label=f"{det['k_sigma']:g} sigma")
    a2.axvspan(T0 * 1e9, (T0 + 2e-9) * 1e9, color="0.9")
    a2.set_xlabel("t (ns)")
    a2.set_ylabel("vd - static (mV)")
    a2.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


# --------------------------------------------------------------------------- noise study (report + tests)

def noise_study(d, spec: E.EnvDetSpec, corners, build_dir=None, seeds=DETECT_SEEDS, k_sigma: float = K_SIGMA,
                tag: str = "", log=print) -> dict:
    """At each corner: .noise, the transient-source check, the burst with noise in every seed at k_sigma,
    the matched-filter estimate, and the input scale 6 sigma would need were the chain square-law throughout."""
    v = as_view(d)
    out = {}
    for c in corners:
        nz = noise(v, c, build_dir, tag=f"{tag}_{c.name}")
        src = noise_source(nz)
        tr = noise_tran(src, seed=1, build_dir=build_dir)
        chk = check_noise(nz, tr, src)
        wave = burst(v, spec, [c], build_dir=build_dir, tag=f"_nzw{tag}", keep_wave=True)[0]
        snr_env = wave["vout"] / nz["sigma"]
        snr_mf = matched_filter_bound(v, spec, c, nz, build_dir, tag=f"{tag}_{c.name}")
        det = detect_with_noise(v, spec, c, seeds=seeds, k_sigma=k_sigma, build_dir=build_dir, nz=nz, tag=tag)
        # input scale at which the envelope would sit at (k_sigma + 2) sigma, were the chain linear in the
        # square of the input (it is not: the stages compress long before; an estimate, not a measurement)
        scale = math.sqrt((k_sigma + 2) / max(snr_env, 1e-9))
        out[c.name] = {"noise": nz, "source": src, "tran": tr, "check": chk, "vout": wave["vout"],
                       "snr_envelope": snr_env, "snr_matched_bound": snr_mf, "detect": det, "scale_needed": scale}
        log(f"envdet noise {c.name}: sigma {nz['sigma'] * 1e3:.2f} mV, envelope {wave['vout'] * 1e3:.2f} mV = "
            f"{snr_env:.3f} sigma (matched-filter estimate {snr_mf:.3f}); transient vs .noise {chk['db_var']:+.2f} dB "
            f"(PSD {chk['db_psd_mean']:+.2f} dB); {k_sigma:g} sigma: "
            f"{sum(r['detected'] for r in det['runs'])}/{len(det['runs'])} seeds")
    return out


# --------------------------------------------------------------------------- command line

def cli_size(args) -> int:
    spec = E.EnvDetSpec.from_file(args.spec)
    out = Path(args.build) / "envdet"
    d = E.size(spec, out_dir=out, build_dir=Path(args.build))
    for role, size_, desc in d.devices_table():
        print(f"{role:6s} {size_:45s} {desc}")
    print(f"wrote {out / 'design.json'}, {out / 'envdet.spice'}, {out / 'envdet.cdl'}")
    return 0


def cli_signoff(args) -> int:
    out = Path(args.build) / "envdet"
    d = E.EnvDetDesign.load(out / "design.json")
    corners = pdk.pvt_grid() if args.corners == "all" else ci_corners()
    layout = None
    if args.view == "extracted":
        from ..layout import envdet as L

        facts = L.signoff_layout(d, out)
        layout = {"drc": facts["drc"], "lvs": facts["lvs"], "area_mm2": facts["area_mm2"],
                  "gds": facts["gds"], "pex": facts.get("pex"), "lef": facts.get("lef"),
                  "generator": facts.get("generator")}
        if "pex" not in facts:
            print("layout not clean: no extraction; see build/envdet/envdet_signoff_layout.json")
            return 1
    rep = signoff(args.view, corners, d, args.spec, build_dir=Path(args.build), out_dir=out,
                  with_mc=not args.no_mc, extracted=out / "envdet_pex.spice", layout=layout)
    print(f"wrote {out / 'signoff.json'} ({args.view} view, {len(corners)} corners)")
    ok = rep.ok and (layout is None or (layout["drc"]["violations"] == 0 and layout["lvs"]["match"]
                                        and layout["lvs"]["fingers_match"]))
    return 0 if ok else 1


def cli_report(args) -> int:
    doc = report(spec_path=args.spec, build_dir=Path(args.build), out_dir=Path(args.build) / "envdet",
                 doc=getattr(args, "out", None))
    print(f"wrote {doc}")
    return 0


# --------------------------------------------------------------------------- report

def _row_lines(rec: dict) -> list[str]:
    lines = ["| row | limit | worst | worst corner | margin | verdict |", "|---|---|---|---|---|---|"]
    for r in rec["rows"]:
        def f(x):
            return "n/a" if x is None else f"{x:.4g} {r['unit']}"
        lines.append(f"| {r['id']} | {r['sense']} {f(r['limit'])} | {f(r['worst'])} | {r['worst_corner']} | "
                     f"{f(r['margin'])} | {'PASS' if r['pass'] else 'FAIL'}{(' (' + r['note'] + ')') if r['note'] else ''} |")
    return lines


def report(design: E.EnvDetDesign | None = None, spec_path=E.SPEC_DEFAULT, build_dir=None, out_dir=None,
           doc=None, log=print) -> Path:
    """The report (default <build>/envdet/envdet.md; docs/envdet.md is the committed copy) from
    build/envdet/signoff_{schematic,extracted}.json plus fresh waveform, noise and detection runs; plots under
    build/envdet."""
    out = Path(out_dir or E.build_folder())
    doc = Path(doc) if doc else out / "envdet.md"
    d = design or E.EnvDetDesign.load(out / "design.json")
    spec = E.EnvDetSpec.from_file(spec_path)
    recs = {}
    for view in ("schematic", "extracted"):
        p = out / f"signoff_{view}.json"
        if p.is_file():
            recs[view] = json.loads(p.read_text())
    t0 = time.perf_counter()
    sch = schematic_view(d)
    worst_name = min(recs["schematic"]["burst"], key=lambda r: r["vout"])["corner"] if "schematic" in recs \
        else pdk.SLOW_HOT.name
    worst = next(c for c in pdk.pvt_grid() if c.name == worst_name)
    waves = {}
    for view, v in [("schematic", sch)] + ([("extracted", extracted_view(out / "envdet_pex.spice"))]
                                            if (out / "envdet_pex.spice").is_file() else []):
        for w in burst(v, spec, [pdk.TYPICAL, worst], build_dir=build_dir, tag=f"_rep_{view}", keep_wave=True):
            waves[f"{view} {w['corner']}"] = {"t": w["t"], "vd": w["vd"], "v0": w["v0"]}
    _plot_waves(out / "burst.png", waves, spec, "burst response (10 mVpp, 4 GHz, 2 ns at the input pins)")
    mc = {k: np.array(v) for k, v in recs.get("schematic", {}).get("mc_values_V", {}).items()}
    if mc:
        _plot_mc(out / "mc_hist.png", mc)
    study = noise_study(sch, spec, [pdk.TYPICAL, worst], build_dir=build_dir, tag="_rep", log=log)
    for name, s in study.items():
        det = dict(s["detect"])
        # waveforms of two seeds for the plot
        src = s["source"]
        det["waves"] = []
        gains = input_gain(sch, spec, [next(c for c in pdk.pvt_grid() if c.name == name)], build_dir, tag="_repw")
        vd0 = op(sch, [next(c for c in pdk.pvt_grid() if c.name == name)], build_dir, tag="_repw")[0]["vdiff"]
        for seed in list(DETECT_SEEDS)[:2]:
            deck = burst_deck(sch, spec, tag=f"_repw_s{seed}", noise=dict(src, seed=seed))
            res = runner(build_dir).run(deck, next(c for c in pdk.pvt_grid() if c.name == name),
                                        params={"asrc": spec.a_side / gains[0]})
            det["waves"].append({"seed": seed, "t": np.real(res.trace("time")),
                                 "vd": np.real(res.trace("outpn") - res.trace("outn")) - vd0})
        _plot_noise(out / f"noise_{name}.png", s["noise"], s["tran"], src, det)
    rt = time.perf_counter() - t0

    L = ["# Envelope detector (generated by `zest-sizer report envdet`)", "",
         "Generated from `build/envdet/signoff_schematic.json`, `build/envdet/signoff_extracted.json` and fresh "
         "runs of the benches in `zest_sizer/benches/envdet.py`; every number below was measured by the tool.", "",
         "## Topology", "", E.__doc__.split("---\n", 1)[1].split("No ideal element")[0].strip(), "",
         "No ideal element is in the block: every R is a kit rppd (odd series pieces of at most 12 um, folded), every "
         "C a kit cmim, every transistor a kit lv MOS (sg13_lv_nmos / sg13_lv_pmos). Pins, in order: `INP INN OUTP OUTN VDD VSS`; the output is differential.", "",
         "## Sizes", "", f"Design note: {d.note}", "", "| role | size | what |", "|---|---|---|"]
    L += [f"| {a} | {b} | {c} |" for a, b, c in d.devices_table()]
    for view, rec in recs.items():
        L += ["", f"## Spec table, {view} view ({rec['corners']} PVT corners; offset at 3 corners, "
              f"{rec['bench']['mc_runs']} MC runs, seed {rec['bench']['mc_seed']})", ""] + _row_lines(rec)
        L += ["", "MC sigma of the static differential output: " + ", ".join(
            f"{k} {v:.3f} mV" for k, v in rec.get("mc_sigma_mV", {}).items())]
        zl = rec.get("input_load")
        if zl:
            L += ["", f"Load on the LNA per input pin at {spec.f_carrier / 1e9:g} GHz (INP driven, INN at AC ground): "
                  f"shunt C {zl['c_in_typ_fF']:.2f} fF at typical, at most {zl['c_in_max_fF']:.2f} fF "
                  f"({zl['c_in_max_corner']}), budget {zl['limit_fF']:.1f} fF; parallel R at least "
                  f"{zl['r_in_min_kohm']:.2f} kohm."]
    if recs:
        from ..views.datasheet import ci_lines
        L += [""] + ci_lines(recs)
    ex = recs.get("extracted", {})
    lay = ex.get("layout", {})
    if ex:
        L += ["", "## Layout", "",
              f"Generated by `zest_sizer/layout/envdet.py` ({lay.get('generator', '?')}) from SG13_dev PCells with our "
              f"own placement and channel routing: {ex.get('area_mm2', 0):.4f} mm2. "
              f"DRC ({ex['drc'].get('deck')}): **{ex['drc']['violations']} violations** (counted from the lyrdb). "
              f"LVS (kit deck, deep, parsed from the lvsdb): **{'match' if ex['lvs']['match'] else 'MISMATCH'}**, our "
              f"finger check: **{'match' if ex['lvs'].get('fingers_match') else 'DIFFER'}**.", ""]
        if lay.get("pex"):
            p = lay["pex"]
            L += [f"KLayout-PEX 2.5D RC: {p['n_res']} resistors, {p['n_cap']} capacitors ({p['total_cap_fF']:.0f} fF "
                  f"total) in `build/envdet/envdet_pex.spice`; device check against the schematic: "
                  f"{'ok' if p['ok'] else p['problems']}.", ""]
        if lay.get("lef"):
            L += [f"LEF (Magic): `build/envdet/envdet.lef`, checker: "
                  f"{'every pin, USE and SIZE agree with the GDS' if lay['lef']['ok'] else lay['lef']['problems']}.", ""]
        L += ["![layout](../build/envdet/envdet.png)"]
    L += ["", "## Burst", "",
          f"Bench: LNA output impedance {R_LNA:.0f} ohm + {C_LNA * 1e15:.0f} fF per side (noiseless, bench only); "
          f"{spec.vin_pp * 1e3:g} mVpp differential = {spec.a_side * 1e3:g} mV peak per side in opposite phase at the "
          f"detector pins (source amplitude set per corner from an .ac run), {spec.f_carrier / 1e9:g} GHz for "
          f"{spec.t_burst * 1e9:g} ns from t = {T0 * 1e9:g} ns. Worst schematic corner for the envelope: {worst_name}.",
          "", "![burst](../build/envdet/burst.png)", "",
          "After the burst the AC-coupled chain swings below its baseline before it recovers (every coupling "
          "network gives back the charge the pulse put on it, and the stages compress at the strong corners); "
          f"within the {T_STOP * 1e9:g} ns window:", ""]
    for name, w in waves.items():
        y = w["vd"] - w["v0"]
        j = int(np.argmax(y))
        L.append(f"- {name}: peak {y[j] * 1e3:.1f} mV at {w['t'][j] * 1e9:.2f} ns, lowest after it "
                 f"{y[j:].min() * 1e3:.1f} mV")
    L += ["", "## Mismatch Monte Carlo", "",
          f"{MC_RUNS} runs per corner, seed {MC_SEED}: `setseed` once, then `mc_source` + `op` per run, so the kit's "
          "agauss() mismatch of the mos and res `_mismatch` sections is drawn anew each run. The same seed gives "
          "the same numbers and another seed other numbers (tests); the set-up was first checked on two identical "
          "devices (sigma of delta-Vth against the kit's Pelgrom coefficient).", "",
          "![mc](../build/envdet/mc_hist.png)", "", "## Noise", "",
          "Output noise of v(OUTP,OUTN) from `.noise` at the static op point (10 kHz - 20 GHz). The transient "
          "source is a `trrandom` gaussian sample-and-hold (`.options seed`, repeatable; `trnoise` does not repeat "
          "here) shaped by buffered high-pass and low-pass RC sections (noiseless, bench only) whose orders and "
          "corners are fitted to the .noise spectrum, its sigma set so the shaped variance equals the .noise "
          "variance; it is added at the OUTPUT: .noise gives the detector's own baseband noise there, the burst adds "
          "to it linearly there, and an input-side RF source would reach the output only through the square law. "
          "The check compares the transient's variance and its Welch PSD (log bins over the band within 10 dB of "
          "the peak) with .noise. "
          f"Detection: the envelope (burst + that corner's noise) must cross {K_SIGMA:g} x the corner's .noise rms "
          "above the static output within 8 ns of the burst start, in every seed; the 3 ns before the burst are "
          "checked for false crossings.", "",
          "| corner | output noise sigma (mV) | envelope (mV) | envelope / sigma | matched-filter estimate | transient vs .noise: variance, mean PSD in band | detected at 6 sigma | false alarms | input for 6+2 sigma if square-law held |",
          "|---|---|---|---|---|---|---|---|---|"]
    for name, s in study.items():
        c = s["check"]
        L.append(f"| {name} | {s['noise']['sigma'] * 1e3:.1f} | {s['vout'] * 1e3:.2f} | {s['snr_envelope']:.3f} | "
                 f"{s['snr_matched_bound']:.3f} | {c['db_var']:+.2f} dB, {c['db_psd_mean']:+.2f} dB (worst bin "
                 f"{c['db_psd_maxabs']:.1f} dB) | {sum(r['detected'] for r in s['detect']['runs'])}/"
                 f"{len(s['detect']['runs'])} | {sum(r['false_alarm'] for r in s['detect']['runs'])} | "
                 f"x{s['scale_needed']:.1f} ({s['scale_needed'] * spec.vin_pp * 1e3:.0f} mVpp) |")
    all_det = all(s["detect"]["all_detected"] for s in study.values())
    L += ["", ("**Detection at 6 sigma: met in every seed at both corners.**" if all_det else
               "**Detection at 6 sigma is NOT met at the spec input.** The detector's own output noise is far above the "
               "burst envelope, and a matched filter on this output would do no better (the estimate in the table: "
               "SNR^2 = 2 int |Y|^2/S over the band within 60 dB of the noise peak, Y the simulated envelope's "
               "spectrum): the limit sits in the square-law front end, not in the filtering. The envelope grows as "
               "a^2 (a = 2.5 mV per gate: the current change is I (gm/ID)^2 a^2 / 2, a few tens of nA), while every "
               "noise at the squarer's gates that is not equal and opposite on the two gates passes LINEARLY to the "
               "common drain: the gate-bias resistors' kT/C (each gate node is only the 0.2 pF coupling cap plus "
               "the gate, as the load on the LNA must stay small) and the squarer's and loads' channel noise "
               "(hundreds of nA in the envelope band). Reaching 6 sigma at 10 mVpp needs RF gain ahead of the "
               "square law (several times at 4 GHz, within the current budget) or a larger input; the last column "
               "is an estimate only (the gain stages compress long before). The bench itself is checked in the "
               "tests: with the injected noise scaled down it detects in every seed, with the burst off it detects "
               "nothing.")]
    for name in study:
        L += ["", f"![noise {name}](../build/envdet/noise_{name}.png)"]
    L += ["", "## Runtimes", "", f"- report runs (waveforms, noise study): {rt:.0f} s"]
    for view, rec in recs.items():
        L.append(f"- {view} sign-off (burst grid + MC): {rec.get('runtime_s', 0):.0f} s")
    from ..fileio import atomic_write_text

    return atomic_write_text(Path(doc), "\n".join(L) + "\n")
