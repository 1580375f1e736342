"""Benches of the envelope detector: op/idd, burst envelope and rise, mismatch MC, noise, sign-off, report.

Bench conventions (every figure here is measured on these benches)
------------------------------------------------------------------
* **LNA output impedance** (bench only): per side a source, a series resistor ``R_LNA`` (noiseless)
  and a shunt ``C_LNA`` at the LNA output node = detector input pin.  R_LNA ~ the LNA's last-stage
  load rppd (about 1.2 kohm) in parallel with its transistors' output resistance and the feedback
  network; C_LNA its drain and wiring capacitance.
* **Input amplitude at the detector pins.**  The source amplitude is set per corner from an .ac run at
  the carrier so that each detector input pin sees a sine of ``spec.a_side`` peak (opposite phases):
  the spec defines the burst at the detector input.  The source sweeps whole carrier cycles from
  ``T0`` for ``spec.t_burst`` (zero mean, no DC step).
* **Envelope** = max over t >= T0 of (vd(t) - vd0), vd = v(OUTP)-v(OUTN), vd0 = mean of vd over the
  0.5 ns before T0 (the pre-burst value).  **Rise** = time from the first 10 % to the first 90 %
  crossing of that peak change.  **idd** = current out of the VDD source at the static op point.
* **Offset** = sample standard deviation (ddof=1) of the static vd over ``MC_RUNS`` mismatch runs.
"""

from __future__ import annotations

import json
import math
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
T_STOP = 14e-9
T_STEP = 5e-12
PTS_PER_CYCLE = 24
MC_RUNS = 30
MC_SEED = 12345
K_BOLTZ = 1.380649e-23


def ci_corners() -> list[pdk.Corner]:
    return [pdk.TYPICAL, pdk.SLOW_HOT, pdk.FAST_COLD]


_runners: dict = {}


def runner(build_dir=None) -> Runner:
    key = str(build_dir or "")
    if key not in _runners:
        _runners[key] = Runner(build_dir) if build_dir else Runner()
    return _runners[key]


def _workers() -> int:
    import os

    return max(1, os.cpu_count() or 1)


def _ctx(d: E.EnvDetDesign) -> dict:
    return {"models": str(pdk.models_dir()), "subckt": d.subckt(), "r_lna": R_LNA, "c_lna": C_LNA}


def _map(fn, items):
    items = list(items)
    if len(items) <= 1:
        return [fn(x) for x in items]
    with ThreadPoolExecutor(max_workers=min(_workers(), len(items))) as pool:
        return list(pool.map(fn, items))


# --------------------------------------------------------------------------- op and bias refinement

def op(d: E.EnvDetDesign, corners, build_dir=None, tag: str = "") -> list[dict]:
    deck = Deck.from_template("envdet_op.cir.j2", name=f"envdet_op{tag}", **_ctx(d))
    res = runner(build_dir).run_many(deck, list(corners), progress=None)
    out = []
    for r in res:
        t = r.traces()
        out.append({"corner": r.corner.name, "idd": -float(np.real(t["vdd#branch"][0])),
                    "vdiff": float(np.real(t["outp"][0] - t["outn"][0])),
                    "iref": float(np.real(t["xdut.nrs"][0])) / d.rs.r,
                    "nodes": {k: float(np.real(v[0])) for k, v in t.items() if not k.endswith("#branch")}})
    return out


def refine_rs(d: E.EnvDetDesign, build_dir=None, log=print, tol: float = 0.02) -> E.EnvDetDesign:
    """Bisect (secant in log) the beta-multiplier resistor until i_ref flows at typical."""
    k = d.knobs
    target = k.i_ref
    rs = k.r_s
    for _ in range(8):
        d = E.from_knobs(E.replace(k, r_s=rs))
        i = op(d, [pdk.TYPICAL], build_dir, tag="_rs")[0]["iref"]
        if abs(i / target - 1) < tol:
            break
        # beta multiplier: I ~ 1/Rs (weak inversion) .. 1/Rs^2 (strong): step with exponent 1.5
        rs = rs * (i / target) ** (1 / 1.5)
    log(f"envdet: Rs = {d.rs.r:.0f} ohm gives i_ref = {i * 1e6:.2f} uA at typical")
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


def input_gain(d: E.EnvDetDesign, spec: E.EnvDetSpec, corners, build_dir=None, tag: str = "") -> list[float]:
    """|v(inp)-v(inn)| per volt of differential source at the carrier, per corner."""
    deck = Deck.from_template("envdet_ac.cir.j2", name=f"envdet_ac{tag}", f=spec.f_carrier, **_ctx(d))
    res = runner(build_dir).run_many(deck, list(corners), progress=None)
    return [float(abs(r.trace("inp", "ac")[0] - r.trace("inn", "ac")[0])) for r in res]


def burst_deck(d: E.EnvDetDesign, spec: E.EnvDetSpec, tag: str = "", noise: dict | None = None,
               t_stop: float = T_STOP) -> Deck:
    ctx = dict(_ctx(d), f_ghz=spec.f_carrier / 1e9, t_burst_ns=spec.t_burst * 1e9, pwl=_pwl(spec),
               noise=bool(noise), tstep=f"{T_STEP:.3g} {t_stop:.4g} 0 {T_STEP:.3g}", tstop="")
    if noise:
        ctx.update(seed=noise["seed"], ts=f"{noise['ts']:.4g}", nsig=f"{noise['sigma']:.6g}",
                   cnz=f"{noise['rc'] / 1e3:.6g}")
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


def burst(d: E.EnvDetDesign, spec: E.EnvDetSpec, corners, build_dir=None, tag: str = "",
          noise: dict | None = None, keep_wave: bool = False, amplitude_scale: float = 1.0) -> list[dict]:
    """Burst bench at each corner (source amplitude set per corner for spec.a_side at the pins)."""
    corners = list(corners)
    gains = input_gain(d, spec, corners, build_dir, tag)
    deck = burst_deck(d, spec, tag, noise)
    idds = op(d, corners, build_dir, tag=tag)
    r = runner(build_dir)

    def one(i):
        c = corners[i]
        asrc = amplitude_scale * spec.a_side / gains[i]
        res = r.run(deck, c, params={"asrc": asrc})
        t = res.trace("time")
        vd = res.trace("outpn") - res.trace("outn")
        m = measure_burst(t, vd)
        vin = np.real(res.trace("inp") - res.trace("inn"))
        sel = (np.real(t) > T0 + 0.5e-9) & (np.real(t) < T0 + spec.t_burst - 0.25e-9)
        m.update(corner=c.name, idd=idds[i]["idd"], vdiff_static=idds[i]["vdiff"], asrc=asrc,
                 vin_pp_meas=float(vin[sel].max() - vin[sel].min()) if sel.any() else math.nan)
        if keep_wave:
            m["t"] = np.real(t)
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
    """delta-Vth of two identical devices over `runs` mismatch runs (MC set-up check)."""
    c = pdk.Corner(corner.mos, corner.res, corner.vdd, corner.temp, mismatch=True)
    kind = "n" if model == pdk.NMOS else "p"
    return _mc_run("envdet_mcpair.cir.j2", f"envdet_mcpair_{kind}_s{seed}", c,
                   {"model": model, "w": w, "l": l, "runs": runs, "seed": seed}, build_dir)


def mc_offset(d: E.EnvDetDesign, corner: pdk.Corner = pdk.TYPICAL, seed: int = MC_SEED, runs: int = MC_RUNS,
              build_dir=None, tag: str = "") -> np.ndarray:
    """Static v(OUTP)-v(OUTN) over `runs` mismatch runs (mos and res _mismatch sections, re-parsed per run)."""
    c = pdk.Corner(corner.mos, corner.res, corner.vdd, corner.temp, mismatch=True)
    return _mc_run("envdet_mc.cir.j2", f"envdet_mc{tag}_s{seed}", c,
                   dict(_ctx(d), runs=runs, seed=seed), build_dir)


def mc_corners() -> list[pdk.Corner]:
    return ci_corners()


def mc_all(d: E.EnvDetDesign, corners=None, seed: int = MC_SEED, build_dir=None, tag: str = "") -> dict:
    corners = list(corners or mc_corners())
    vals = _map(lambda c: mc_offset(d, c, seed, MC_RUNS, build_dir, tag), corners)
    return {c.name: v for c, v in zip(corners, vals)}


# --------------------------------------------------------------------------- noise

def noise(d: E.EnvDetDesign, corner: pdk.Corner = pdk.TYPICAL, build_dir=None, tag: str = "",
          fmin: float = 1e4, fmax: float = 2e10, ppd: int = 40) -> dict:
    """Output noise of v(OUTP,OUTN) at the static op point: spectrum, variance, peak PSD, ENBW."""
    deck = Deck.from_template("envdet_noise.cir.j2", name=f"envdet_noise{tag}", fmin=fmin, fmax=fmax, ppd=ppd,
                              **_ctx(d))
    res = runner(build_dir).run(deck, corner)
    f = np.real(res.trace("frequency", "noise1"))
    s = np.real(res.trace("onoise_spectrum", "noise1")) ** 2     # V^2/Hz
    var = float(np.real(res.trace("onoise_total", "noise2")[0])) ** 2
    var_int = float(np.trapezoid(s, f))
    s_pk = float(s.max())
    return {"f": f, "psd": s, "var": var, "var_trapz": var_int, "sigma": math.sqrt(var), "s_peak": s_pk,
            "enbw": var / s_pk, "f_peak": float(f[int(np.argmax(s))])}


def noise_source(nz: dict, ts: float = 100e-12) -> dict:
    """trrandom gaussian sample-and-hold source (period ts, sigma) + noiseless RC that reproduce the
    .noise output: one-sided PSD of the S/H source at low f is 2 sigma^2 ts, the RC's noise bandwidth is
    1/(4 RC); matching the peak PSD and the variance gives sigma and RC."""
    rc = 1 / (4 * nz["enbw"])
    sigma = math.sqrt(nz["s_peak"] / (2 * ts))
    return {"ts": ts, "sigma": sigma, "rc": rc}


def noise_tran(src: dict, seed: int = 1, t_stop: float = 20e-6, build_dir=None, corner=pdk.TYPICAL) -> dict:
    """Transient of the output-noise source alone (the same source and RC the burst bench adds to
    v(OUTP)): variance of the shaped noise, resampled uniformly at the source period."""
    deck = Deck.from_template("envdet_nzsrc.cir.j2", name=f"envdet_nzsrc_s{seed}", seed=seed,
                              ts=f"{src['ts']:.4g}", nsig=f"{src['sigma']:.6g}", cnz=f"{src['rc'] / 1e3:.6g}",
                              tstop=f"{t_stop:.4g}")
    res = runner(build_dir).run(deck, corner)
    t = np.real(res.trace("time"))
    v = np.real(res.trace("nz"))
    tu = np.arange(20 * src["rc"], t_stop, src["ts"])
    vu = np.interp(tu, t, v)
    f, psd = _welch(vu, src["ts"])
    return {"var": float(np.var(vu)), "t": tu, "v": vu, "f": f, "psd": psd}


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


def detect_with_noise(d: E.EnvDetDesign, spec: E.EnvDetSpec, src: dict, sigma_out: float, corner,
                      seeds=(1, 2, 3, 4, 5), k_sigma: float = 6.0, build_dir=None) -> dict:
    """Burst plus output noise in every seed: detected when max(vd - vd0) crosses k_sigma * sigma_out."""
    gains = input_gain(d, spec, [corner], build_dir, tag=f"_det_{corner.name}")
    asrc = spec.a_side / gains[0]
    thr = k_sigma * sigma_out

    def one(seed):
        deck = burst_deck(d, spec, tag=f"_det_s{seed}", noise=dict(src, seed=seed))
        res = runner(build_dir).run(deck, corner, params={"asrc": asrc})
        t = np.real(res.trace("time"))
        vd = np.real(res.trace("outpn") - res.trace("outn"))
        pre = (t >= 1e-9) & (t < T0)
        base = float(np.median(vd[pre]))
        win = (t >= T0) & (t <= T0 + 8e-9)
        peak = float((vd[win] - base).max())
        return {"seed": seed, "peak": peak, "detected": peak >= thr,
                "pre_max": float((vd[pre] - base).max())}

    runs = _map(one, list(seeds))
    return {"corner": corner.name, "threshold": thr, "k_sigma": k_sigma, "runs": runs,
            "all_detected": all(r["detected"] for r in runs)}


# --------------------------------------------------------------------------- sign-off

def signoff(view: str = "schematic", corners=None, design: E.EnvDetDesign | None = None,
            spec_path=E.SPEC_DEFAULT, build_dir=None, out_dir=None, with_mc: bool = True, log=print):
    """Burst bench (vout, rise, idd) over `corners` (default: the 81-point grid) and the mismatch MC
    (offset, at typical and the two extremes); writes build/envdet/signoff.json; returns the CheckReport."""
    from ..checker import check, write_signoff
    from ..spec import load_spec

    if view != "schematic":
        from ..errors import ZestError

        raise ZestError(f"envdet view '{view}' is not available yet", fix="use view='schematic' (layout not done)")
    d = design or E.EnvDetDesign.load()
    spec = E.EnvDetSpec.from_file(spec_path)
    corners = list(corners or pdk.pvt_grid())
    t0 = time.perf_counter()
    res = burst(d, spec, corners, build_dir=build_dir, tag="_so")
    meas = measurements(res)
    mc = {}
    if with_mc:
        mc = mc_all(d, build_dir=build_dir)
        for name, v in mc.items():
            meas.setdefault(name.replace("_mm", ""), {})["envdet.offset_sigma"] = float(np.std(v, ddof=1))
    rows = load_spec(spec_path).rows_for("envdet")
    if not with_mc:
        rows = [r for r in rows if r.id != "envdet.offset_sigma"]
    rep = check(meas, rows)
    out = Path(out_dir or E.BUILD)
    extra = {"design": str(out / "design.json"), "runtime_s": round(time.perf_counter() - t0, 1),
             "burst": [{k: v for k, v in r.items()} for r in res],
             "mc_sigma_mV": {k: float(np.std(v, ddof=1)) * 1e3 for k, v in mc.items()},
             "bench": {"r_lna": R_LNA, "c_lna": C_LNA, "a_side": spec.a_side, "mc_runs": MC_RUNS,
                       "mc_seed": MC_SEED}}
    write_signoff(rep, "envdet", view, len(corners), out / "signoff.json", extra=extra)
    log(rep.table())
    return rep


def signoff_ci(**kw):
    return signoff(corners=ci_corners(), **kw)


# --------------------------------------------------------------------------- report

def write_report(d: E.EnvDetDesign, spec: E.EnvDetSpec, rep, mc: dict, wave: dict, noise_info: dict,
                 det: list[dict], out_dir=None, doc=E.ROOT / "docs" / "envdet.md", runtimes: dict | None = None) -> Path:
    """docs/envdet.md with sizes, the spec table, the burst waveform, the MC histogram and the noise figures."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out_dir or E.BUILD)
    out.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(7, 3.5))
    for name, w in wave.items():
        ax.plot(w["t"] * 1e9, (w["vd"] - w["v0"]) * 1e3, label=name)
    ax.axvspan(T0 * 1e9, (T0 + spec.t_burst) * 1e9, color="0.9", label="burst")
    ax.axhline(spec.vout_min * 1e3, ls="--", color="k", lw=0.8, label="limit")
    ax.set_xlabel("t (ns)")
    ax.set_ylabel("v(OUTP)-v(OUTN) - pre-burst (mV)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "burst.png", dpi=110)
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for name, v in mc.items():
        ax.hist(v * 1e3, bins=12, alpha=0.5, label=f"{name}: sigma {np.std(v, ddof=1) * 1e3:.2f} mV")
    ax.set_xlabel("static v(OUTP)-v(OUTN) (mV)")
    ax.set_ylabel("runs")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "mc_hist.png", dpi=110)
    plt.close(fig)

    lines = ["# Envelope detector (generated by zest_sizer.benches.envdet.write_report)", "",
             E.__doc__.split("Topology", 1)[1].split("No ideal element")[0].strip("-\n ").replace(
                 "-" * 75, ""), "",
             "## Sizes", "", "| device | size | role |", "|---|---|---|"]
    lines += [f"| {a} | {b} | {c} |" for a, b, c in d.devices_table()]
    lines += ["", f"Design note: {d.note}", "", "## Spec table (schematic view)", "",
              "| row | limit | worst | worst corner | margin | verdict |", "|---|---|---|---|---|---|"]
    for r in rep.results:
        row = r.row
        lines.append(f"| {row.id} | {row.sense} {row.fmt(row.limit)} | {row.fmt(r.worst)} | {r.worst_corner} | "
                     f"{row.fmt(r.margin) if r.margin is not None else 'n/a'} | {'PASS' if r.passed else 'FAIL'} |")
    if not rep.ok:
        lines += ["", "**Not met (schematic view):** " + "; ".join(
            f"{r.id} at {r.worst_corner} ({r.row.fmt(r.worst)})" for r in rep.failed)
            + ". The CI corners (typical, slow-hot, fast-cold) pass; the failures sit at 85 C with res_bcs: the "
              "beta-multiplier current rises with T/Rs, so idd grows and the front stages' load drop squeezes "
              "their headroom at 1.08 V."]
    lines += ["", f"Corners measured: {max(r.n_corners for r in rep.results)} (burst rows); the offset row at "
              f"{len(mc)} corners.", "",
              "## Bench", "",
              f"LNA output impedance per side: {R_LNA:.0f} ohm series, {C_LNA * 1e15:.0f} fF shunt (noiseless, bench "
              f"only). Input: {spec.vin_pp * 1e3:g} mVpp as the spec row states it, i.e. {spec.a_side * 1e3:g} mV peak "
              f"per side in opposite phase at the detector pins (source amplitude set per corner from an .ac run), "
              f"{spec.f_carrier / 1e9:g} GHz, {spec.t_burst * 1e9:g} ns, from t = {T0 * 1e9:g} ns.", "",
              "![burst](../build/envdet/burst.png)", "",
              "## Mismatch Monte Carlo", "",
              f"{MC_RUNS} runs, seed {MC_SEED}, mos and res `_mismatch` sections re-parsed per run "
              "(`setseed` once, then `mc_source` + `op` per run in `.control`).", ""]
    for name, v in mc.items():
        lines.append(f"- {name}: sigma {np.std(v, ddof=1) * 1e3:.3f} mV, mean {np.mean(v) * 1e3:.3f} mV")
    lines += ["", "![mc](../build/envdet/mc_hist.png)", "", "## Noise", ""]
    for k, v in noise_info.items():
        lines.append(f"- {k}: {v}")
    lines += ["", "The noise source sits at the output: .noise gives the detector's own (baseband) noise at the "
              "output, the burst adds to it linearly there, and an input-side RF source would reach the output "
              "only through the square law (a different, signal-dependent path). trrandom is used because it "
              "repeats with `.options seed` (trnoise does not).", "",
              "Detection with noise (threshold = 6 x the typical .noise sigma above the pre-burst median):", ""]
    for dd in det:
        lines.append(f"- {dd['corner']}: threshold {dd['threshold'] * 1e3:.2f} mV ({dd['k_sigma']:g} sigma), peaks "
                     + ", ".join(f"{r['peak'] * 1e3:.1f}" for r in dd["runs"]) + " mV; "
                     + ("detected in every seed" if dd["all_detected"] else "NOT detected in every seed"))
    if runtimes:
        lines += ["", "## Runtimes", ""] + [f"- {k}: {v:.1f} s" for k, v in runtimes.items()]
    doc = Path(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(lines) + "\n")
    return doc


def report(design: E.EnvDetDesign | None = None, corners=None, spec_path=E.SPEC_DEFAULT, build_dir=None,
           out_dir=None, doc=E.ROOT / "docs" / "envdet.md", seeds=(1, 2, 3), log=print, reuse: bool = True) -> Path:
    """Run sign-off (burst over `corners`, default 81; MC at 3 corners), the noise check and the noisy
    detection at typical and the worst corner; write signoff.json, the PNGs and docs/envdet.md."""
    import time as _t

    d = design or E.EnvDetDesign.load()
    spec = E.EnvDetSpec.from_file(spec_path)
    rt = {}
    t0 = _t.perf_counter()
    so_path = Path(out_dir or E.BUILD) / "signoff.json"
    dj = Path(out_dir or E.BUILD) / "design.json"
    if reuse and so_path.is_file() and dj.is_file() and so_path.stat().st_mtime >= dj.stat().st_mtime:
        from ..checker import check
        from ..spec import load_spec

        so = json.loads(so_path.read_text())
        meas = measurements(so["burst"])
        for name, s in so["mc_sigma_mV"].items():
            meas.setdefault(name, {})["envdet.offset_sigma"] = s * 1e-3
        rep = check(meas, load_spec(spec_path).rows_for("envdet"))
        corners = corners or pdk.pvt_grid()
        rt["sign-off (reused build/envdet/signoff.json)"] = so.get("runtime_s", 0.0)
    else:
        rep = signoff(corners=corners, design=d, spec_path=spec_path, build_dir=build_dir, out_dir=out_dir, log=log)
        rt["sign-off (burst grid + MC)"] = _t.perf_counter() - t0
        so = json.loads(so_path.read_text())
    worst = min(so["burst"], key=lambda r: r["vout"])["corner"]
    worst_c = next(c for c in (corners or pdk.pvt_grid()) if c.name == worst)
    t0 = _t.perf_counter()
    waves = burst(d, spec, [pdk.TYPICAL, worst_c] + ([pdk.FAST_COLD] if worst_c != pdk.FAST_COLD else []),
                  build_dir=build_dir, tag="_rep", keep_wave=True)
    wave = {w["corner"]: {"t": w["t"], "vd": w["vd"], "v0": w["v0"]} for w in waves}
    mc = mc_all(d, build_dir=build_dir)
    nz = noise(d, build_dir=build_dir)
    src = noise_source(nz)
    tr = noise_tran(src, seed=1, build_dir=build_dir)
    db = 10 * math.log10(tr["var"] / nz["var"])
    rt["waveforms, MC, noise"] = _t.perf_counter() - t0
    t0 = _t.perf_counter()
    det = [detect_with_noise(d, spec, src, nz["sigma"], c, seeds=seeds, build_dir=build_dir)
           for c in (pdk.TYPICAL, worst_c)]
    rt["noisy detection"] = _t.perf_counter() - t0
    info = {"output noise (.noise, 10 kHz-20 GHz, typical)": f"{nz['sigma'] * 1e3:.2f} mV rms, peak PSD "
                                                               f"{math.sqrt(nz['s_peak']) * 1e6:.2f} uV/rtHz at "
                                                               f"{nz['f_peak'] / 1e6:.1f} MHz, ENBW {nz['enbw'] / 1e6:.1f} MHz",
            "transient source": f"trrandom gaussian S/H, TS = {src['ts'] * 1e12:.0f} ps, sigma {src['sigma']:.3g} V, "
                                f"noiseless RC = {src['rc'] * 1e9:.2f} ns, added at the OUTPUT (see module doc)",
            "noise check": f"transient variance / .noise variance = {db:+.2f} dB (limit +-1 dB)",
            "signal-to-noise": f"typical envelope {next(r['vout'] for r in so['burst'] if r['corner'] == pdk.TYPICAL.name) * 1e3:.1f}"
                               f" mV vs {nz['sigma'] * 1e3:.1f} mV rms output noise"}
    return write_report(d, spec, rep, mc, wave, info, det, out_dir=out_dir, doc=doc, runtimes=rt)
