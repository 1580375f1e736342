"""The 3-stage, inductorless, fully differential shunt-feedback LNA: spec, design, netlists, sizing.

Topology (drawn for this tool; per side, the other side is its mirror image)
-----------------------------------------------------------------------------
Every stage is a current-reuse inverter: NMOS ``mn{k}`` from the stage output to VSS and PMOS
``mp{k}`` from VDD to the output, both gates driven by the signal.

* **Stage 1** (the match): the NMOS gate is the input pin; the shunt-feedback rppd ``rf1`` from the
  output back to the input sets the 100 ohm differential match and self-biases the NMOS (gate =
  drain at DC).  The PMOS gate is AC-coupled to the input by the cmim ``ccp1`` and biased from
  ``vbp1`` through ``rbp1``: the PMOS is the stage's current source *and* adds its gm.
* **Stages 2, 3**: both gates AC-coupled (cmim ``ccn{k}``, ``ccp{k}``) from the previous output; the
  NMOS self-biases through its own feedback rppd ``rf{k}``, the PMOS current comes from ``vbp{k}``.
  Stage 2 has a high load (the active PMOS load in parallel with ``rl2``, a centre-tapped rppd pair
  across the two outputs that carries no DC); stage 3 is a transimpedance stage (low ``rf3``):
  its input impedance rises with frequency as its loop gain falls, which lifts stage 2's gain near
  the band edge (Cherry-Hooper pair).  ``cx3`` (cmim, output p -> stage-3 input n and vice
  versa) is a small cross-coupled capacitance: positive feedback that peaks stage 3 just above
  the band and flattens the chain.  ``cx2`` does the same around stage 2.
* **Low-gain mode** (GLO high): across the outputs of stages 2 and 3, rppd halves ``rsw{k}`` in
  series with cmim ``csw{k}`` to a switch NMOS ``msw{k}`` whose drain and source sit at VSS through
  ``rsd{k}`` (so VGS = VDD when on, whatever the output common mode).
* **Bias**, from VDD, all transistors and rppd: a PTAT current (beta multiplier ``mq*`` with
  ``rq``) plus a CTAT current (VGS/R source ``mc*`` with ``rc``), summed into the NMOS diode
  ``mo`` (``vbn0``); NMOS sinks ``msk{k}`` mirror it into the PMOS diodes ``mbp{k}`` that make
  ``vbp{k}`` (each diode a 1/kb copy of its stage PMOS).  The sum is nearly flat in temperature and
  MOS corner; it follows 1/R of the rppd corner, as the gain-setting resistors do.  Each loop has
  a start-up (``rsu*``, ``msu*``).

Every resistor is a kit rppd, every capacitor a kit cmim; no ideal element is in the block.
NMOS bulks and rppd substrate pins are VSS, PMOS bulks VDD.
"""

from __future__ import annotations

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields, replace
from pathlib import Path

from .. import pdk
from ..errors import InfeasibleSpec, ZestError
from ..paths import block_dir

ROOT = Path(__file__).resolve().parents[2]


def build_folder() -> Path:
    """<build>/lna (zest_sizer.paths: the --build folder of this run)."""
    return block_dir("lna")


PINS = ("INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "GLO")


def _f(desc: str, **kw):
    return field(metadata={"desc": desc}, **kw)


def default_spec_path() -> Path:
    return ROOT / "specs" / "uwb_rx.toml"


# --------------------------------------------------------------------------- kit snapping

# rppd: R = A_RPPD * l / (w + 6 nm) + B_RPPD / w, fitted to ngspice (res_typ, 27 C):
# w = 1 um, l = 2 um -> 583.8 ohm and l = 10 um -> 2639.2 ohm.
A_RPPD = 258.47          # ohm per square (effective)
B_RPPD = 69.98e-6        # ohm * m, both heads together
RPPD_L_MIN = 0.5e-6
RPPD_SEG_MAX = 12e-6     # longer resistors are drawn as series segments of at most this length
CMIM_AREA = 1.5e-3       # F/m2 (cap_typ cap_carea 1.5 fF/um2)
CMIM_PERIM = 40e-12      # F/m  (40 aF/um)
CMIM_SIDE_MIN = 1.145e-6  # kit rules Mim.a (1.14 um) and Mim.f (area >= 1.30 um2)
CMIM_SIDE_MAX = 75e-6    # kit rule Mim.g: 5625 um2
W_FINGER_TARGET = 2.5e-6
W_FINGER_DRAWN_MIN = 0.3e-6   # narrower fingers (kit minimum 0.15 um) do not take our gate/drain straps


def snap(x: float) -> float:
    return round(round(x / pdk.GRID) * pdk.GRID, 12)


def rppd_r(w: float, l: float) -> float:
    return A_RPPD * l / (w + 6e-9) + B_RPPD / w


def rppd_l(r: float, w: float) -> float:
    """Length (snapped) of an rppd of width w that gives r ohm; at least the kit minimum."""
    return max(snap((r - B_RPPD / w) * (w + 6e-9) / A_RPPD), RPPD_L_MIN)


@dataclass(frozen=True)
class Mos:
    """One MOS device (kit x-instance): W is the total width over all fingers."""

    kind: str = _f("'nmos' or 'pmos'")
    w: float = _f("total width, m (= ng * width per finger)")
    l: float = _f("length, m")
    ng: int = _f("number of fingers")
    m: int = _f("multiplier", default=1)

    @property
    def model(self) -> str:
        return pdk.NMOS if self.kind == "nmos" else pdk.PMOS

    @property
    def w_finger(self) -> float:
        return self.w / self.ng

    @classmethod
    def make(cls, kind: str, w: float, l: float = pdk.L_MIN, wf: float = W_FINGER_TARGET) -> "Mos":
        ng = max(1, math.ceil(w / wf - 1e-9))
        wfin = max(snap(w / ng), W_FINGER_DRAWN_MIN)
        return cls(kind, round(wfin * ng, 12), max(snap(l), pdk.L_MIN), ng)


@dataclass(frozen=True)
class Res:
    """One rppd resistor, drawn as `segments` equal series pieces (each w x l/segments)."""

    w: float = _f("width, m")
    l: float = _f("total length, m (sum over the segments)")
    segments: int = _f("series segments (long resistors are folded into pieces)", default=1)

    @property
    def l_segment(self) -> float:
        return snap(self.l / self.segments)

    @property
    def r(self) -> float:
        """Typical resistance (27 C) from the calibrated fit, ohm."""
        return self.segments * rppd_r(self.w, self.l_segment)

    @classmethod
    def make(cls, r: float, w: float = 1e-6) -> "Res":
        w = snap(w)
        l = rppd_l(r, w)
        n = max(1, math.ceil(l / RPPD_SEG_MAX - 1e-9))
        if n > 1:  # each segment carries its own head resistance
            lseg = rppd_l(r / n, w)
            return cls(w, round(lseg * n, 12), n)
        return cls(w, l, 1)


@dataclass(frozen=True)
class Cap:
    """One cmim capacitor (kit cap_cmim), square unless it would exceed the kit's largest side."""

    w: float = _f("width, m")
    l: float = _f("length, m")

    @property
    def c(self) -> float:
        return CMIM_AREA * self.w * self.l + CMIM_PERIM * 2 * (self.w + self.l)

    @classmethod
    def make(cls, c: float) -> "Cap":
        # solve A s^2 + 4 P s = c for the side s
        side = (-4 * CMIM_PERIM + math.sqrt(16 * CMIM_PERIM ** 2 + 4 * CMIM_AREA * c)) / (2 * CMIM_AREA)
        side = min(max(snap(side), CMIM_SIDE_MIN), CMIM_SIDE_MAX)
        return cls(side, side)


# --------------------------------------------------------------------------- spec

@dataclass(frozen=True)
class LnaSpec:
    """The LNA rows of a spec file, SI (dB as is)."""

    gain_min: float = _f("lna.gain: minimum in-band differential voltage gain, dB")
    ripple_max: float = _f("lna.ripple: maximum in-band gain ripple, dB")
    s11_max: float = _f("lna.s11: maximum in-band S11 vs the differential port, dB")
    nf_max: float = _f("lna.nf: maximum NF at f_nf (source referred to T0), dB")
    lowgain_drop_min: float = _f("lna.lowgain_drop: minimum gain reduction in low-gain mode, dB")
    idd_max: float = _f("lna.idd: maximum VDD current, A")
    band_lo: float = _f("lower band edge, Hz", default=3.1e9)
    band_hi: float = _f("upper band edge, Hz", default=5.0e9)
    f_nf: float = _f("NF spot frequency, Hz", default=4e9)
    z_diff: float = _f("differential source/port impedance, ohm", default=100.0)
    t0: float = _f("NF reference temperature, K", default=290.0)
    vdd: float = _f("nominal supply, V", default=1.2)
    path: str = _f("spec file", default="")

    @classmethod
    def from_file(cls, spec_path=None) -> "LnaSpec":
        from ..spec import load_spec
        spec = load_spec(spec_path or default_spec_path())
        lim = {r.id: r.limit for r in spec.rows_for("lna")}
        need = ("lna.gain", "lna.ripple", "lna.s11", "lna.nf", "lna.lowgain_drop", "lna.idd")
        missing = [k for k in need if k not in lim]
        if missing:
            raise ZestError(f"the spec has no row {', '.join(missing)}", where=str(spec.path),
                            fix="add the LNA rows (see specs/uwb_rx.toml)")
        c = spec.conditions
        return cls(gain_min=lim["lna.gain"], ripple_max=lim["lna.ripple"], s11_max=lim["lna.s11"],
                   nf_max=lim["lna.nf"], lowgain_drop_min=lim["lna.lowgain_drop"], idd_max=lim["lna.idd"],
                   band_lo=c.band_lo or 3.1e9, band_hi=c.band_hi or 5e9, f_nf=c.f_nf or 4e9,
                   z_diff=c.z_diff or 100.0, t0=c.nf_t0 or 290.0, vdd=c.supply or 1.2, path=str(spec.path))

    def limits(self) -> dict[str, float]:
        return {"lna.gain": self.gain_min, "lna.ripple": self.ripple_max, "lna.s11": self.s11_max,
                "lna.nf": self.nf_max, "lna.lowgain_drop": self.lowgain_drop_min, "lna.idd": self.idd_max}


# --------------------------------------------------------------------------- design variables

@dataclass(frozen=True)
class Knobs:
    """The free design variables the sizing chooses (SI). Stage currents are per side, typical."""

    i1: float = _f("stage-1 current per side, A", default=2.2e-3)
    wn1: float = _f("stage-1 NMOS width, m", default=140e-6)
    wp1: float = _f("stage-1 PMOS width, m", default=72e-6)
    rf1: float = _f("stage-1 shunt feedback (sets the match), ohm", default=625.0)
    i2: float = _f("stage-2 current per side, A", default=0.6e-3)
    wn2: float = _f("stage-2 NMOS width, m", default=15e-6)
    wp2: float = _f("stage-2 PMOS width, m", default=13e-6)
    rf2: float = _f("stage-2 feedback (self-bias; high), ohm", default=20e3)
    rl2: float = _f("stage-2 RL per side (differential, centre-tapped), ohm", default=6.5e3)
    i3: float = _f("stage-3 current per side, A", default=0.75e-3)
    wn3: float = _f("stage-3 NMOS width, m", default=22e-6)
    wp3: float = _f("stage-3 PMOS width, m", default=14e-6)
    rf3: float = _f("stage-3 feedback (transimpedance), ohm", default=1000.0)
    rl3: float = _f("stage-3 RL per side, ohm", default=9e3)
    cx1: float = _f("stage-1 cross-coupled cmim (output p -> input n): neutralises the input pair's "
                    "gate-drain capacitance, F (0 = not fitted)", default=0.0)
    cx2: float = _f("stage-2 cross-coupled cmim (output p -> input n), F", default=5e-15)
    cx3: float = _f("stage-3 cross-coupled cmim (output p -> input n), F", default=25e-15)
    ccp1: float = _f("stage-1 PMOS gate coupling cmim, F", default=2e-12)
    ccn2: float = _f("stage-2 NMOS gate coupling cmim, F", default=1.5e-12)
    ccp2: float = _f("stage-2 PMOS gate coupling cmim, F", default=1.5e-12)
    ccn3: float = _f("stage-3 NMOS gate coupling cmim, F", default=0.1e-12)
    ccp3: float = _f("stage-3 PMOS gate coupling cmim, F", default=1.5e-12)
    rsw: float = _f("low-gain shunt: rppd in series with each switch (total, differential), ohm", default=200.0)
    csw: float = _f("low-gain shunt: cmim on each side of the switch, F", default=1e-12)
    wsw: float = _f("low-gain switch NMOS width, m", default=10e-6)
    kb: float = _f("stage PMOS width / its bias diode width (current ratio)", default=40.0)
    kc: float = _f("bias: CTAT output mirror width / PTAT output mirror width", default=3.0)
    kv: float = _f("bias: width of the VDD-proportional sink at vbn0 / its diode (cancels the stages' "
                   "rise of current with VDD; 0 = none)", default=0.0)


# Fixed parts of the bias generator (designed once: see docs/lna.md, bias section).
BIAS_L = 1e-6          # long devices: low mismatch and output conductance
BIAS_WN = 5e-6         # NMOS of the PTAT and CTAT cores
BIAS_WP = 12e-6        # PMOS mirrors of the cores
BIAS_K = 4             # beta multiplier width ratio
BIAS_RQ = 3000.0       # PTAT resistor, ohm
BIAS_RC = 20e3         # CTAT resistor, ohm
BIAS_WO = 10e-6        # summing NMOS diode (vbn0)
BIAS_RV = 20e3         # VDD-sensing rppd (current (VDD - VGS) / RV, subtracted at vbn0)
BIAS_WV = 5e-6         # its NMOS diode
RB_GATE = 20e3         # gate-bias rppd of the AC-coupled PMOS gates
RB_SW = 20e3           # rppd holding the switch nodes at VSS
R_STARTUP = 200e3


@dataclass(frozen=True)
class LnaDesign:
    """Every device of the LNA; stage devices are per side (the block has two of each)."""

    mn: tuple = _f("stage NMOS 1..3 (per side)")
    mp: tuple = _f("stage PMOS 1..3 (per side)")
    rf: tuple = _f("feedback rppd of stages 1..3 (per side)")
    rl: tuple = _f("RL of stages 2, 3 (per side; None = not fitted)")
    ccp: tuple = _f("PMOS gate coupling cmim, stages 1..3 (per side)")
    ccn: tuple = _f("NMOS gate coupling cmim, stages 2, 3 (per side)")
    cx: tuple = _f("cross-coupled cmim around stages 2, 3 (two each; None = not fitted)")
    rbp: Res = _f("gate-bias rppd of the PMOS gates (from vbp1..3)")
    msw: Mos = _f("low-gain switch NMOS (one per stage 2, 3)")
    rsw: Res = _f("low-gain shunt rppd (two per stage: one each side of the switch)")
    csw: Cap = _f("low-gain shunt cmim (two per stage)")
    rsd: Res = _f("rppd holding the switch's drain and source at VSS")
    mbp: tuple = _f("PMOS bias diodes for vbp1..3 (1/kb copies of the stage PMOS)")
    msk: tuple = _f("NMOS sinks mirroring vbn0 into the PMOS diodes")
    bias_i0: float = _f("reference current into the vbn0 diode at typical (measured), A")
    knobs: Knobs = _f("the design variables this design was built from")
    note: str = _f("how the design was obtained", default="")
    cx1: Cap | None = _f("cross-coupled neutralisation cmim around stage 1 (two; None = not fitted)", default=None)

    def to_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "LnaDesign":
        def conv(key, x):
            if x is None or isinstance(x, (int, float, str)):
                return x
            if isinstance(x, list):
                return tuple(conv(key, y) for y in x)
            if "ng" in x:
                return Mos(**x)
            if "segments" in x:
                return Res(**x)
            return Cap(**x)

        try:
            kw = {f.name: conv(f.name, d[f.name]) for f in fields(cls)
                  if f.name not in ("knobs", "note") and (f.name in d or f.default is MISSING)}
            return cls(**kw, knobs=Knobs(**d["knobs"]), note=d.get("note", ""))
        except (KeyError, TypeError) as exc:
            raise ZestError(f"design file does not match this version of the LNA ({exc})",
                            fix="re-run `zest-sizer size lna`") from None

    def save(self, path=None) -> Path:
        from ..fileio import atomic_write_text
        path = Path(path or build_folder() / "design.json")
        path.parent.mkdir(parents=True, exist_ok=True)
        atomic_write_text(path, json.dumps(self.to_dict(), indent=2) + "\n")
        return path

    @classmethod
    def load(cls, path=None) -> "LnaDesign":
        path = Path(path or build_folder() / "design.json")
        if not path.is_file():
            raise ZestError(f"no sized LNA at {path}", fix="run `zest-sizer size lna` first")
        return cls.from_dict(json.loads(path.read_text()))


def build(k: Knobs, bias_i0: float, note: str = "") -> LnaDesign:
    """Snap the knobs to kit devices. `bias_i0` is the measured vbn0 reference current (typical)."""
    mn = tuple(Mos.make("nmos", w) for w in (k.wn1, k.wn2, k.wn3))
    mp = tuple(Mos.make("pmos", w) for w in (k.wp1, k.wp2, k.wp3))
    rf = (Res.make(k.rf1, w=2e-6), Res.make(k.rf2, w=0.5e-6), Res.make(k.rf3, w=1e-6))
    rl = tuple(Res.make(r, w=0.5e-6) if r < 50e3 else None for r in (k.rl2, k.rl3))
    ccp = tuple(Cap.make(c) for c in (k.ccp1, k.ccp2, k.ccp3))
    ccn = tuple(Cap.make(c) for c in (k.ccn2, k.ccn3))
    cx = tuple(Cap.make(c) if c >= 1e-15 else None for c in (k.cx2, k.cx3))
    # bias diodes: 1/kb copies of the stage PMOS (same L, per-finger width kept legal)
    mbp = tuple(Mos.make("pmos", max(m.w / k.kb, pdk.W_FINGER_MIN), wf=1e-6) for m in mp)
    # the real ratio of the snapped diode sets the sink current; size each sink for I_k / ratio
    msk = []
    for m, d, i in zip(mp, mbp, (k.i1, k.i2, k.i3)):
        i_diode = i * d.w / m.w
        msk.append(Mos.make("nmos", max(BIAS_WO * i_diode / bias_i0, 0.5e-6), l=BIAS_L, wf=2e-6))
    return LnaDesign(mn=mn, mp=mp, rf=rf, rl=rl, ccp=ccp, ccn=ccn, cx=cx,
                     cx1=Cap.make(k.cx1) if k.cx1 >= 1e-15 else None, rbp=Res.make(RB_GATE, w=0.5e-6),
                     msw=Mos.make("nmos", k.wsw), rsw=Res.make(k.rsw / 2, w=2e-6), csw=Cap.make(k.csw),
                     rsd=Res.make(RB_SW, w=0.5e-6), mbp=mbp, msk=tuple(msk), bias_i0=bias_i0, knobs=k, note=note)


# --------------------------------------------------------------------------- device list

def _um(x: float) -> str:
    return f"{x * 1e6:.7g}u"   # full precision: the kit LVS compares the drawn sizes exactly


def bias_devices(kc: float, kv: float = 0.0) -> list[tuple[str, str, list[str], object]]:
    """The bias reference (PTAT + CTAT into vbn0, less a VDD-proportional part), as (name, kind, nodes,
    device)."""
    n = lambda w: Mos.make("nmos", w, l=BIAS_L, wf=2.5e-6)
    p = lambda w: Mos.make("pmos", w, l=BIAS_L, wf=4e-6)
    out = [
        # PTAT: beta multiplier (mq1 diode, mq2 K x wider with rq), PMOS mirror mqp1/mqp2
        ("mq1", "mos", ["qa", "qa", "VSS", "VSS"], n(BIAS_WN)),
        ("mq2", "mos", ["qb", "qa", "qs", "VSS"], n(BIAS_WN * BIAS_K)),
        ("rq", "res", ["qs", "VSS"], Res.make(BIAS_RQ, w=1e-6)),
        ("mqp1", "mos", ["qb", "qb", "VDD", "VDD"], p(BIAS_WP)),
        ("mqp2", "mos", ["qa", "qb", "VDD", "VDD"], p(BIAS_WP)),
        # CTAT: VGS(mc1) across rc; mc2 closes the loop, mcp1/mcp2 mirror
        ("mc1", "mos", ["cy", "cx", "VSS", "VSS"], n(BIAS_WN)),
        ("rc", "res", ["cx", "VSS"], Res.make(BIAS_RC, w=0.5e-6)),
        ("mc2", "mos", ["cd", "cy", "cx", "VSS"], n(BIAS_WN)),
        ("mcp1", "mos", ["cd", "cd", "VDD", "VDD"], p(BIAS_WP)),
        ("mcp2", "mos", ["cy", "cd", "VDD", "VDD"], p(BIAS_WP / 4)),
        # sum into the NMOS diode vbn0
        ("mqo", "mos", ["vbn0", "qb", "VDD", "VDD"], p(BIAS_WP)),
        ("mco", "mos", ["vbn0", "cd", "VDD", "VDD"], p(BIAS_WP * kc)),
        ("mo", "mos", ["vbn0", "vbn0", "VSS", "VSS"], n(BIAS_WO)),
    ]
    if kv > 0:  # (VDD - VGS) / RV into a diode, mirrored out of the summing node
        out += [("rv", "res", ["VDD", "vv"], Res.make(BIAS_RV, w=0.5e-6)),
                ("mv", "mos", ["vv", "vv", "VSS", "VSS"], n(BIAS_WV)),
                ("msv", "mos", ["vbn0", "vv", "VSS", "VSS"], n(BIAS_WV * kv))]
    # start-ups: while the sense node is low, the kick device pulls current out of the PMOS diode
    for tag, sense, kick in (("q", "qa", "qb"), ("c", "cy", "cd")):
        out += [(f"rsu{tag}", "res", ["VDD", f"su{tag}"], Res.make(R_STARTUP, w=0.5e-6)),
                (f"msu{tag}1", "mos", [f"su{tag}", sense, "VSS", "VSS"], Mos.make("nmos", 4e-6)),
                (f"msu{tag}2", "mos", [kick, f"su{tag}", sense, "VSS"], Mos.make("nmos", 0.5e-6, l=BIAS_L))]
    return out


def devices(d: LnaDesign, fault: dict | None = None) -> list[tuple[str, str, list[str], object]]:
    """Flat device list (name, kind 'mos'/'res'/'cap', nodes, device): the one source of both netlists
    and of the layout. `fault` plants a defect for tests: {'rf_scale': s} scales Rf1,
    {'mn1_scale': s} scales the stage-1 NMOS width, {'in1_scale': s} the widths of both stage-1 input
    devices (NMOS and current-reuse PMOS: both gates carry the input)."""
    fault = fault or {}
    rf1 = d.rf[0] if "rf_scale" not in fault else Res.make(d.rf[0].r * fault["rf_scale"], w=d.rf[0].w)
    n_scale = fault.get("mn1_scale", 1.0) * fault.get("in1_scale", 1.0)
    mn1 = d.mn[0] if n_scale == 1.0 else Mos.make("nmos", d.mn[0].w * n_scale)
    mp1 = d.mp[0] if "in1_scale" not in fault else Mos.make("pmos", d.mp[0].w * fault["in1_scale"])
    out = []
    for s, pin_in, pin_out in (("p", "INP", "OUTP"), ("n", "INN", "OUTN")):
        ins = (pin_in, f"o1{s}", f"o2{s}")
        outs = (f"o1{s}", f"o2{s}", pin_out)
        for k in range(3):
            K = k + 1
            gn = pin_in if k == 0 else f"gn{K}{s}"
            gp = f"gp{K}{s}"
            if k > 0:
                out.append((f"ccn{K}{s}", "cap", [ins[k], gn], d.ccn[k - 1]))
            out.append((f"ccp{K}{s}", "cap", [ins[k], gp], d.ccp[k]))
            out.append((f"rbp{K}{s}", "res", [gp, f"vbp{K}"], d.rbp))
            out.append((f"mn{K}{s}", "mos", [outs[k], gn, "VSS", "VSS"], mn1 if k == 0 else d.mn[k]))
            out.append((f"mp{K}{s}", "mos", [outs[k], gp, "VDD", "VDD"], mp1 if k == 0 else d.mp[k]))
            out.append((f"rf{K}{s}", "res", [outs[k], gn], rf1 if k == 0 else d.rf[k]))
            if k > 0 and d.rl[k - 1] is not None:
                out.append((f"rl{K}{s}", "res", [outs[k], f"ct{K}"], d.rl[k - 1]))
    if d.cx1 is not None:
        out.append(("cx1a", "cap", ["o1p", "INN"], d.cx1))
        out.append(("cx1b", "cap", ["o1n", "INP"], d.cx1))
    for K, (ip, in_), (op, on) in ((2, ("o1p", "o1n"), ("o2p", "o2n")), (3, ("o2p", "o2n"), ("OUTP", "OUTN"))):
        c = d.cx[K - 2]
        if c is not None:
            out.append((f"cx{K}a", "cap", [op, in_], c))
            out.append((f"cx{K}b", "cap", [on, ip], c))
    for K, (a, b) in ((2, ("o2p", "o2n")), (3, ("OUTP", "OUTN"))):
        out += [(f"rsw{K}p", "res", [a, f"swa{K}"], d.rsw), (f"csw{K}p", "cap", [f"swa{K}", f"swc{K}"], d.csw),
                (f"rsd{K}p", "res", [f"swc{K}", "VSS"], d.rsd),
                (f"msw{K}", "mos", [f"swc{K}", "GLO", f"swd{K}", "VSS"], d.msw),
                (f"rsd{K}n", "res", [f"swd{K}", "VSS"], d.rsd), (f"csw{K}n", "cap", [f"swb{K}", f"swd{K}"], d.csw),
                (f"rsw{K}n", "res", [f"swb{K}", b], d.rsw)]
    out += bias_devices(d.knobs.kc, d.knobs.kv)
    for K in (1, 2, 3):
        out.append((f"msk{K}", "mos", [f"vbp{K}", "vbn0", "VSS", "VSS"], d.msk[K - 1]))
        out.append((f"mbp{K}", "mos", [f"vbp{K}", f"vbp{K}", "VDD", "VDD"], d.mbp[K - 1]))
    return out


def expand(devs) -> list[tuple[str, str, list[str], object]]:
    """Devices as drawn: a segmented rppd becomes its series pieces (name_s1, name_s2, ...)."""
    out = []
    for name, kind, nodes, dev in devs:
        if kind == "res" and dev.segments > 1:
            piece = Res(dev.w, dev.l_segment, 1)
            chain = [nodes[0]] + [f"{name}_m{i}" for i in range(1, dev.segments)] + [nodes[1]]
            out += [(f"{name}_s{i + 1}", "res", [chain[i], chain[i + 1]], piece) for i in range(dev.segments)]
        else:
            out.append((name, kind, nodes, dev))
    return out


@dataclass(frozen=True)
class Tap:
    """A substrate or well tie (kit ptap1 / ntap1). Only the LVS view lists taps: the kit's LVS
    extracts each one as a two-terminal device from the tie (its net) to the body under it: the
    substrate ``sub!`` for ptap1, the net of the n-well it sits in for ntap1."""

    kind: str = _f("'ptap1' or 'ntap1'")
    w: float = _f("width, m", default=0.78e-6)
    l: float = _f("length, m", default=0.78e-6)
    to: str = _f("the body net the tie reaches: 'sub!' (ptap1) or an n-well net (ntap1)", default="sub!")


def taps(d: LnaDesign, fault: dict | None = None) -> list[tuple[str, str, list[str], Tap]]:
    """The taps the layout draws (owned by the layout generator, which draws exactly these; a device
    fault resizes the tap strips around it): (name, 'tap', [tie net, body net], Tap)."""
    from ..layout.lna import drawn_taps
    return drawn_taps(d, fault)


def _tap_line(name: str, net: str, t: Tap) -> str:
    area = t.w * t.l * 1e12
    perim = 2 * (t.w + t.l) * 1e6
    return f"R{name} {net} {t.to} {t.kind} A={area:.10g}p P={perim:.10g}u m=1"


def _lines(devs, cdl: bool, wells: dict[str, str] | None = None) -> list[str]:
    """Netlist lines. cdl=True writes the LVS form in the kit's tap convention: the kit's LVS extracts
    ptap1/ntap1 as devices between the tie and the body, so NMOS bulks and rppd bodies sit on the
    substrate net ``sub!`` and each PMOS bulk on the net of its n-well (`wells`, from the layout)."""
    lines = []
    for name, kind, n, dev in expand(devs):
        if kind == "mos":
            pre = "M" if cdl else "x"
            nodes = list(n)
            if cdl:
                nodes[3] = "sub!" if dev.kind == "nmos" else (wells or {}).get(name, nodes[3])
            lines.append(f"{pre}{name} {' '.join(nodes)} {dev.model} w={_um(dev.w)} l={_um(dev.l)} ng={dev.ng} m={dev.m}")
        elif kind == "res":
            pre = "R" if cdl else "x"
            lines.append(f"{pre}{name} {n[0]} {n[1]} {'sub!' if cdl else 'VSS'} {pdk.RPPD} w={_um(dev.w)} "
                         f"l={_um(dev.l)} " + ("m=1" if cdl else "b=0 m=1"))
        elif kind == "cap":
            pre = "C" if cdl else "x"
            lines.append(f"{pre}{name} {n[0]} {n[1]} cap_cmim w={_um(dev.w)} l={_um(dev.l)} m=1")
        elif kind == "tap" and cdl:
            lines.append(_tap_line(name, n[0], dev))
    return lines


# Layout parasitic budget (F per net, to ground): what the layout generator is held to (extracted total
# capacitance per net, kpex 2.5D), and what the sizing adds to its bench model so that the sized design
# survives its own layout. Keyed by net name; 'p'/'n' pairs get the same value.
PARASITIC_BUDGET = {"INP": 20e-15, "INN": 20e-15, "o1p": 35e-15, "o1n": 35e-15, "o2p": 25e-15, "o2n": 25e-15,
                    "OUTP": 20e-15, "OUTN": 20e-15,
                    **{f"{g}{k}{s}": 15e-15 for g in ("gn", "gp") for k in (1, 2, 3) for s in "pn" if (g, k) != ("gn", 1)}}


# Bottom-plate (Metal5) parasitic of a cmim to the substrate, per metre of plate perimeter: its edge fringe
# and its feed. Fitted to kpex on this layout generator (gn3p, gp1p, gp2p: the nets that are a bottom plate
# and a short feed; the area term is below 1 aF/um2). Lets the sizing see what a larger coupling cap costs.
CMIM_PLATE_PER_PERIMETER = 83e-12     # F/m


def plate_parasitics(d: LnaDesign, fault=None) -> dict[str, float]:
    """Bottom-plate capacitance to VSS of every cmim of the design, summed per net (the second node of a
    cap is its bottom plate, as the layout draws it)."""
    out: dict[str, float] = {}
    for _, kind, nodes, dev in devices(d, fault):
        if kind == "cap":
            out[nodes[1]] = out.get(nodes[1], 0.0) + CMIM_PLATE_PER_PERIMETER * 2 * (dev.w + dev.l)
    return out


def render(d: LnaDesign, view: str = "spice", fault=None, parasitics: dict[str, float] | None = None,
           plates: bool = False) -> str:
    """The subckt: view 'spice' (simulation, kit x-instances) or 'cdl' (LVS). `parasitics` (spice view
    only) adds an estimated capacitance to VSS on each named net, and `plates` the cmim bottom-plate model:
    the sizing's model of the layout, never part of the block's netlist (lna.spice is written without it)."""
    from ..spice.runner import render_template
    if view == "cdl":
        from ..layout.lna import well_of
        lines = _lines(devices(d, fault) + taps(d, fault), True, well_of(d, fault))
    else:
        lines = _lines(devices(d, fault), False)
        if parasitics:
            # nets the schematic has (an extraction also names n-wells and the like: a capacitor alone on a
            # node of its own would leave it floating at DC)
            known = {n for _, _, nodes, _ in expand(devices(d, fault)) for n in nodes} | set(PINS)
            lines.append("* sizing model only: estimated layout capacitance per net (not part of the block)")
            lines += [f"cpx_{n} {n} VSS {c * 1e15:.4g}f" for n, c in sorted(parasitics.items())
                      if c > 0 and n in known]
        if plates:
            lines.append("* sizing model only: cmim bottom-plate parasitics (CMIM_PLATE_PER_PERIMETER)")
            lines += [f"cpl_{n} {n} VSS {c * 1e15:.4g}f" for n, c in sorted(plate_parasitics(d, fault).items())]
    return render_template("lna_subckt.spice.j2" if view == "spice" else "lna_subckt.cdl.j2",
                           pins=" ".join(PINS), lines=lines)


def write_netlists(d: LnaDesign, out_dir=None) -> tuple[Path, Path]:
    from ..fileio import atomic_write_text
    out = Path(out_dir or build_folder())
    out.mkdir(parents=True, exist_ok=True)
    sp, cdl = out / "lna.spice", out / "lna.cdl"
    atomic_write_text(sp, render(d, "spice"))
    atomic_write_text(cdl, render(d, "cdl"))
    return sp, cdl
