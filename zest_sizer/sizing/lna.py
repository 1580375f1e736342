"""LNA sizing: a gm/ID start point with hand bounds, then ngspice refinement at the sizing corners.

1. ``hand_start``: the current budget is split over the stages; widths come from the gm/ID tables
   at chosen inversion levels, Rf1 from the match equation Rin = (Rf + Ro) / (1 + gm Ro) = Rs/2.
2. ``hand_check``: quick bounds from the same tables (best-case NF of stage 1 with all the budget,
   best-case gain-bandwidth of the chain at the band edge). A spec beyond them is refused at once,
   naming the row, before any simulation.
3. ``refine``: a pattern search (sizing/search.py) on the worst-case margins of every LNA row at the
   sizing corners, with the block's real bias generator in the netlist, or (``method='slp'``) the maximin
   sequential linear programming of sizing/slp.py, which moves every variable at once from finite-
   difference sensitivities. The target is a margin per row (``TARGET_MARGIN``) that leaves room for the
   81-corner grid and layout parasitics.
4. The result must meet every row at the sizing corners (with the low-gain bench too), otherwise
   ``SizingNotFound`` says where the search stopped (its budget, or a local optimum) and by how much its best
   point misses each row; nothing is written as design.json in that case.  Only the hand bounds of step 2
   call a spec infeasible (``InfeasibleSpec``): a search that ends short proves nothing about the spec.
5. ``close_on_layout`` sizes against the block's own layout: size, lay out, check, extract, back-annotate
   (net capacitances + extracted-minus-model offsets per sizing corner) and size again.
"""

from __future__ import annotations

import math
import time
from dataclasses import asdict, replace
from pathlib import Path

from .. import paths, pdk
from ..blocks import lna as L
from ..errors import InfeasibleSpec, SizingNotFound, ZestError
from .search import pattern_search

K_B = 1.380649e-23

# Corners the search holds the design at (the worst ones of the 81-corner grid for gain, ripple,
# S11, NF, peaking and current, found by sign-off runs), typical first.
SIZING_CORNERS = (
    pdk.TYPICAL,
    pdk.Corner("mos_ss", "res_wcs", 1.08, 85.0),    # gain, ripple, S11
    pdk.Corner("mos_ff", "res_wcs", 1.08, 85.0),    # ripple, S11
    pdk.Corner("mos_ss", "res_bcs", 1.08, 85.0),    # gain, NF
    pdk.Corner("mos_ss", "res_wcs", 1.08, -40.0),   # lowest current
    pdk.Corner("mos_ff", "res_bcs", 1.32, -40.0),   # peaking
    pdk.Corner("mos_ff", "res_bcs", 1.32, 85.0),    # current
    pdk.Corner("mos_ss", "res_bcs", 1.32, 85.0),    # current
)
# Corners the sizing's sensitivities are taken at (the SLP step is then checked at every sizing corner):
# each sizing corner borrows the sensitivities of the one with its supply.
FD_CORNERS = (pdk.Corner("mos_ss", "res_wcs", 1.08, 85.0), pdk.TYPICAL, pdk.Corner("mos_ff", "res_bcs", 1.32, 85.0))


def fd_corner_of(corner_name: str) -> str:
    vdd = float(corner_name.split("_")[2].rstrip("V"))
    return FD_CORNERS[0 if vdd < pdk.VDD_NOM - 1e-6 else 2 if vdd > pdk.VDD_NOM + 1e-6 else 1].name


# Margin the search aims for on each row (pre-layout: layout parasitics and the full grid eat some).
# (The supply current does not move with layout parasitics, so its target margin is small.)
TARGET_MARGIN = {"lna.gain": 1.0, "lna.ripple": 0.5, "lna.s11": 1.0, "lna.nf": 0.5, "lna.lowgain_drop": 2.0,
                 "lna.idd": 0.15e-3, "peaking": 0.5}
# One unit of cost = this much short of the target.
SCALE = {"lna.gain": 0.7, "lna.ripple": 0.3, "lna.s11": 0.5, "lna.nf": 0.3, "lna.lowgain_drop": 1.0,
         "lna.idd": 0.3e-3, "peaking": 0.3}
PEAKING_MAX = 1.0   # dB above the in-band maximum, 5-20 GHz (stability row of the bench)
# Variables the refinement moves, with bounds relative to the start point (and absolute limits).
SEARCH_REL = {"i1": 1.6, "wn1": 3.0, "wp1": 3.0, "rf1": 1.8, "i2": 2.0, "wn2": 2.5, "wp2": 2.5, "rf2": 3.0,
              "rl2": 4.0, "i3": 2.0, "wn3": 2.5, "wp3": 2.5, "rf3": 2.5, "rl3": 4.0, "cx2": 6.0, "cx3": 3.0,
              "ccn2": 3.0, "ccp2": 3.0, "ccn3": 5.0, "ccp3": 3.0, "kc": 1.5, "kv": 3.0,
              "rsw": 3.0, "csw": 3.0, "wsw": 3.0}
# coupling caps at most 1 pF: a larger cmim only adds plate and wiring capacitance to the RF nodes
ABS_LIMITS = {"rf2": (500.0, 40e3), "rl2": (200.0, 40e3), "rl3": (200.0, 40e3), "cx2": (1.2e-15, 100e-15),
              "cx3": (2e-15, 100e-15), "ccn2": (50e-15, 1e-12), "ccp2": (50e-15, 1e-12),
              "ccn3": (30e-15, 1e-12), "ccp3": (50e-15, 1e-12), "kc": (1.5, 5.0), "kv": (0.1, 2.0),
              "rsw": (20.0, 1000.0), "csw": (0.1e-12, 2e-12), "wsw": (2e-6, 60e-6)}

# Inversion levels of the start point (gm/ID, 1/V) and the share of the stage budget per stage.
GMID_START = {"n1": 10.5, "p1": 6.5, "n2": 9.0, "p2": 5.5, "n3": 8.5, "p3": 5.5}
SPLIT = (0.62, 0.17, 0.21)
C_WIRE = 5e-15            # F: the least wiring a laid-out stage node carries (hand bound only)
BIAS_OVERHEAD = 0.45e-3    # bias generator and mirror diodes, A (order of magnitude; measured later)


def _table():
    from ..gmid import GmIdTable
    try:
        return GmIdTable.load(pdk.TYPICAL)
    except ZestError as exc:
        raise ZestError(f"the gm/ID tables are needed to size the LNA ({exc.what})",
                        fix="run `zest-sizer gmid` first") from None


def stage_budget(spec: L.LnaSpec) -> float:
    """Per-side current of the three stages at typical, A: the limit less the corner spread and bias."""
    return (0.78 * spec.idd_max - BIAS_OVERHEAD) / 2


def hand_start(spec: L.LnaSpec) -> L.Knobs:
    """Start point from the gm/ID tables and the hand equations."""
    t = _table()
    i = stage_budget(spec)
    if i <= 0:
        raise InfeasibleSpec(f"lna.idd <= {spec.idd_max * 1e3:.3g} mA leaves no current for the stages "
                             f"after the bias ({BIAS_OVERHEAD * 1e3:.2g} mA)", where=spec.path,
                             fix="raise the lna.idd limit")
    i1, i2, i3 = (s * i for s in SPLIT)
    op = {}
    for key, cur, vds in (("n1", i1, 0.55), ("p1", i1, 0.6), ("n2", i2, 0.6), ("p2", i2, 0.6),
                          ("n3", i3, 0.6), ("p3", i3, 0.6)):
        dev = "nmos" if key[0] == "n" else "pmos"
        op[key] = t.lookup(dev, pdk.L_MIN, GMID_START[key], vds)
    w = {k: op[k].width_for(c) for k, c in (("n1", i1), ("p1", i1), ("n2", i2), ("p2", i2), ("n3", i3), ("p3", i3))}
    gm1 = (GMID_START["n1"] + GMID_START["p1"]) * i1
    ro1 = 1.0 / (op["n1"].gds_w * w["n1"] + op["p1"].gds_w * w["p1"])
    rs = spec.z_diff / 2
    rf1 = rs * (1 + gm1 * ro1) - ro1        # Rin = (Rf + Ro) / (1 + gm Ro) = Rs/2
    # stage 3 is a transimpedance stage: its Rf sets its input impedance ~ Rf / (1 + gm3 Ro3)
    rf3 = 1000.0 * math.sqrt(0.75e-3 / i3)
    return L.Knobs(i1=i1, wn1=w["n1"], wp1=w["p1"], rf1=max(rf1, 150.0), i2=i2, wn2=w["n2"], wp2=w["p2"],
                   rf2=20e3, rl2=6.5e3, i3=i3, wn3=w["n3"], wp3=w["p3"], rf3=rf3, rl3=9e3,
                   cx2=5e-15, cx3=25e-15 * i3 / 0.75e-3,
                   ccp1=min(max(10 * 1.5e-9 * w["p1"], 0.3e-12), 1e-12), ccn2=1.0e-12, ccp2=1.0e-12, ccn3=0.1e-12,
                   ccp3=1.0e-12)


SCALE_WITH_CURRENT = ("i1", "wn1", "wp1", "i2", "wn2", "wp2", "i3", "wn3", "wp3", "cx1", "cx2", "cx3", "ccp1",
                      "ccn2", "ccp2", "ccn3", "ccp3", "csw", "wsw")
SCALE_AGAINST_CURRENT = ("rf2", "rl2", "rf3", "rl3", "rsw")


def scaled_start(reference: L.Knobs, ratio: float) -> L.Knobs:
    """A sized design scaled to `ratio` times its current: same current densities (so the same gm/ID and
    fT), gm*R held (load and feedback resistors / ratio), Rf1 kept (the match is set by gm1*Ro1, which
    the scaling holds). The warm start for a spec with another current budget."""
    if not 0.1 <= ratio <= 10:
        raise ZestError(f"cannot scale a design by {ratio:.3g} in current", fix="start from the gm/ID hand start")
    k = asdict(reference)
    for name in SCALE_WITH_CURRENT:
        k[name] *= ratio
    for name in SCALE_AGAINST_CURRENT:
        k[name] /= ratio
    return L.Knobs(**k)


def start_from(doc: dict, spec: L.LnaSpec, log=print) -> L.Knobs:
    """The warm start from a knobs.json document (save_knobs): as is when it was sized for this spec's
    current limit, otherwise scaled to 95 % of the new limit's share (the search takes it from there)."""
    k = L.Knobs(**doc["knobs"])
    ref = (doc.get("limits") or {}).get("lna.idd")
    if ref and abs(ref - spec.idd_max) > 1e-6:
        ratio = 0.95 * spec.idd_max / ref
        if log:
            log(f"lna size: warm start sized for lna.idd <= {ref * 1e3:.3g} mA, scaled by {ratio:.3f} for "
                f"{spec.idd_max * 1e3:.3g} mA")
        k = scaled_start(k, ratio)
    return k


def hand_check(spec: L.LnaSpec) -> dict[str, float]:
    """Best-case bounds from the gm/ID tables; raise InfeasibleSpec (naming the row) when the spec is
    beyond them. Returns the bounds (NF floor in dB, gain ceiling at the upper band edge in dB)."""
    t = _table()
    i = stage_budget(spec)
    if i <= 0:
        raise InfeasibleSpec(f"lna.idd <= {spec.idd_max * 1e3:.3g} mA leaves no current for the stages",
                             where=spec.path, fix="raise the lna.idd limit")
    rs = spec.z_diff / 2
    # NF floor: stage 1 alone with the whole budget at its best gm/ID; gamma from the tables
    n, p = t.lookup("nmos", pdk.L_MIN, 12.0, 0.55), t.lookup("pmos", pdk.L_MIN, 8.0, 0.6)
    gm = 12.0 * i + 8.0 * i
    gamma = min(n.gamma, p.gamma)
    f_min = 1 + gamma / (gm * rs)
    nf_floor = 10 * math.log10(f_min)
    # gain ceiling at the band edge: each stage k at most gm_k / (2 pi f (C_own + C_next + C_wire)), with
    # the capacitances per width of the tables, the detector load at the output and a little wiring
    # on every node (C_WIRE), best split of the budget
    from ..benches.lna import C_LOAD
    f = spec.band_hi
    best = -math.inf
    for s1 in (0.3, 0.4, 0.5, 0.6):
        for s2 in (0.2, 0.3, 0.4):
            s3 = 1 - s1 - s2
            if s3 <= 0.05:
                continue
            g = 0.0
            widths = []
            for s in (s1, s2, s3):
                opn = t.lookup("nmos", pdk.L_MIN, 8.0, 0.6)
                opp = t.lookup("pmos", pdk.L_MIN, 5.5, 0.6)
                widths.append((opn, opp, opn.width_for(s * i), opp.width_for(s * i), (8.0 + 5.5) * s * i))
            for k, (opn, opp, wn, wp, gmk) in enumerate(widths):
                c_own = (opn.cdd_w + opn.cjd_w) * wn + (opp.cdd_w + opp.cjd_w) * wp
                if k < 2:
                    n2, p2, wn2, wp2, _ = widths[k + 1]
                    c_next = (n2.cgg_w + n2.cgsol_w + n2.cgdol_w) * wn2 + (p2.cgg_w + p2.cgsol_w + p2.cgdol_w) * wp2
                else:
                    c_next = C_LOAD
                a = gmk / (2 * math.pi * f * (c_own + c_next + C_WIRE))
                g += 20 * math.log10(max(a, 1e-9))
            best = max(best, g)
    bounds = {"nf_floor_db": nf_floor, "gain_ceiling_db": best}
    if nf_floor > spec.nf_max:
        raise InfeasibleSpec(f"lna.nf <= {spec.nf_max:g} dB is below the hand floor of {nf_floor:.2f} dB "
                             f"(stage 1 with all {i * 2e3:.2g} mA)", where=spec.path,
                             fix="relax lna.nf or raise lna.idd")
    if best < spec.gain_min:
        raise InfeasibleSpec(f"lna.gain >= {spec.gain_min:g} dB is above the hand ceiling of {best:.1f} dB at "
                             f"{f / 1e9:.3g} GHz with {i * 2e3:.2g} mA in the stages (binding: gain-bandwidth "
                             f"at lna.idd <= {spec.idd_max * 1e3:.3g} mA)", where=spec.path,
                             fix="relax lna.gain or raise lna.idd")
    return bounds


# --------------------------------------------------------------------------- refinement

def corner_margins(spec: L.LnaSpec, results) -> dict[str, float]:
    """Margin of every row (and the peaking figure, both gain modes) at every corner, keyed 'row@corner';
    positive = passing."""
    lim = spec.limits()
    sense = {"lna.gain": 1, "lna.ripple": -1, "lna.s11": -1, "lna.nf": -1, "lna.lowgain_drop": 1, "lna.idd": -1}
    out: dict[str, float] = {}
    for r in results:
        for k, v in r.rows.items():
            out[f"{k}@{r.corner.name}"] = sense[k] * (v - lim[k])
        if "peaking_db" in r.info:
            pk = max(r.info["peaking_db"], r.info.get("peaking_lo_db", -math.inf))
            out[f"peaking@{r.corner.name}"] = PEAKING_MAX - pk
    return out


def worst_of(margins: dict[str, float]) -> dict[str, float]:
    """Per row: the worst of its 'row@corner' margins."""
    worst: dict[str, float] = {}
    for key, v in margins.items():
        row = key.split("@", 1)[0]
        worst[row] = min(worst.get(row, math.inf), v)
    return worst


def worst_margins(spec: L.LnaSpec, results) -> dict[str, float]:
    """Worst margin of every row (and the peaking figure) over the corners; positive = passing."""
    return worst_of(corner_margins(spec, results))


FAIL_WEIGHT = 100.0


def cost(margins: dict[str, float]) -> float:
    short = {k: (TARGET_MARGIN[k] - m) / SCALE[k] for k, m in margins.items()}
    # a failing row outweighs any shortfall against the target margins: the search never trades a
    # passing point for a lower-cost one that fails a row
    failing = sum(max(0.0, -m / SCALE[k]) for k, m in margins.items())
    return sum(max(0.0, v) ** 2 for v in short.values()) + 0.02 * max(short.values()) + FAIL_WEIGHT * failing


def _fmt(m: dict[str, float]) -> str:
    return " ".join(f"{k.split('.')[-1]}={v * 1e3 if k == 'lna.idd' else v:+.2f}" for k, v in sorted(m.items()))


def _bounds(start: L.Knobs) -> dict[str, tuple[float, float]]:
    out = {}
    for k, rel in SEARCH_REL.items():
        x = getattr(start, k)
        lo, hi = x / rel, x * rel
        if k in ABS_LIMITS:
            lo, hi = max(lo, ABS_LIMITS[k][0]), min(hi, ABS_LIMITS[k][1])
        out[k] = (lo, max(hi, lo))
    return out


def size(spec: L.LnaSpec | None = None, *, budget_s: float = 600.0, start: L.Knobs | None = None,
         out_dir=None, build_dir=None, log=print, seed: int = 1, annotation=None,
         method: str = "pattern", keep_failing: bool = False) -> L.LnaDesign:
    """Spec -> sized design (design.json + netlists in out_dir, default build/lna). `annotation`
    (benches.lna.BackAnnotation; None = the schematic alone) is carried by the benches only: net
    capacitances to VSS from a layout estimate (L.PARASITIC_BUDGET) or the back-annotated extraction
    (build/lna/parasitics.json), plus the extracted-minus-model offsets of a layout iteration; the design
    and its netlists never contain them. `method`: 'slp' (maximin sequential linear programming over every
    row at every sizing corner, sizing/slp.py) or 'pattern' (coordinate pattern search, sizing/search.py).
    `keep_failing`: return a design that misses a row (saved as design_rejected.json only) instead of
    raising SizingNotFound."""
    from ..benches import lna as B
    annotation = annotation or B.BackAnnotation()

    t0 = time.perf_counter()
    spec = spec or L.LnaSpec.from_file()
    out = Path(out_dir) if out_dir else L.build_folder()
    bdir = Path(build_dir) if build_dir else out.parent
    bounds_hand = hand_check(spec)
    log(f"lna size: hand bounds: NF >= {bounds_hand['nf_floor_db']:.2f} dB, gain at {spec.band_hi / 1e9:.3g} GHz "
        f"<= {bounds_hand['gain_ceiling_db']:.1f} dB")
    k0 = start or hand_start(spec)
    i0 = B.measure_bias_i0(k0.kc, k0.kv, build_dir=bdir)
    log(f"lna size: bias reference {i0 * 1e6:.1f} uA (typical); start: i1/i2/i3 = "
        f"{k0.i1 * 1e3:.2f}/{k0.i2 * 1e3:.2f}/{k0.i3 * 1e3:.2f} mA per side, Rf1 = {k0.rf1:.0f} ohm")
    cpu = pdk.cores()
    workers = max(2, cpu // 2)          # evaluations in flight (each runs its corners on per_run cores)
    per_run = max(1, cpu // workers)
    count = [0]
    i0_cache = {(k0.kc, k0.kv): i0}
    import threading
    lock = threading.Lock()

    def bias_i0(kc: float, kv: float) -> float:
        key = (round(kc, 6), round(kv, 6))
        with lock:
            if key not in i0_cache:
                i0_cache[key] = B.measure_bias_i0(kc, kv, build_dir=bdir)
            return i0_cache[key]

    seen: dict[tuple, dict] = {}   # (point, corner set) -> its corner margins (or {'error': ...})

    def evaluate_corners(x: dict, corners=SIZING_CORNERS) -> dict:
        key = (tuple(sorted(x.items())), tuple(c.name for c in corners))
        with lock:
            if key in seen:
                return seen[key]
            count[0] += 1
            tag = f"_z{count[0] % 64}"
        k = L.Knobs(**x)
        try:
            res = annotation.apply(B.run(annotation.dut(L.build(k, bias_i0(k.kc, k.kv))), spec,
                                         corners, build_dir=bdir, tag=tag, workers=per_run, lowgain=True))
            result = corner_margins(spec, res)
        except ZestError as exc:
            result = {"error": exc.message()}
        with lock:
            seen[key] = result
        return result

    def evaluate(x: dict) -> tuple[float, dict]:
        m = evaluate_corners(x)
        if "error" in m:
            return math.inf, m
        w = worst_of(m)
        return cost(w), w

    def good_enough(m: dict) -> bool:
        return bool(m) and "error" not in m and all(m[k] >= TARGET_MARGIN[k] for k in m)

    if budget_s <= 0:
        # no search: the start point as it is (a warm start is then reproduced exactly, whatever the machine's
        # speed), checked at every sizing corner like any search result
        t_s = time.perf_counter()
        best_x, n_eval, secs = asdict(k0), 1, 0.0
        evaluate(best_x)
        secs = time.perf_counter() - t_s
        method = "no"
    elif method == "slp":
        from .slp import maximin_slp
        ok = lambda m: None if "error" in m else m      # noqa: E731
        r = maximin_slp(lambda x: ok(evaluate_corners(x)), asdict(k0), _bounds(k0),
                        lambda name: (TARGET_MARGIN[name.split("@")[0]], SCALE[name.split("@")[0]]),
                        budget_s=budget_s, workers=workers, log=lambda s: log("lna size:" + s),
                        evaluate_fd=lambda x: ok(evaluate_corners(x, FD_CORNERS)),
                        fd_name=lambda name: f"{name.split('@')[0]}@{fd_corner_of(name.split('@')[1])}")
        best_x, n_eval, secs = r.x, r.evaluations, r.seconds
    else:
        x0 = match_first(asdict(k0), evaluate, workers, log)
        r = pattern_search(evaluate, x0, _bounds(k0), budget_s=budget_s, seed=seed, workers=workers,
                           log=lambda s: log("lna size:" + s), good_enough=good_enough)
        best_x, n_eval, secs = r.x, r.evaluations, r.seconds
    _, m = evaluate(best_x)       # (cached) the search's own margins of the best point
    best = L.Knobs(**best_x)
    i0 = bias_i0(best.kc, best.kv)
    log(f"lna size: search done: {n_eval} evaluations in {secs:.0f} s; margins at the sizing "
        f"corners: {_fmt(m) if 'error' not in m else m['error']}")
    design = L.build(best, i0)
    if "error" in m:
        raise ZestError(f"the best LNA point did not simulate: {m['error']}", where=spec.path)
    if budget_s <= 0:
        note = (f"the start point as given (budget 0: no search), checked by zest-sizer at the {len(SIZING_CORNERS)} "
                f"sizing corners; worst margins there: {_fmt(m)}")
    else:
        note = (f"sized by zest-sizer in {time.perf_counter() - t0:.0f} s ({n_eval} ngspice evaluations at "
                f"{len(SIZING_CORNERS)} sizing corners, {method} search); worst margins there: {_fmt(m)}")
    design = replace(design, note=note)
    log(f"lna size: {note}")
    failing = {k: v for k, v in m.items() if v < 0}
    if failing:
        k = min(failing, key=lambda x: failing[x] / SCALE[x])
        design.save(out / "design_rejected.json")
        if keep_failing:        # (the layout closure lays it out all the same, to learn its parasitics)
            return design
        stop = ("its start point (budget 0: no search)" if budget_s <= 0 else
                f"its time budget ({budget_s:.0f} s)" if secs >= budget_s else
                "a local optimum (no step of any variable improved it)")
        raise SizingNotFound(f"no sizing meeting every row was found within the budget: the {method} search stopped "
                             f"at {stop} after {n_eval} evaluations in {secs:.0f} s; its best point misses {k} by "
                             f"{-failing[k] * (1e3 if k == 'lna.idd' else 1):.3g}"
                             f"{' mA' if k == 'lna.idd' else ' dB'} at the sizing corners (all margins: {_fmt(m)}); "
                             "this is where the search ended, not a bound on the spec",
                             where=spec.path, fix="give it more time (--budget S), or start from an earlier sizing "
                             "(--start KNOBS_JSON, e.g. tests/cases/lna_default_knobs.json)")
    design.save(out / "design.json")
    save_knobs(design, spec, out / "knobs.json")
    L.write_netlists(design, out)
    return design


RF1_STEPS = (1.0, 0.9, 0.8, 1.12)


def match_first(x0: dict, evaluate, workers: int, log=print) -> dict:
    """Rf1 sets the input match (and trades NF) more than any other variable, and a warm start scaled to a
    new current keeps the old Rf1: try it at a few steps first (in parallel), keep the best start."""
    from concurrent.futures import ThreadPoolExecutor

    cands = [dict(x0, rf1=x0["rf1"] * f) for f in RF1_STEPS]
    with ThreadPoolExecutor(max(1, workers)) as pool:
        costs = [c for c, _ in pool.map(evaluate, cands)]
    best = min(range(len(cands)), key=lambda i: costs[i])
    if log and best:
        log(f"lna size: match first: Rf1 {x0['rf1']:.0f} -> {cands[best]['rf1']:.0f} ohm (cost {costs[0]:.3f} -> "
            f"{costs[best]:.3f})")
    return cands[best]


def save_knobs(design: L.LnaDesign, spec: L.LnaSpec, path) -> Path:
    """The design variables of a sizing result (not a measurement) with the limits they were sized for:
    small enough to commit as a warm start (tests/cases/lna_default_knobs.json)."""
    import json
    from ..fileio import atomic_write_text
    doc = {"spec": Path(spec.path).name, "limits": spec.limits(), "note": design.note, "knobs": asdict(design.knobs)}
    return atomic_write_text(Path(path), json.dumps(doc, indent=2) + "\n")


def close_on_layout(spec: L.LnaSpec | None = None, *, start: L.Knobs | None = None, iterations: int = 3,
                    budget_s: float = 600.0, annotation=None, log=print, method: str = "slp") -> L.LnaDesign:
    """Size against the block's own layout: size (with the back-annotation so far), lay out, check and
    extract, then measure the new back-annotation (net capacitances, extracted-minus-model offsets at the
    sizing corners) and size again from the last design, until the extracted view meets every row at the
    sizing corners or `iterations` are spent. Each iteration works in build/lna/closure/it<k>/ (its sized
    design, layout, extraction and parasitics.json with the offsets); build/lna/closure.json records every
    iteration's extracted margins. Only a design whose extracted view meets every row is written to
    build/lna/design.json (with its netlists); otherwise SizingNotFound names the row that binds."""
    import json
    from ..benches import lna as B
    from ..fileio import atomic_write_text
    from ..layout import lna_flow

    spec = spec or L.LnaSpec.from_file()
    ann = annotation or B.BackAnnotation()
    history = []
    k = start
    best = None
    for it in range(1, iterations + 1):
        work = L.build_folder() / "closure" / f"it{it}"
        log(f"lna closure {it}/{iterations}: sizing against {ann.source} "
            f"({len(ann.caps)} net capacitances, offsets at {len(ann.offsets)} corners)")
        design = size(spec, budget_s=budget_s, start=k, annotation=ann, log=log, method=method, out_dir=work,
                      build_dir=paths.build_root(), keep_failing=True)
        lay = lna_flow.layout_extract(design, work, log=log)
        if not lay["ok"] or not lay.get("netlist"):
            raise ZestError(f"layout iteration {it} did not pass its checks: {lay['summary']}",
                            where=str(work / "lna.gds"), fix=f"see the DRC/LVS reports under {work}")
        doc = json.loads(Path(lay["parasitics"]).read_text())
        caps = {str(n): float(c) for n, c in doc["net_capacitance_f"].items()}
        model = B.BackAnnotation.from_extraction(caps, design, source=lay["parasitics"])
        offsets = B.measure_offsets(design, lay["netlist"], model, spec, SIZING_CORNERS, build_dir=paths.build_root())
        laid_out = design.save(work / "design_laid_out.json")
        doc.update(offsets=offsets, laid_out=str(laid_out), offset_corners=[c.name for c in SIZING_CORNERS])
        atomic_write_text(Path(lay["parasitics"]), json.dumps(doc, indent=1) + "\n")
        ext = B.run(B.Dut.extracted(lay["netlist"]), spec, SIZING_CORNERS, build_dir=paths.build_root(), tag="_clx")
        m = worst_margins(spec, ext)
        history.append({"iteration": it, "area_mm2": lay["area_mm2"], "extracted_margins": m,
                        "knobs": asdict(design.knobs), "work": str(work)})
        atomic_write_text(L.build_folder() / "closure.json", json.dumps(history, indent=1) + "\n")
        log(f"lna closure {it}/{iterations}: extracted margins at the sizing corners: {_fmt(m)}")
        score = min(v / SCALE[r] for r, v in m.items())
        if best is None or score > best[0]:
            best = (score, design, m)
        if all(v >= 0 for v in m.values()):
            design.save(L.build_folder() / "design.json")
            save_knobs(design, spec, L.build_folder() / "knobs.json")
            L.write_netlists(design, L.build_folder())
            return design
        ann = B.BackAnnotation.from_extraction(caps, design, offsets, f"{lay['parasitics']} (iteration {it})")
        k = design.knobs
    _, _, m = best
    worst = min(m.items(), key=lambda kv: kv[1] / SCALE[kv[0]])
    raise SizingNotFound(f"after {iterations} layout iterations the extracted LNA still misses {worst[0]} by "
                         f"{-worst[1] * (1e3 if worst[0] == 'lna.idd' else 1):.3g}"
                         f"{' mA' if worst[0] == 'lna.idd' else ' dB'} at the sizing corners at best "
                         f"(margins: {_fmt(m)})", where=spec.path,
                         fix="see build/lna/closure.json and docs/lna.md; the row, lna.idd or the topology must change")
