#!/usr/bin/env python3
"""Layout sign-off benchmark on the test cell: wall time of each step, and every planted fault.

Prints figures only (no pass/fail). Run from the repository root:
    .venv/bin/python scripts/bench_layout.py [--build-dir DIR] [--no-faults]
"""

from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zest_sizer.layout import testcell  # noqa: E402
from zest_sizer.signoff import drc, lef, lvs, pex, render  # noqa: E402


def timed(label: str, rows: list, fn, *args, **kw):
    t0 = time.perf_counter()
    out = fn(*args, **kw)
    rows.append((label, time.perf_counter() - t0))
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build-dir", type=Path, default=Path("build") / "bench_layout")
    ap.add_argument("--no-faults", action="store_true", help="time the clean chain only")
    args = ap.parse_args()
    base = args.build_dir.resolve()
    rows: list[tuple[str, float]] = []
    p = testcell.TestCellParams()

    t_all = time.perf_counter()
    f = timed("layout (PCells + routing + GDS)", rows, testcell.write, base / "clean", p)
    d = timed("DRC full deck (main+maximal+antenna)", rows, drc.run_drc, f.gds, f.cell, base / "clean" / "drc")
    v = timed("LVS deep + finger check", rows, lvs.run_lvs, f.gds, f.cdl, f.cell, base / "clean" / "lvs", pins=f.pins)
    x = timed("kpex 2.5D RC", rows, pex.run_pex, f.gds, f.pins, f.cell, base / "clean", f.cdl,
              base / "clean" / "pex")
    lf = timed("LEF (Magic) + check", rows, lef.write_lef, f.gds, f.cell, base / "clean" / f"{f.cell}.lef",
               run_dir=base / "clean" / "lef")
    timed("PNG", rows, render.render_png, f.gds, base / "clean" / f"{f.cell}.png", f.cell)
    total = time.perf_counter() - t_all

    print(f"test cell '{f.cell}' on {os.cpu_count()} cores")
    for label, t in rows:
        print(f"  {label:40s} {t:7.1f} s  {100 * t / total:5.1f} %")
    print(f"  {'total':40s} {total:7.1f} s")
    print(f"  results: {d.summary()}; {v.summary()}; pex {len(x.problems)} problem(s), "
          f"{x.n_res} R / {x.n_cap} C, {x.total_cap_f * 1e15:.2f} fF; LEF {len(lf.problems)} problem(s)")

    if args.no_faults:
        return 0
    print("planted faults:")
    faults = [("spacing_cut", {"spacing_cut": True}, "drc"),
              ("open_net", {"open_net": "OUTA"}, "lvs"),
              ("short_nets", {"short_nets": ("OUTA", "OUTB")}, "lvs"),
              ("width_quarter", {"width_scale": 0.25}, "lvs"),
              ("layout_ng", {"layout_ng": 4}, "lvs")]
    for tag, knobs, step in faults:
        g = testcell.write(base / tag, p.faulty(**knobs))
        t0 = time.perf_counter()
        if step == "drc":
            r = drc.run_drc(g.gds, g.cell, base / tag / "drc")
            caught, what = not r.clean, r.summary()
        else:
            r = lvs.run_lvs(g.gds, g.cdl, g.cell, base / tag / "lvs", pins=g.pins)
            caught = not r.ok
            who = "kit LVS" if not r.match else ("our finger check (kit LVS matched)" if not r.ng_match else "-")
            what = f"{who}: {r.problems[-1] if r.problems else r.summary()}"
        print(f"  {tag:14s} {'CAUGHT' if caught else 'MISSED'} in {time.perf_counter() - t0:5.1f} s  {what[:150]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
