#!/usr/bin/env python3
"""LNA benchmark: spec -> sized and verified design (81 corners), and the share of the time inside ngspice.

Prints figures only (no pass/fail). Run from the repository root:
    .venv/bin/python scripts/bench_lna.py [--budget S] [--out DIR] [--layout]

--layout adds the physical sign-off (layout, DRC, LVS, extraction, 81 post-layout corners) with each
step's share of the wall time.
"""

from __future__ import annotations

import argparse
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zest_sizer import pdk  # noqa: E402
from zest_sizer.benches import lna as B  # noqa: E402
from zest_sizer.blocks import lna as L  # noqa: E402
from zest_sizer.sizing import lna as S  # noqa: E402
from zest_sizer.spice import runner as R  # noqa: E402


class NgspiceClock:
    """Adds up the wall time spent inside ngspice processes (wraps the runner's subprocess call)."""

    def __init__(self):
        self.seconds = 0.0
        self.runs = 0
        self._orig = R.subprocess.run

    def __enter__(self):
        def timed(*a, **kw):
            t0 = time.perf_counter()
            try:
                return self._orig(*a, **kw)
            finally:
                self.seconds += time.perf_counter() - t0
                self.runs += 1
        R.subprocess.run = timed
        return self

    def __exit__(self, *exc):
        R.subprocess.run = self._orig


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--budget", type=float, default=600.0, help="refinement budget, s (default 600)")
    ap.add_argument("--out", default=None, help="output folder (default build/bench_lna)")
    ap.add_argument("--layout", action="store_true", help="also time the physical sign-off")
    ap.add_argument("--start", default=str(L.ROOT / "tests" / "cases" / "lna_default_knobs.json"),
                    help="warm start knobs.json, as `make lna` uses ('' = the gm/ID hand start)")
    args = ap.parse_args()
    out = Path(args.out) if args.out else L.ROOT / "build" / "bench_lna"
    out.mkdir(parents=True, exist_ok=True)
    spec = L.LnaSpec.from_file()
    grid = pdk.pvt_grid()
    rows = []
    cpu0 = (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))
    with NgspiceClock() as clk:
        t0 = time.perf_counter()
        start = None
        if args.start:
            import json
            start = L.Knobs(**json.loads(Path(args.start).read_text())["knobs"])
        d = S.size(spec, budget_s=args.budget, start=start, out_dir=out / "lna", build_dir=out, log=lambda s: None)
        t1 = time.perf_counter()
        ng1 = clk.seconds
        res = B.run(d, spec, grid, tran=True, build_dir=out, tag="_bench")
        t2 = time.perf_counter()
        ng2 = clk.seconds - ng1
        rows += [("size (gm/ID + ngspice refinement)", t1 - t0, ng1), ("verify, 81 corners x 5 benches", t2 - t1, ng2)]
        if args.layout:
            from zest_sizer.layout import lna_flow
            chk = lna_flow.layout_extract(d, out / "lna", log=lambda s: None)
            for step, s in chk["times"].items():
                rows.append((f"layout: {step}", s, 0.0))
            if chk.get("netlist"):
                t3 = time.perf_counter()
                ng3 = clk.seconds
                B.run(B.Dut.extracted(chk["netlist"]), spec, grid, tran=True, build_dir=out, tag="_bench")
                rows.append(("post-layout, 81 corners x 5 benches", time.perf_counter() - t3, clk.seconds - ng3))
        total = time.perf_counter() - t0
        print(f"LNA benchmark on {pdk.cores()} cores ({clk.runs} ngspice runs)")
        print(f"{'step':40s} {'wall s':>8s} {'share':>6s} {'ngspice s':>10s}")
        for name, s, ng in rows:
            print(f"{name:40s} {s:8.1f} {100 * s / total:5.1f}% {ng:10.1f}")
        print(f"{'total':40s} {total:8.1f} {'100.0%':>6s} {clk.seconds:10.1f}")
        print(f"ngspice process time / wall time: {clk.seconds / total:.2f} (processes run in parallel, "
              f"so this can exceed 1)")
        cpu1 = (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))
        own = sum(getattr(cpu1[0], f) - getattr(cpu0[0], f) for f in ("ru_utime", "ru_stime"))
        kids = sum(getattr(cpu1[1], f) - getattr(cpu0[1], f) for f in ("ru_utime", "ru_stime"))
        print(f"CPU time: ngspice and other tools {kids:.1f} s, zest-sizer itself {own:.1f} s -> "
              f"{100 * kids / max(kids + own, 1e-9):.1f} % of the CPU time is inside the simulator/tools")
        print(f"worst margins over the 81 corners: {S._fmt(S.worst_margins(spec, res))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
