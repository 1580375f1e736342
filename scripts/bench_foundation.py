#!/usr/bin/env python3
"""Foundation benchmark: runner overhead on the gm/ID sweep, and an 81-corner grid serial vs parallel.

Prints figures only (no pass/fail). Run from the repository root:
    .venv/bin/python scripts/bench_foundation.py [--build-dir DIR] [--repeat N]
"""

from __future__ import annotations

import argparse
import os
import statistics
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zest_sizer import gmid, pdk  # noqa: E402
from zest_sizer.spice import Deck, Runner  # noqa: E402

CS_AMP = """* resistor-loaded common-source amplifier
vdd vdd 0 {vdd}
vin in 0 dc 0.5 ac 1
xm1 out in 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xr1 vdd out vdd rppd w=1u l=20u b=0 m=1
cl out 0 50f
.save v(out) v(in) i(vdd)
.op
.ac dec 10 1meg 100g
.meas ac gain_db find vdb(out) at=1meg
.meas ac gain_1g_db find vdb(out) at=1g
"""


def timed(fn):
    t0 = time.perf_counter()
    out = fn()
    return time.perf_counter() - t0, out


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build-dir", default=None, help="build folder (default <repo>/build)")
    ap.add_argument("--repeat", type=int, default=3, help="repetitions of the gm/ID timing (median reported)")
    args = ap.parse_args()
    build = Path(args.build_dir) if args.build_dir else None
    runner = Runner(build)
    nproc = os.cpu_count() or 1

    # (a) gm/ID sweep through the tool (render, stage, run, read raw, write table) vs bare ngspice
    tool, bare = [], []
    for _ in range(args.repeat):
        t, paths = timed(lambda: gmid.sweep([pdk.TYPICAL], build, progress=None, workers=1))
        tool.append(t)
        run_dir = runner.run_dir(gmid.sweep_deck(), gmid._table_corner(pdk.TYPICAL))
        cmd = [runner.ngspice, "-b", "-o", "bare.log", "gmid.cir"]
        t, proc = timed(lambda: subprocess.run(cmd, cwd=run_dir, env=pdk.tool_env(),
                                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL))
        if proc.returncode != 0:
            sys.exit(f"bare ngspice failed in {run_dir}")
        bare.append(t)
    t_tool, t_bare = statistics.median(tool), statistics.median(bare)
    n_dev = 2 * len(gmid.L_GRID)
    n_pts = len(gmid.VGS_GRID) * len(gmid.VDS_GRID)
    print(f"gm/ID sweep ({n_dev} devices x {n_pts} bias points, one corner), median of {args.repeat}:")
    print(f"  through the tool (sweep -> {paths[0].name}): {t_tool:6.2f} s")
    print(f"  bare `ngspice -b` in the same folder:        {t_bare:6.2f} s")
    print(f"  ratio tool / bare: {t_tool / t_bare:.3f}   (goal <= 1.3)")

    # (b) 81-corner grid of a small bench, serial vs parallel
    deck = Deck("bench_cs", CS_AMP)
    grid = pdk.pvt_grid()
    t_ser, res = timed(lambda: runner.run_many(deck, grid, workers=1, progress=None))
    t_par, res = timed(lambda: runner.run_many(deck, grid, workers=nproc, progress=None))
    gains = [r.meas["gain_db"] for r in res]
    print(f"{len(grid)}-corner grid (pdk.pvt_grid) of a resistor-loaded CS amp, .op + .ac (nproc = {nproc}):")
    print(f"  serial   (workers=1):  {t_ser:6.2f} s  ({t_ser / len(grid) * 1e3:.0f} ms/corner)")
    print(f"  parallel (workers={nproc}): {t_par:6.2f} s  (speed-up {t_ser / t_par:.1f}x)")
    print(f"  gain over the grid: {min(gains):.2f} .. {max(gains):.2f} dB")


if __name__ == "__main__":
    main()
