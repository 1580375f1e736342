"""Envelope detector for the UWB receiver (IHP SG13G2, 1.2 V): sizing and netlists.

Topology (the paper's Fig. 5 idea, ported to 1.2 V and drawn for this tool)
---------------------------------------------------------------------------
Pins, in order: ``INP INN OUTP OUTN VDD VSS``.  The output is **differential**: OUTP and OUTN
are the two low-pass filtered outputs of the last gain stage.  OUTN is the end of the signal-branch
path (squarer d1 -> o1p -> o2p) and *falls* with the envelope; OUTP is the end of the reference-branch
path (replica d2 -> o1n -> o2n) and rises, so v(OUTP)-v(OUTN) is positive during a burst (two
inverting gain stages after the squarer's falling d1).  With no signal v(OUTP)-v(OUTN) is the static
offset (ideally 0).

* **Squarer.**  INP and INN are AC-coupled (cmim ``cinp/cinn``) to the gates of the squaring pair
  ``msq1/msq2`` (drains tied at node ``d1``, sources at VSS); the gates are biased through rppd
  ``rgp/rgn`` from ``vg``.  For v = a sin(wt) on each gate (opposite phases) the common drain current
  rises by I''a^2/2 (both devices): the envelope.  A replica pair ``msq3/msq4`` (gates at ``vg``, drains
  at ``d2``) gives the reference.  ``vg`` is the gate of a diode ``mdq`` at the squarer's current
  density, fed from the bias.
* **Active load with parallel Rf.**  PMOS ``mpl1/mpl2`` load d1/d2; their gates sit at the middle
  node ``ct`` of two rppd halves ``rf1/rf2`` between d1 and d2.  For the common mode the PMOS are
  diodes (the drain DC is VDD - VSG, whatever the resistors), for the difference the load is rf||ro:
  the load impedance is set independently of the output DC bias.
* **n_stages (3) AC-coupled differential gain stages** (cmim ``cc1*/cc2*``, gate bias rppd ``rb1*/rb2*`` from
  ``vc1/vc2``): NMOS pairs ``ma1*/ma2*`` with rppd loads ``rl1*/rl2*`` and NMOS tails ``mt1/mt2``.
  AC coupling blocks the squarer's and stage 1's offsets; only stage 2's own offset reaches the
  static output, so stage 2 has a large pair and a low gain.  ``vc1/vc2`` come from replica stacks
  (a diode at the pair's density on a tail replica), so each pair sits at its designed VGS.
* **Rout/Cout low-pass** (rppd ``rop/ron``, cmim ``cop/con`` to VSS) removes the 2fc ripple.
* **Bias** from VDD: a beta multiplier (``mba`` diode, ``mbb`` K times wider with rppd ``rs``, PMOS
  mirror ``mpa/mpb``) whose gm tracks 1/rs: the gain stages' gm*R (same rppd layer) then holds over
  corners (constant-gm bias).  PMOS mirrors ``mpq/mpc1/mpc2`` feed the diode ``mdq`` and the two
  replica stacks; NMOS tails mirror ``mba``.  Start-up: rppd ``rsu`` pulls ``nsu`` up, ``msu2`` then
  pulls VBP down until ``msu1`` (gate on VBN) pulls ``nsu`` low again.

No ideal element is in the block: every R is a kit rppd, every C a kit cmim, every transistor a kit lv MOS.
NMOS bulks and rppd substrate pins are VSS, PMOS bulks VDD.
"""

from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

from .. import pdk
from ..errors import InfeasibleSpec, ZestError

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "envdet"
SPEC_DEFAULT = ROOT / "specs" / "uwb_rx.toml"
PINS = ("INP", "INN", "OUTP", "OUTN", "VDD", "VSS")


def _f(desc: str, **kw):
    return field(metadata={"desc": desc}, **kw)


def snap(x: float) -> float:
    """Round to the kit's 5 nm grid."""
    return round(round(x / pdk.GRID) * pdk.GRID, 12)


# --------------------------------------------------------------------------- rppd calibration

# R(w, l) = RSQ * l / (w + DW) + REND / w.  DW is the kit model's width offset; RSQ and REND are
# fitted to one ngspice run (res_typ, 27 C) by calibrate_rppd() and cached in build/envdet.
RPPD_DW = 6e-9
_CAL: dict | None = None


def calibrate_rppd(build_dir: Path | None = None, force: bool = False) -> dict:
    """Fit RSQ (ohm/sq) and REND (ohm*m) from one ngspice op of two rppd segments."""
    global _CAL
    path = BUILD / "rppd_cal.json"
    if _CAL is not None and not force:
        return _CAL
    if path.is_file() and not force:
        _CAL = json.loads(path.read_text())
        return _CAL
    from ..spice.runner import Deck, Runner

    w, l1, l2 = 1e-6, 2e-6, 20e-6
    text = ("* rppd calibration (zest-sizer envdet)\n"
            f"v1 a 0 1\nxr1 a 0 0 rppd w={w} l={l1} b=0 m=1\nxr2 a 0 0 rppd w={w} l={l2} b=0 m=1\n"
            "v2 b 0 1\n.op\n.end\n")
    # one current per resistor: separate sources
    text = text.replace("xr2 a 0 0", "xr2 b 0 0")
    res = Runner(build_dir or BUILD.parent).run(Deck("envdet_rppdcal", text))
    r1 = 1.0 / abs(float(res.trace("i(v1)")[0]))
    r2 = 1.0 / abs(float(res.trace("i(v2)")[0]))
    rsq = (r2 - r1) / ((l2 - l1) / (w + RPPD_DW))
    rend = (r1 - rsq * l1 / (w + RPPD_DW)) * w
    _CAL = {"rsq": rsq, "rend": rend, "r_2u": r1, "r_20u": r2, "w": w}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(_CAL, indent=2))
    return _CAL


def rppd_r(w: float, l: float) -> float:
    cal = calibrate_rppd()
    return cal["rsq"] * l / (w + RPPD_DW) + cal["rend"] / w


# --------------------------------------------------------------------------- devices

W_FINGER_MAX = 2.5e-6


@dataclass(frozen=True)
class Mos:
    """A kit lv MOSFET; w is the total width over ng fingers (w/ng on the grid, >= 0.15 um)."""

    kind: str = _f("'nmos' or 'pmos'")
    w: float = _f("total width over all fingers, m")
    l: float = _f("gate length, m")
    ng: int = _f("number of gate fingers")

    @property
    def model(self) -> str:
        return pdk.NMOS if self.kind == "nmos" else pdk.PMOS

    @classmethod
    def of(cls, kind: str, w: float, l: float, wf_max: float = W_FINGER_MAX) -> "Mos":
        ng = max(1, math.ceil(w / wf_max - 1e-9))
        wf = max(snap(w / ng), pdk.W_FINGER_MIN)
        return cls(kind, round(wf * ng, 12), max(snap(l), pdk.L_MIN), ng)


@dataclass(frozen=True)
class Res:
    """A kit rppd resistor (b=0, one straight segment), value from the calibrated fit."""

    w: float = _f("width, m")
    l: float = _f("length, m")

    @property
    def r(self) -> float:
        return rppd_r(self.w, self.l)

    @classmethod
    def of(cls, r: float, w: float = 1e-6) -> "Res":
        cal = calibrate_rppd()
        w = snap(w)
        l = (r - cal["rend"] / w) * (w + RPPD_DW) / cal["rsq"]
        return cls(w, max(snap(l), 0.5e-6))




@dataclass(frozen=True)
class Cap:
    """A kit cmim capacitor (square)."""

    w: float = _f("width, m")
    l: float = _f("length, m")

    @property
    def c(self) -> float:
        return pdk.cmim_density() * self.w * self.l

    @classmethod
    def of(cls, c: float) -> "Cap":
        side = max(snap(math.sqrt(c / pdk.cmim_density())), 5e-6)
        return cls(side, side)


# --------------------------------------------------------------------------- spec

@dataclass(frozen=True)
class EnvDetSpec:
    """The envdet rows of a spec file (SI), plus the bench's input amplitude read from the vout row."""

    vout_min: float = _f("envdet.vout: minimum burst envelope at the output, V")
    rise_max: float = _f("envdet.rise: maximum 10-90 % rise of the envelope, s")
    idd_max: float = _f("envdet.idd: maximum VDD current, A")
    offset_max: float = _f("envdet.offset_sigma: maximum MC sigma of the static differential output, V")
    vin_pp: float = _f("differential input of the burst as the vout row states it ('N mVpp'), V")
    a_side: float = _f("sine peak per input side used by the bench, V (the spec's definition: Vpp/4 per side)")
    f_carrier: float = _f("burst carrier, Hz", default=4e9)
    t_burst: float = _f("burst length, s", default=2e-9)
    source: str = _f("spec file the rows came from", default="")

    @classmethod
    def from_file(cls, path: Path | str = SPEC_DEFAULT) -> "EnvDetSpec":
        from ..spec import load_spec

        spec = load_spec(path)
        rows = {r.id: r for r in spec.rows_for("envdet")}
        need = ["envdet.vout", "envdet.rise", "envdet.idd", "envdet.offset_sigma"]
        missing = [k for k in need if k not in rows]
        if missing:
            raise ZestError(f"spec lacks rows {missing}", where=str(path))
        vout = rows["envdet.vout"]
        m = re.search(r"([0-9.]+)\s*mVpp", vout.title + " " + vout.definition)
        if not m:
            raise ZestError("envdet.vout row states no input amplitude ('N mVpp')", where=str(path))
        vpp = float(m.group(1)) * 1e-3
        # "N mVpp differential": N/2 peak differential, split +-N/4 peak on each side in opposite phase.
        fm = re.search(r"([0-9.]+)\s*GHz", vout.title)
        tm = re.search(r"([0-9.]+)\s*ns", vout.title)
        return cls(vout_min=vout.limit, rise_max=rows["envdet.rise"].limit, idd_max=rows["envdet.idd"].limit,
                   offset_max=rows["envdet.offset_sigma"].limit, vin_pp=vpp, a_side=vpp / 4,
                   f_carrier=float(fm.group(1)) * 1e9 if fm else 4e9,
                   t_burst=float(tm.group(1)) * 1e-9 if tm else 2e-9, source=str(path))


# --------------------------------------------------------------------------- knobs and design

@dataclass(frozen=True)
class Knobs:
    """Design variables the sizer chooses (the rest follows from them and the gm/ID tables)."""

    i_sq: float = _f("current per squaring device (mirror target; the cascoded squarer runs about 20 % below), A", default=170e-6)
    gmid_sq: float = _f("gm/ID of the squaring devices, 1/V", default=18.0)
    l_sq: float = _f("squaring devices' length, m", default=0.2e-6)
    r_f: float = _f("squarer load resistor per side (rf1, rf2), ohm", default=24e3)
    l_pl: float = _f("PMOS load length, m", default=0.5e-6)
    gmid_pl: float = _f("PMOS load gm/ID, 1/V", default=10.0)
    n_stages: int = _f("gain stages after the squarer (front stages share one size, then the last stage)",
                       default=3)
    i_a1: float = _f("front-stage current per side, A", default=80e-6)
    gmid_a1: float = _f("front-stage pair gm/ID, 1/V", default=18.0)
    l_a1: float = _f("front-stage pair length, m", default=0.3e-6)
    r_l1: float = _f("front-stage load resistor, ohm", default=6.5e3)
    i_a2: float = _f("last-stage current per side, A", default=80e-6)
    wl_a2: float = _f("last-stage pair gate area per device, m2 (sets the offset)", default=64e-12)
    l_a2: float = _f("stage-2 pair length, m", default=0.5e-6)
    r_l2: float = _f("last-stage load resistor, ohm", default=1.5e3)
    w_rl2: float = _f("last-stage load rppd width, m (its mismatch adds to the offset)", default=5e-6)
    l_tail: float = _f("tail / bias NMOS length, m", default=0.5e-6)
    i_ref: float = _f("beta-multiplier branch current, A", default=25e-6)
    gmid_ref: float = _f("beta-multiplier diode gm/ID, 1/V", default=15.0)
    k_bm: int = _f("beta-multiplier width ratio K", default=4)
    l_pb: float = _f("PMOS mirror length, m", default=0.5e-6)
    gmid_pb: float = _f("PMOS mirror gm/ID, 1/V", default=10.0)
    n_q: int = _f("squarer-to-vg-diode ratio", default=10)
    i_rep: float = _f("replica-stack current, A", default=10e-6)
    c_in: float = _f("input coupling cap, F", default=1.2e-12)
    r_gate: float = _f("squarer gate bias resistor, ohm", default=40e3)
    c_cc1: float = _f("stage-1 coupling cap, F", default=0.8e-12)
    c_cc2: float = _f("stage-2 coupling cap, F", default=1.5e-12)
    r_b: float = _f("gain-stage gate bias resistor, ohm", default=60e3)
    r_out: float = _f("output low-pass resistor, ohm", default=1e3)
    c_out: float = _f("output low-pass cap, F", default=0.25e-12)
    r_su: float = _f("start-up pull-up, ohm", default=150e3)
    v_dsq: float = _f("squarer VDS set by the cascode bias, V", default=0.2)
    l_c: float = _f("cascode length, m", default=0.13e-6)
    r_s: float | None = _f("beta-multiplier resistor, ohm (None: from gm/ID, then refined in ngspice)",
                           default=None)


@dataclass
class EnvDetDesign:
    """A sized envelope detector: every device of the netlist plus the knobs and figures that chose them."""

    knobs: Knobs = _f("design variables")
    msq: Mos = _f("squaring and replica devices msq1..msq4 (identical)")
    mdq: Mos = _f("vg diode (squarer density, 1/n_q of the current)")
    mc: Mos = _f("squarer cascodes mc1/mc2 (raise the detection node's resistance)")
    mpl: Mos = _f("PMOS loads mpl1/mpl2")
    ma1: Mos = _f("stage-1 pair devices")
    mt1: Mos = _f("stage-1 tail")
    ma2: Mos = _f("stage-2 pair devices (large: offset)")
    mt2: Mos = _f("stage-2 tail")
    mrep1: tuple = _f("stage-1 replica stack (pair diode, tail)")
    mrep2: tuple = _f("stage-2 replica stack (pair diode, tail)")
    mba: Mos = _f("beta-multiplier diode (VBN)")
    mbb: Mos = _f("beta-multiplier K-times device")
    mpb: Mos = _f("PMOS mirror unit at i_ref (mpa, mpb)")
    mpq: Mos = _f("PMOS mirror to the vg diode")
    mpc: Mos = _f("PMOS mirror to each replica stack")
    msu1: Mos = _f("start-up sense NMOS")
    msu2: Mos = _f("start-up kick NMOS")
    rf: Res = _f("squarer load resistors rf1/rf2")
    rg: Res = _f("squarer gate bias resistors")
    rb: Res = _f("gain-stage gate bias resistors")
    rl1: Res = _f("stage-1 loads")
    rl2: Res = _f("stage-2 loads")
    rout: Res = _f("output low-pass resistors")
    rs: Res = _f("beta-multiplier resistor")
    rcs: Res = _f("cascode bias: source resistor of the diode mdk (sets the squarers' VDS)")
    rsu: Res = _f("start-up pull-up")
    cin: Cap = _f("input coupling caps")
    cc1: Cap = _f("stage-1 coupling caps")
    cc2: Cap = _f("stage-2 coupling caps")
    cout: Cap = _f("output low-pass caps")
    note: str = _f("how it was sized", default="")

    # ---- persistence
    def to_dict(self) -> dict:
        d = asdict(self)
        d["descriptions"] = {f.name: f.metadata.get("desc", "") for f in fields(self)}
        return d

    @classmethod
    def from_dict(cls, d: dict) -> "EnvDetDesign":
        kw = {}
        for f in fields(cls):
            v = d[f.name]
            if f.name == "knobs":
                v = Knobs(**v)
            elif f.name.startswith(("mrep",)):
                v = tuple(Mos(**x) for x in v)
            elif f.name.startswith("m"):
                v = Mos(**v)
            elif f.name.startswith("r"):
                v = Res(**v)
            elif f.name.startswith("c"):
                v = Cap(**v)
            kw[f.name] = v
        return cls(**kw)

    def save(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=2) + "\n")
        return path

    @classmethod
    def load(cls, path: Path | str = BUILD / "design.json") -> "EnvDetDesign":
        return cls.from_dict(json.loads(Path(path).read_text()))

    # ---- netlist
    def elements(self) -> list[tuple[str, str, list[str], object]]:
        """(name, kind 'mos'|'res'|'cap', nodes, device) of the whole block."""
        e: list = []

        def mos(name, d, g, s, dev):
            e.append((name, "mos", [d, g, s, "VDD" if dev.kind == "pmos" else "VSS"], dev))

        def res(name, a, b, dev):
            e.append((name, "res", [a, b], dev))

        def cap(name, a, b, dev):
            e.append((name, "cap", [a, b], dev))

        # bias: beta multiplier + start-up
        mos("mpa", "vbn", "vbp", "VDD", self.mpb)
        mos("mpb", "vbp", "vbp", "VDD", self.mpb)
        mos("mba", "vbn", "vbn", "VSS", self.mba)
        mos("mbb", "vbp", "vbn", "nrs", self.mbb)
        res("rs", "nrs", "VSS", self.rs)
        res("rsu", "VDD", "nsu", self.rsu)
        mos("msu1", "nsu", "vbn", "VSS", self.msu1)
        mos("msu2", "vbp", "nsu", "VSS", self.msu2)
        # squarer gate bias and replica stacks
        mos("mpq", "vg", "vbp", "VDD", self.mpq)
        mos("mdq", "vg", "vg", "VSS", self.mdq)
        mos("mpk", "vcas", "vbp", "VDD", self.mpq)
        mos("mdk", "vcas", "vcas", "ncs", self.mdq)
        res("rcs", "ncs", "VSS", self.rcs)
        for k, rep in ((1, self.mrep1), (2, self.mrep2)):
            mos(f"mpc{k}", f"vc{k}", "vbp", "VDD", self.mpc)
            mos(f"mrd{k}", f"vc{k}", f"vc{k}", f"nr{k}", rep[0])
            mos(f"mrt{k}", f"nr{k}", "vbn", "VSS", rep[1])
        # squarer, replica, active load with parallel Rf
        cap("cinp", "INP", "gp", self.cin)
        cap("cinn", "INN", "gn", self.cin)
        res("rgp", "gp", "vg", self.rg)
        res("rgn", "gn", "vg", self.rg)
        mos("msq1", "s1", "gp", "VSS", self.msq)
        mos("msq2", "s1", "gn", "VSS", self.msq)
        mos("msq3", "s2", "vg", "VSS", self.msq)
        mos("msq4", "s2", "vg", "VSS", self.msq)
        mos("mc1", "d1", "vcas", "s1", self.mc)
        mos("mc2", "d2", "vcas", "s2", self.mc)
        mos("mpl1", "d1", "ct", "VDD", self.mpl)
        mos("mpl2", "d2", "ct", "VDD", self.mpl)
        res("rf1", "d1", "ct", self.rf)
        res("rf2", "d2", "ct", self.rf)
        # gain stages k = 1..n ('p' = signal side, from d1; 'n' = reference side, from d2).  The front
        # stages (k < n) share one size and the gate bias vc1, the last stage is the large, low-gain pair.
        n = self.knobs.n_stages
        prev = ("d1", "d2")
        for k in range(1, n + 1):
            last = k == n
            cc, ma, mt, rl, vc = ((self.cc2, self.ma2, self.mt2, self.rl2, "vc2") if last else
                                  (self.cc1, self.ma1, self.mt1, self.rl1, "vc1"))
            for s, src in zip("pn", prev):
                cap(f"cc{k}{s}", src, f"a{k}{s}", cc)
                res(f"rb{k}{s}", f"a{k}{s}", vc, self.rb)
                mos(f"ma{k}{s}", f"o{k}{s}", f"a{k}{s}", f"t{k}", ma)
                res(f"rl{k}{s}", "VDD", f"o{k}{s}", rl)
            mos(f"mt{k}", f"t{k}", "vbn", "VSS", mt)
            prev = (f"o{k}p", f"o{k}n")
        # Rout/Cout.  The envelope pulls d1 down; each stage inverts.  With an odd number of stages the
        # signal side o{n}p rises: OUTP = signal branch after gain.  (Even n: OUTP from o{n}n.)
        sig, ref = prev if n % 2 == 1 else prev[::-1]
        res("rop", sig, "OUTP", self.rout)
        res("ron", ref, "OUTN", self.rout)
        cap("cop", "OUTP", "VSS", self.cout)
        cap("con", "OUTN", "VSS", self.cout)
        return e

    def spice_lines(self, cdl: bool = False) -> list[str]:
        out = []
        for name, kind, nodes, dev in self.elements():
            if kind == "mos":
                p = f"{dev.model} w={_u(dev.w)} l={_u(dev.l)} ng={dev.ng} m=1"
                out.append(f"{'M' if cdl else 'x'}{name} {' '.join(nodes)} {p}")
            elif kind == "res":
                out.append(f"{'R' if cdl else 'x'}{name} {' '.join(nodes)} VSS rppd w={_u(dev.w)} l={_u(dev.l)}"
                           f"{'' if cdl else ' b=0'} m=1")
            else:
                out.append(f"{'C' if cdl else 'x'}{name} {' '.join(nodes)} cap_cmim w={_u(dev.w)} l={_u(dev.l)} m=1")
        return out

    def subckt(self, name: str = "envdet", cdl: bool = False) -> str:
        from ..spice.runner import Deck

        deck = Deck.from_template("envdet_subckt.j2", name="envdet_subckt", subname=name, pins=" ".join(PINS),
                                  lines=self.spice_lines(cdl), cdl=cdl, note=self.note)
        return deck.text

    def devices_table(self) -> list[tuple[str, str, str]]:
        rows = []
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, Mos):
                rows.append((f.name, f"{v.kind} W={v.w * 1e6:.3f}u L={v.l * 1e6:.3f}u ng={v.ng}", f.metadata["desc"]))
            elif isinstance(v, tuple):
                rows.append((f.name, "; ".join(f"{x.kind} W={x.w * 1e6:.3f}u L={x.l * 1e6:.3f}u ng={x.ng}" for x in v),
                             f.metadata["desc"]))
            elif isinstance(v, Res):
                rows.append((f.name, f"rppd w={v.w * 1e6:.2f}u l={v.l * 1e6:.2f}u ({v.r / 1e3:.2f} kohm)",
                             f.metadata["desc"]))
            elif isinstance(v, Cap):
                rows.append((f.name, f"cmim {v.w * 1e6:.2f}u x {v.l * 1e6:.2f}u ({v.c * 1e15:.0f} fF)",
                             f.metadata["desc"]))
        return rows


def _u(x: float) -> str:
    return f"{x * 1e6:.4g}u"


def write_netlists(d: EnvDetDesign, out_dir: Path | str | None = None) -> tuple[Path, Path, Path]:
    """Write design.json, envdet.spice (simulation, x-instances) and envdet.cdl (LVS, with taps)."""
    out = Path(out_dir or BUILD)
    out.mkdir(parents=True, exist_ok=True)
    js = d.save(out / "design.json")
    sp = out / "envdet.spice"
    sp.write_text(d.subckt(cdl=False))
    cdl = out / "envdet.cdl"
    cdl.write_text(d.subckt(cdl=True))
    return js, sp, cdl


# --------------------------------------------------------------------------- gm/ID sizing

def _tables():
    from ..gmid import GmIdTable

    return GmIdTable.load(pdk.TYPICAL)


def from_knobs(k: Knobs, table=None) -> EnvDetDesign:
    """Device sizes from the knobs at typical (gm/ID tables, VDS = 0.5 V for NMOS, 0.4 V for PMOS)."""
    t = table or _tables()
    vds = 0.5
    sq = t.lookup("nmos", k.l_sq, k.gmid_sq, vds)
    w_sq = sq.width_for(k.i_sq)
    pl = t.lookup("pmos", k.l_pl, k.gmid_pl, 0.4)
    w_pl = pl.width_for(2 * k.i_sq)
    a1 = t.lookup("nmos", k.l_a1, k.gmid_a1, vds)
    w_a1 = a1.width_for(k.i_a1)
    w_a2 = k.wl_a2 / k.l_a2
    ref = t.lookup("nmos", k.l_tail, k.gmid_ref, vds)
    w_ba = ref.width_for(k.i_ref)
    pb = t.lookup("pmos", k.l_pb, k.gmid_pb, 0.4)
    w_pb = pb.width_for(k.i_ref)
    # mirrors: widths scale with the current (same L, same density)
    w_t1 = w_ba * 2 * k.i_a1 / k.i_ref
    w_t2 = w_ba * 2 * k.i_a2 / k.i_ref
    i_q = k.i_sq / k.n_q
    mrep1 = (Mos.of("nmos", w_a1 * k.i_rep / k.i_a1, k.l_a1), Mos.of("nmos", w_t1 * k.i_rep / (2 * k.i_a1), k.l_tail))
    mrep2 = (Mos.of("nmos", w_a2 * k.i_rep / k.i_a2, k.l_a2), Mos.of("nmos", w_t2 * k.i_rep / (2 * k.i_a2), k.l_tail))
    # beta multiplier resistor (strong-inversion estimate, refined in ngspice): gm_a = 2 (1 - 1/sqrt K) / Rs
    r_s = k.r_s if k.r_s is not None else 2 * (1 - 1 / math.sqrt(k.k_bm)) / (ref.gm_id * k.i_ref)
    return EnvDetDesign(
        knobs=replace(k, r_s=r_s),
        msq=Mos.of("nmos", w_sq, k.l_sq), mdq=Mos.of("nmos", w_sq / k.n_q, k.l_sq),
        mpl=Mos.of("pmos", w_pl, k.l_pl), mc=Mos.of("nmos", 2 * w_sq * k.l_c / k.l_sq, k.l_c),
        rcs=Res.of(k.v_dsq / i_q, 0.5e-6),
        ma1=Mos.of("nmos", w_a1, k.l_a1), mt1=Mos.of("nmos", w_t1, k.l_tail),
        ma2=Mos.of("nmos", w_a2, k.l_a2), mt2=Mos.of("nmos", w_t2, k.l_tail),
        mrep1=mrep1, mrep2=mrep2,
        mba=Mos.of("nmos", w_ba, k.l_tail), mbb=Mos.of("nmos", w_ba * k.k_bm, k.l_tail),
        mpb=Mos.of("pmos", w_pb, k.l_pb), mpq=Mos.of("pmos", w_pb * i_q / k.i_ref, k.l_pb),
        mpc=Mos.of("pmos", w_pb * k.i_rep / k.i_ref, k.l_pb),
        msu1=Mos.of("nmos", 6e-6, 0.3e-6), msu2=Mos.of("nmos", 1e-6, 0.13e-6),
        rf=Res.of(k.r_f, 1e-6), rg=Res.of(k.r_gate, 0.5e-6), rb=Res.of(k.r_b, 0.5e-6),
        rl1=Res.of(k.r_l1, 1e-6), rl2=Res.of(k.r_l2, k.w_rl2), rout=Res.of(k.r_out, 1e-6),
        rs=Res.of(r_s, 1e-6), rsu=Res.of(k.r_su, 0.5e-6),
        cin=Cap.of(k.c_in), cc1=Cap.of(k.c_cc1), cc2=Cap.of(k.c_cc2), cout=Cap.of(k.c_out),
    )


def offset_estimate(k: Knobs, gain2: float) -> float:
    """Hand estimate of the static output offset sigma: stage-2 pair Pelgrom offset times its gain."""
    mm = pdk.mos_mismatch(pdk.NMOS)
    wl = k.wl_a2
    sig_vos = math.sqrt(2) * math.hypot(mm["avt"] / math.sqrt(wl), mm["abeta"] / math.sqrt(wl) / 18.0)
    return gain2 * sig_vos


def size(spec: EnvDetSpec | None = None, out_dir: Path | str | None = None, build_dir: Path | None = None,
         log=print, start: Knobs | None = None, write: bool = True) -> EnvDetDesign:
    """Spec -> sized design: gm/ID start, then ngspice refinement.

    1. Rs of the beta multiplier is bisected in ngspice until i_ref flows at typical.
    2. The stage-2 pair area is set from the offset target (stage-2 gain from gm/ID, 70 % of the limit).
    3. The burst bench runs at typical, slow-hot and fast-cold; the stage-1 load (gain) is raised until
       the worst envelope has a 10 % margin, while idd and rise stay inside; then the three corners are
       checked once more.  If the largest stage-1 gain the topology allows (load tau vs the burst) does not
       reach the envelope, InfeasibleSpec names the row.
    """
    from ..benches import envdet as B

    spec = spec or EnvDetSpec.from_file()
    k = start or Knobs()
    table = _tables()
    calibrate_rppd(build_dir)
    # offset: stage-2 gain ~ gm*R; pick the pair area for 50 % of the limit (the loads, tail and mirrors add to it)
    a2 = table.lookup("nmos", k.l_a2, 18.0, 0.5)
    g2 = a2.gm_id * k.i_a2 * k.r_l2
    mm = pdk.mos_mismatch(pdk.NMOS)
    sig_allow = 0.5 * spec.offset_max / g2
    wl_need = 2 * (mm["avt"] ** 2 + (mm["abeta"] / a2.gm_id) ** 2) / sig_allow ** 2
    k = replace(k, wl_a2=max(k.wl_a2, wl_need))
    log(f"envdet: stage-2 gain ~{g2:.2f}, pair area {k.wl_a2 * 1e12:.1f} um2 per device for the offset")
    d = from_knobs(replace(k, r_s=None), table)
    # 1. beta-multiplier resistor in ngspice
    d = B.refine_rs(d, build_dir=build_dir, log=log)
    # 3. gain for the envelope
    corners = B.ci_corners()
    margin = 1.10
    r_max = 0.53 / k.i_a1      # front-stage load drop <= 0.53 V (pair saturated at 1.08 V)
    for it in range(8):
        res = B.burst(d, spec, corners, build_dir=build_dir, tag="_size")
        worst = min(r["vout"] for r in res)
        idd = max(r["idd"] for r in res)
        rise = max(r["rise"] for r in res)
        log(f"envdet: iter {it}: r_l1={d.knobs.r_l1 / 1e3:.2f}k worst vout={worst * 1e3:.2f} mV "
            f"rise={rise * 1e9:.2f} ns idd={idd * 1e3:.3f} mA")
        if idd > spec.idd_max:
            raise InfeasibleSpec(f"envdet.idd: {idd * 1e3:.3f} mA > {spec.idd_max * 1e3:.3f} mA",
                                 where="envdet sizing", fix="lower the squarer or gain-stage currents")
        if worst >= margin * spec.vout_min and rise <= spec.rise_max:
            break
        if rise > spec.rise_max:
            raise InfeasibleSpec(f"envdet.rise: {rise * 1e9:.2f} ns > {spec.rise_max * 1e9:.2f} ns",
                                 where="envdet sizing")
        kk = d.knobs
        # envelope ~ r_l1 until the stage-1 pole eats the burst: grow it by the missing ratio, bounded
        grow = min(1.6, max(1.05, margin * spec.vout_min / max(worst, 1e-6)))
        r_new = kk.r_l1 * grow
        if kk.r_l1 >= r_max:
            raise InfeasibleSpec(
                f"envdet.vout: {worst * 1e3:.2f} mV < {spec.vout_min * 1e3:.1f} mV (+10 % margin) at the worst CI "
                f"corner with the largest stage-1 load the headroom allows ({r_max / 1e3:.1f} kohm); input "
                f"{spec.vin_pp * 1e3:.1f} mVpp ({spec.a_side * 1e3:.2f} mV peak per side)",
                where="envdet sizing", fix="a larger input, a lower envelope limit, or a third gain stage")
        # the load drop i_a1 * r_l1 must leave the pair in saturation at 1.08 V
        r_new = min(r_new, r_max)
        d = from_knobs(replace(kk, r_l1=r_new), table)
        d = B.refine_rs(d, build_dir=build_dir, log=log)
    d.note = (f"sized by zest-sizer for {Path(spec.source).name}: worst CI envelope {worst * 1e3:.2f} mV, "
              f"rise {rise * 1e9:.2f} ns, idd {idd * 1e3:.3f} mA")
    if write:
        write_netlists(d, out_dir)
    return d


def mis_sized(d: EnvDetDesign, factor: float = 0.25) -> EnvDetDesign:
    """Planted fault: the squaring devices drawn at `factor` of their width (schematic-level)."""
    m = d.msq
    bad = Mos.of("nmos", m.w * factor, m.l)
    return replace(d, msq=bad, note=f"PLANTED FAULT: msq W x{factor}")
