"""KLayout-PEX (kpex) 2.5D RC extraction of a block into ``<out_dir>/<cell>_pex.spice``.

kpex runs its own LVS for connectivity, then the 2.5D analytical engine, and writes a
subckt whose ports are the layout's pins in extraction order plus the substrate ``sub!``.
We copy it with the port list put into the block's pin order, substrate last, and check it:

* every block pin and the substrate are ports, nothing else is;
* its devices agree with the schematic: MOS grouped by (model, L, gate, bulk, {source,
  drain}) must have the same finger count and total W; other devices (rppd, ptap1, ...)
  the same count per (model, terminals, w, l).  Parasitic node names are '<net>.<suffix>';
  nets that are neither pins nor the substrate are compared as '*' (internal names differ).
"""

from __future__ import annotations

import re
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..errors import ToolMissing
from . import SignoffError, check_gds, env, fresh_run_dir, spice_lines, spice_number, tail

SUBSTRATE = "sub!"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


@dataclass
class PexResult:
    netlist: Path
    subckt: str
    ports: list[str]
    devices: dict[str, tuple]          # signature -> (count or fingers, total W)
    problems: list[str]
    run_dir: Path
    n_res: int = 0
    n_cap: int = 0
    total_cap_f: float = 0.0
    elapsed: float = 0.0
    raw_netlist: Path | None = field(default=None, repr=False)

    @property
    def ok(self) -> bool:
        return not self.problems


def kpex_exe() -> str:
    """The kpex command: next to our interpreter (venv), else on PATH."""
    cand = Path(sys.executable).parent / "kpex"
    if cand.is_file():
        return str(cand)
    found = shutil.which("kpex")
    if not found:
        raise ToolMissing("kpex (KLayout-PEX) is not installed",
                          fix="pip install klayout-pex (in the project venv: pip install -e .)")
    return found


def _base(node: str) -> str:
    return node.split(".", 1)[0]


def _norm(net: str, keep: set[str]) -> str:
    n = _base(net)
    return n if n.upper() in keep else "*"


def device_signatures(text: str, pins: Sequence[str], cell: str | None = None) -> dict[str, tuple]:
    """Group the devices of one subckt (the first, or `cell`) by signature.

    MOS: 'model L=.. G=.. B=.. SD=a|b' -> (fingers, total W).  Others:
    'model nodes w=.. l=..' -> (count, 0).  Works on CDL (w = total over ng fingers, m
    multiplies) and on kpex output (one line per finger, or in the kit form of kit_form: m = 1/ng)."""
    keep = {p.upper() for p in pins} | {SUBSTRATE.upper()}
    out: dict[str, list] = defaultdict(lambda: [0, 0.0])
    inside = cell is None
    found = False
    for line in spice_lines(text):
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = cell is None and not found or (cell is not None and words[1].upper() == cell.upper())
            found = found or inside
            continue
        if head == ".ENDS":
            if inside and found:
                break
            continue
        if not inside or head[0] not in "XMRC":   # C: a CDL capacitor device line (cap_cmim ...)
            continue
        plain = [w for w in words[1:] if "=" not in w]
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        if len(plain) < 2:
            continue
        model, nodes = plain[-1].lower(), plain[:-1]
        if model in MOS_MODELS and len(nodes) == 4:
            d, g, s, b = (_norm(n, keep) for n in nodes)
            L = spice_number(params.get("l", "0"))
            w = spice_number(params.get("w", "0"))
            ng = int(round(spice_number(params.get("ng", "1"))))
            m = spice_number(params.get("m", "1"))   # 1/ng on a finger line in the kit's form (kit_form)
            key = f"{model} L={round(L * 1e6, 4):.7g}u G={g} B={b} SD={'|'.join(sorted((d, s)))}"
            out[key][0] += ng * m
            out[key][1] += w * m
        elif head[0] in "XRC" and re.match(r"^[a-z]", model):
            main = sorted(_norm(n, keep) for n in nodes[:2]) + [_norm(n, keep) for n in nodes[2:]]
            size = ""
            if "w" in params and "l" in params:
                size = f" w={round(spice_number(params['w']) * 1e6, 4):.7g}u l={round(spice_number(params['l']) * 1e6, 4):.7g}u"
            m = int(round(spice_number(params.get("m", "1"))))
            out[f"{model} {' '.join(main)}{size}"][0] += m
    return {k: (int(round(v[0])), round(v[1] * 1e6, 4)) for k, v in out.items()}


def compare_devices(layout: dict[str, tuple], schematic: dict[str, tuple]) -> list[str]:
    problems = []
    for key in sorted(set(layout) | set(schematic)):
        a, b = layout.get(key), schematic.get(key)
        if a is None:
            problems.append(f"extracted netlist lacks {key} (schematic: {b[0]} finger(s)/device(s), W={b[1]}u)")
        elif b is None:
            problems.append(f"extracted netlist has extra {key} ({a[0]} finger(s)/device(s), W={a[1]}u)")
        elif a[0] != b[0] or abs(a[1] - b[1]) > 1e-3 * max(a[1], b[1], 1e-9):
            problems.append(f"{key}: extracted {a[0]} finger(s) W={a[1]}u, schematic {b[0]} W={b[1]}u")
    return problems


_SUBCKT_RE = re.compile(r"^\.SUBCKT\s+(\S+)\s+(.*)$", re.I | re.M)


def run_pex(gds: Path | str, pins: Sequence[str], cell: str | None = None, out_dir: Path | str | None = None,
            schematic: Path | str | None = None, run_dir: Path | str | None = None, *,
            threads: int | None = None, timeout: float = 1800.0, substrate: bool = True,
            reduce: str | None = None, reduce_tau: str | None = None, mode: str = "RC",
            blackbox: bool = False) -> PexResult:
    """kpex --2.5D --mode RC (or `mode` R / CC) on `gds`/`cell`; writes <out_dir>/<cell>_pex.spice with ports
    `pins` + substrate.  `schematic` (CDL) names kpex's LVS nets and is the device reference.
    substrate=False: the layout ties the substrate to a pin net with plain taps (no separate sub! port).
    reduce ('floating' or 'ticer', with reduce_tau): kpex's netlist reduction; the reduced netlist is written
    (the full one stays in the run folder as raw_netlist)."""
    gds = check_gds(gds)
    cell = cell or gds.stem
    exe = kpex_exe()
    rd = fresh_run_dir(run_dir, cell, "pex")
    out_dir = Path(out_dir).resolve() if out_dir is not None else rd.parent
    cmd = [exe, "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell, "--2.5D", "--mode", mode,
           "--out-dir", str(rd), "--threads", str(threads or pdk.cores())]
    if blackbox:  # MIM/MOM caps stay devices (their SPICE models), their plates are not extracted
        cmd += ["--blackbox", "True"]
    if reduce:
        cmd += ["--reduce", reduce] + (["--reduce-tau", reduce_tau] if reduce_tau else [])
    sch_text = None
    if schematic is not None:
        schematic = Path(schematic).resolve()
        sch_text = schematic.read_text(errors="replace")
        cmd += ["--schematic", str(schematic)]
    t0 = time.perf_counter()
    try:
        proc = subprocess.run(cmd, cwd=rd, env=env(), stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SignoffError(f"kpex did not finish within {timeout:.0f} s", where=cell, fix=f"see {rd}") from None
    elapsed = time.perf_counter() - t0
    (rd / "kpex.stdout").write_text(proc.stdout + "\n" + proc.stderr)
    raw = sorted(rd.glob(f"*/{cell}_k25d_pex_netlist{'_reduced' if reduce else ''}.spice"))
    if proc.returncode != 0 or not raw:
        raise SignoffError(f"kpex failed (exit {proc.returncode}): " + tail(rd / "kpex.stdout"),
                           where=cell, fix=f"inspect {rd}")
    text = raw[0].read_text(errors="replace")
    m = next((m for m in _SUBCKT_RE.finditer(text) if m.group(1).upper() == cell.upper()), None)
    if m is None:
        raise SignoffError(f"kpex netlist has no subckt {cell}", where=str(raw[0]))
    ports = m.group(2).split()
    want = list(pins) + ([SUBSTRATE] if substrate else [])
    missing = [p for p in want if p.upper() not in {q.upper() for q in ports}]
    extra = [q for q in ports if q.upper() not in {p.upper() for p in want}]
    if missing or extra:
        raise SignoffError(f"extracted subckt ports {ports} do not match the block pins + substrate {want}"
                           + (f"; missing {missing}" if missing else "") + (f"; extra {extra}" if extra else ""),
                           where=cell, fix="check the pin labels (x/25 on the pin layer) in the layout")
    by_upper = {q.upper(): q for q in ports}
    header = f".SUBCKT {cell} " + " ".join(by_upper[p.upper()] for p in want)
    out_text = (f"* {cell}: KLayout-PEX 2.5D RC extraction; ports = block pins + substrate ({SUBSTRATE})\n"
                + text[:m.start()] + header + text[m.end():])
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}_pex.spice"
    netlist.write_text(out_text)
    body = spice_lines(text)
    n_res = sum(1 for ln in body if ln[:1] in "Rr" and ln.split()[-1][:1].isdigit())
    caps = [ln for ln in body if ln[:1] in "Cc"]
    total_c = sum(spice_number(ln.split()[3]) for ln in caps if len(ln.split()) >= 4)
    devices = device_signatures(text, pins, cell)
    problems = []
    if sch_text is not None:
        problems = compare_devices(devices, device_signatures(sch_text, pins, cell))
    return PexResult(netlist, cell, want, devices, problems, rd, n_res, len(caps), total_c, elapsed, raw[0])
