"""KLayout-PEX 2.5D extraction as two runs, resistance (--mode R) and capacitance (--mode CC), merged.

Why: on the LNA (about 150 devices, large cmim plates and a TopMetal2 supply grid) kpex's --mode RC
did not finish within 30 minutes, while --mode R took 86 s and --mode CC 65 s on the same layout
(kpex 0.6.12 on this machine). Its RC mode spreads every capacitance over the nodes of the resistor
networks by clipping areas per node, which grows with the square of the nodes per net; the via arrays
of the caps and rails give thousands of nodes.

What the merge does: the R run gives the devices and every net's resistor network (its nodes are
'<net>' and '<net>.<suffix>'); the CC run gives the coupling and substrate capacitances between nets
(both runs use the same LVS, so the same net names). Each capacitance is attached to the net's main
node '<net>' of the resistor network (lumped per net, where kpex's RC mode distributes it over the
network's nodes). The error is the resistance between a wire's far end and the net's main node, a
few ohms on this block, against node impedances of hundreds of ohms and more. The merged netlist is
checked as run_pex checks its own: ports = block pins + substrate, devices equal to the schematic's.
"""

from __future__ import annotations

import re
import time
from collections.abc import Sequence
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import SignoffError, fresh_run_dir, spice_lines, spice_number
from .kit_form import drawn_devices, kit_device_form, read_lvsdb
from .pex import SUBSTRATE, PexResult, compare_devices, device_signatures, run_pex


def _body(text: str, cell: str) -> tuple[str, list[str], list[str]]:
    """(header line, body lines (joined, no comments), ports) of subckt `cell`."""
    lines = spice_lines(text)
    out, head, inside = [], None, False
    for ln in lines:
        if ln.upper().startswith(".SUBCKT") and ln.split()[1].upper() == cell.upper():
            head, inside = ln, True
            continue
        if inside and ln.upper().startswith(".ENDS"):
            break
        if inside:
            out.append(ln)
    if head is None:
        raise SignoffError(f"no subckt {cell} in the extracted netlist")
    return head, out, head.split()[2:]


def merge(r_text: str, cc_text: str, cell: str) -> tuple[str, int, int, float]:
    """The R netlist with the CC netlist's capacitances attached to each net's main node.
    Returns (netlist text, resistors, capacitors, total capacitance F)."""
    head, r_body, _ = _body(r_text, cell)
    _, cc_body, _ = _body(cc_text, cell)
    nodes = set()
    for ln in r_body:
        w = ln.split()
        if w[0][:1] in "Rr":
            nodes.update(w[1:3])
        elif w[0][:1] in "Xx":
            nodes.update(t for t in w[1:] if "=" not in t)
    nodes.update(head.split()[2:])
    by_base: dict[str, str] = {}
    for n in sorted(nodes, key=len):
        by_base.setdefault(n.split(".", 1)[0], n)

    def node(n: str) -> str:
        if n in nodes:
            return n
        if n in by_base:
            return by_base[n]
        raise SignoffError(f"capacitance on net {n}, which the resistance extraction does not have",
                           fix="the R and CC runs must come from the same layout and schematic")

    caps, total = [], 0.0
    for ln in cc_body:
        w = ln.split()
        if w[0][:1] not in "Cc":
            continue
        a, b = node(w[1]), node(w[2])
        if a == b:
            continue
        caps.append(f"Cpx{len(caps) + 1} {a} {b} {w[3]}")
        total += spice_number(w[3])
    n_res = sum(1 for ln in r_body if ln[:1] in "Rr")
    text = "\n".join([head] + r_body + caps + [f".ENDS {cell}", ""])
    return text, n_res, len(caps), total


def per_finger_cdl(cdl_text: str) -> str:
    """The CDL with every multi-finger MOS written as its ng single-finger devices in parallel.

    kpex runs its LVS without combining devices, so a schematic device of ng fingers does not match
    the ng devices the layout extracts; then the extracted nets keep layout names ($I..) instead of
    the schematic's. Giving kpex this form makes its LVS match, so the parasitic netlist is named
    like the schematic (the device comparison still groups fingers, see device_signatures)."""
    out = []
    for ln in spice_lines(cdl_text):
        w = ln.split()
        if w[0][:1] in "Mm" and any(t.lower().startswith("ng=") for t in w):
            params = {t.split("=", 1)[0].lower(): t.split("=", 1)[1] for t in w if "=" in t}
            ng = int(round(spice_number(params["ng"])))
            if ng > 1:
                wf = spice_number(params["w"]) / ng
                rest = [t for t in w[1:] if "=" not in t]
                keep = [t for t in w if "=" in t and t.split("=", 1)[0].lower() not in ("w", "ng")]
                for i in range(ng):
                    out.append(" ".join([f"{w[0]}_f{i + 1}"] + rest + [f"w={wf * 1e6:.7g}u", "ng=1"] + keep))
                continue
        out.append(ln)
    return "\n".join(out) + "\n"


def run_pex_split(gds: Path | str, pins: Sequence[str], cell: str, out_dir: Path | str,
                  schematic: Path | str | None = None, run_dir: Path | str | None = None, *,
                  threads: int | None = None, timeout: float = 1800.0, substrate: bool = True) -> PexResult:
    """kpex --2.5D --mode R and --mode CC in parallel, merged into <out_dir>/<cell>_pex.spice.

    With a `schematic`, each run names its nets through its own LVS; the two runs' layout names can differ (on
    the front end 48 of 456 nets came out renamed between them), so the CC run's nodes are renamed to the R run's
    through the two LVS cross-references before the merge, and afterwards every net must carry exactly the
    capacitance the CC run extracted on it.  `substrate=False`: the layout ties the substrate to a pin net with
    plain taps (no sub! port).  The netlist is written only when its checks pass (else <cell>_pex.rejected.spice
    beside it, and the problems in the result)."""
    rd = fresh_run_dir(run_dir, cell, "pex")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}_pex.spice"
    if netlist.exists():
        netlist.unlink()            # never leave an older extraction beside a new run
    t0 = time.perf_counter()
    kpex_sch = None
    if schematic is not None:
        kpex_sch = rd / f"{cell}_per_finger.cdl"
        kpex_sch.write_text(per_finger_cdl(Path(schematic).read_text(errors="replace")))
    half = max(1, (threads or 2) // 2)
    with ThreadPoolExecutor(2) as pool:
        fr = pool.submit(run_pex, gds, pins, cell, rd / "r_out", kpex_sch, rd / "r", threads=half,
                         timeout=timeout, mode="R", blackbox=True, substrate=substrate)
        fc = pool.submit(run_pex, gds, pins, cell, rd / "cc_out", kpex_sch, rd / "cc", threads=half,
                         timeout=timeout, mode="CC", blackbox=True, substrate=substrate)
        r, c = fr.result(), fc.result()
    cc_text = c.netlist.read_text()
    if schematic is not None:
        cc_text = in_names_of(cc_text, rd / "cc", rd / "r")
    text, n_res, n_cap, total = merge(r.netlist.read_text(), cc_text, cell)
    form = "devices as kpex wrote them (no schematic: fingers not regrouped, ties at the default R)"
    if schematic is not None:
        text, stats = kit_device_form(text, drawn_devices(rd / "r"))
        form = (f"devices in the kit's form: {stats['mos_fingers_regrouped']} MOS finger lines as 1/ng of their "
                f"drawn device, {stats['ties_sized']} ties sized from their drawn area and perimeter")
    ports = f"block pins + substrate ({SUBSTRATE})" if substrate else "block pins (the substrate is a pin net)"
    text = (f"* {cell}: KLayout-PEX 2.5D, resistance (--mode R) and capacitance (--mode CC) runs merged by "
            f"zest_sizer.signoff.pex_split (capacitances lumped at each net's main node); ports = {ports}\n"
            f"* {form} (zest_sizer.signoff.kit_form)\n" + text)
    devices = device_signatures(text, pins, cell)
    problems = list(r.problems)
    if schematic is not None:
        problems = compare_devices(devices, device_signatures(Path(schematic).read_text(errors="replace"), pins, cell))
        # every capacitance on the net the CC run found it on (both by schematic name, through each run's LVS)
        want, got = caps_by_net(c.netlist.read_text(), rd / "cc"), caps_by_net(text, rd / "r")
        for net in sorted(set(want) | set(got)):
            a, b = want.get(net, 0.0), got.get(net, 0.0)
            if abs(a - b) > 1e-3 * max(abs(a), abs(b)) + 1e-19:
                problems.append(f"capacitance of net {net}: {b * 1e15:.3f} fF merged, {a * 1e15:.3f} fF extracted")
    if not re.search(r"^\.SUBCKT", text, re.M):
        problems.append("merged netlist has no subckt")
    if problems:
        (out_dir / f"{cell}_pex.rejected.spice").write_text(text)
    else:
        tmp = netlist.with_suffix(".spice.tmp")
        tmp.write_text(text)
        tmp.replace(netlist)
    want_ports = list(pins) + ([SUBSTRATE] if substrate else [])
    return PexResult(netlist, cell, want_ports, devices, problems, rd, n_res, n_cap, total, time.perf_counter() - t0,
                     r.netlist)


def in_names_of(cc_text: str, cc_run: Path, r_run: Path) -> str:
    """The CC run's capacitor lines with each node named as the R run names that net (through the schematic
    names of each run's own LVS cross-reference; nets the LVS did not pair keep their names)."""
    to_sch = layout_to_schematic_nets(cc_run)
    from_sch = {sch: lay for lay, sch in layout_to_schematic_nets(r_run).items()}

    def node(tok: str) -> str:
        base, dot, rest = tok.partition(".")
        new = from_sch.get(to_sch.get(base.replace("\\", ""), ""))
        return tok if new is None else new.replace("$", "\\$") + dot + rest

    out = []
    for ln in cc_text.splitlines():
        w = ln.split()
        if len(w) >= 4 and w[0][:1] in "Cc":
            ln = " ".join([w[0], node(w[1]), node(w[2])] + w[3:])
        out.append(ln)
    return "\n".join(out) + "\n"


def caps_by_net(text: str, run: Path) -> dict[str, float]:
    """Total capacitance per schematic net (a coupling capacitance on both its nets) of a kpex netlist, named
    through the LVS cross-reference of the run that wrote it."""
    names = layout_to_schematic_nets(run)
    tot: dict[str, float] = {}
    for ln in spice_lines(text):
        w = ln.split()
        if w[0][:1] in "Cc" and len(w) >= 4:
            a, b = (node_net(n, names) for n in w[1:3])
            if a == b:
                continue
            v = spice_number(w[3])
            tot[a] = tot.get(a, 0.0) + v
            tot[b] = tot.get(b, 0.0) + v
    return tot


def layout_to_schematic_nets(run_dir: Path | str) -> dict[str, str]:
    """Layout net name -> schematic net name, from the LVS cross-reference kpex wrote in `run_dir`."""
    lvs = read_lvsdb(run_dir)
    out = {}
    for cp in lvs.xref().each_circuit_pair():
        for np_ in lvs.xref().each_net_pair(cp):
            a, b = np_.first(), np_.second()
            if a is not None and b is not None:
                out[a.expanded_name()] = b.expanded_name()
    return out


def node_net(node: str, names: dict[str, str]) -> str:
    """The schematic net of an extracted node ('$I26.P0.nSD' -> its layout net '$I26' -> `names`)."""
    base = node.split(".", 1)[0].replace("\\", "")
    return names.get(base, base)


def net_capacitance(pex: PexResult) -> dict[str, float]:
    """Total extracted capacitance of each net (F), by schematic net name (upper case as the LVS
    reports it); a coupling capacitance counts on both of its nets."""
    names = layout_to_schematic_nets(pex.run_dir)
    tot: dict[str, float] = {}
    for ln in spice_lines(pex.netlist.read_text()):
        w = ln.split()
        if w[0][:1] in "Cc" and len(w) >= 4:
            v = spice_number(w[3])
            for n in w[1:3]:
                key = node_net(n, names)
                tot[key] = tot.get(key, 0.0) + v
    return tot
