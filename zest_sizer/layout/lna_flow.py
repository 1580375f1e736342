"""The LNA's physical sign-off chain: layout -> full-deck DRC -> LVS (+ finger check) -> KLayout-PEX -> LEF -> PNG.

Each step is one of the generic functions of zest_sizer.signoff (the layout itself: layout/lna.py); this module only strings them
together for the LNA and times them (for the benchmark). Outputs go to build/lna/ (git-ignored).
A failed step raises or reports; the extracted netlist is written only when DRC and LVS pass, so a
stale or half-made netlist never looks valid.
"""

from __future__ import annotations

import time
from pathlib import Path

from ..blocks import lna as L


SUPPLY_NETS = ("VDD", "VSS", "SUB!")


def write_parasitics(pex, path: Path) -> Path:
    """The extracted capacitance of every signal net (F, by schematic net name): the back-annotation
    `zest-sizer size lna --parasitics build/lna/parasitics.json` sizes against."""
    import json
    from ..fileio import atomic_write_text
    from ..signoff.pex_split import net_capacitance

    caps = {n.lower() if n not in L.PINS else n: c for n, c in net_capacitance(pex).items()
            if n.upper() not in SUPPLY_NETS and c > 0}
    doc = {"source": str(pex.netlist), "note": "total extracted capacitance per net (coupling counted on both "
           "nets), lumped to VSS by the sizing benches", "net_capacitance_f": dict(sorted(caps.items()))}
    return atomic_write_text(path, json.dumps(doc, indent=1) + "\n")


def layout_extract(design: L.LnaDesign, out_dir=None, *, fault=None, extract: bool = True, lef: bool = True,
                   log=print) -> dict:
    """Build the layout of `design` and run DRC, LVS, extraction and LEF on it.

    Returns {'ok', 'summary', 'drc': {...}, 'lvs': {...}, 'area_mm2', 'netlist', 'gds', 'times': {step: s}}."""
    from ..signoff.drc import run_drc
    from ..signoff.lef import write_lef
    from ..signoff.lvs import run_lvs
    from ..signoff.pex_split import run_pex_split
    from . import lna as layout

    out = Path(out_dir) if out_dir else L.build_folder()
    out.mkdir(parents=True, exist_ok=True)
    times = {}
    t = time.perf_counter()
    files = layout.write(design, out, fault=fault, verbose=False)
    gds, cell = Path(files.gds), files.cell
    cdl = Path(files.cdl)     # the nominal schematic (LVS form), whatever the layout fault
    times["layout"] = time.perf_counter() - t
    area = files.area_mm2
    log(f"lna layout: {gds} ({area:.4f} mm2) in {times['layout']:.1f} s")

    t = time.perf_counter()
    drc = run_drc(gds, cell, out / "drc_run", threads=1)  # KLayout 0.30.8 crashed multi-threaded on this deck
    times["drc"] = time.perf_counter() - t
    log(f"lna DRC: {drc.summary()} in {times['drc']:.0f} s")
    t = time.perf_counter()
    lvs = run_lvs(gds, cdl, cell, out / "lvs_run", pins=L.PINS)
    times["lvs"] = time.perf_counter() - t
    log(f"lna LVS: {lvs.summary()} in {times['lvs']:.0f} s")
    res = {"gds": str(gds), "area_mm2": round(area, 5), "times": times, "netlist": None,
           "drc": {"violations": drc.violations, "deck": drc.deck, "by_rule": drc.by_rule},
           "lvs": {"match": lvs.ok, "kit_verdict": lvs.kit_match, "ports_match": lvs.ports_match,
                   "fingers_match": lvs.ng_match, "problems": lvs.problems[:20]}}
    ok = drc.clean and lvs.ok
    for stale in (out / "lna_pex.spice", out / "lna_pex_reduced.spice"):
        if stale.exists():
            stale.unlink()  # never leave an older extraction beside a new layout
    if ok and extract:
        t = time.perf_counter()
        pex = run_pex_split(gds, L.PINS, cell, out, schematic=cdl, run_dir=out / "pex_run")
        times["pex"] = time.perf_counter() - t
        log(f"lna PEX: {pex.n_res} R, {pex.n_cap} C ({pex.total_cap_f * 1e15:.0f} fF) in {times['pex']:.0f} s"
            + ("" if pex.ok else f"; device check: {'; '.join(pex.problems[:5])}"))
        res["pex"] = {"resistors": pex.n_res, "capacitors": pex.n_cap, "total_cap_f": pex.total_cap_f,
                      "problems": pex.problems}
        ok = ok and pex.ok
        if pex.ok:
            from ..signoff.reduce import reduce_netlist
            sim = out / "lna_pex_reduced.spice"
            red = reduce_netlist(pex.netlist, sim)
            res["pex"]["reduction"] = {"resistors_in": red.resistors_in, "resistors_out": red.resistors_out,
                                       "shorted": red.shorted, "r_short_ohm": red.r_short}
            log(f"lna PEX: {red.resistors_in} -> {red.resistors_out} resistors for simulation "
                f"({red.shorted} below {red.r_short} ohm shorted, series/parallel merged exactly)")
            res["netlist"] = str(sim)
            res["parasitics"] = str(write_parasitics(pex, out / "parasitics.json"))
    if lef:
        t = time.perf_counter()
        lr = write_lef(gds, cell, out / "lna.lef", run_dir=out / "lef_run")
        times["lef"] = time.perf_counter() - t
        res["lef"] = {"path": str(lr.lef) if hasattr(lr, "lef") else str(out / "lna.lef"), "problems": lr.problems}
        ok = ok and not lr.problems
    res["png"] = str(files.png) if files.png else None
    res["ok"] = ok
    res["summary"] = f"{drc.summary()}; {lvs.summary()}"
    return res
