"""The kit's full DRC deck (main tables + maximal/extra rules + antenna, density off) on a GDS.

``run_drc.py`` exits 1 when it finds violations, so the exit code alone says little; the
result is read from the merged results database ``<gds>_<cell>_full.lyrdb`` instead: each
``<item>`` is one violation, filed under its rule (``<category>``).  The log must show that
all three decks ran, or the run is refused as incomplete.
"""

from __future__ import annotations

import subprocess
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from . import SignoffError, check_gds, env, fresh_run_dir, kit_klayout_tech, python_for_kit_scripts, tail

# The decks a sign-off run must have gone through (names as run_drc.py logs them).
REQUIRED_DECKS = ("main", "antenna", "sg13g2_maximal")
DECK_FLAGS = ("--no_density", "--antenna")
DECK_NAME = "sg13g2 run_drc.py: main + maximal (extra) + antenna, no density"


@dataclass
class DrcResult:
    violations: int
    by_rule: dict[str, int]
    deck: str
    run_dir: Path
    lyrdb: Path
    decks_run: tuple[str, ...] = ()
    elapsed: float = 0.0
    descriptions: dict[str, str] = field(default_factory=dict, repr=False)

    @property
    def clean(self) -> bool:
        return self.violations == 0

    def summary(self) -> str:
        if self.clean:
            return f"DRC clean ({self.deck})"
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(self.by_rule.items()))
        return f"DRC {self.violations} violation(s): {rules}"


def parse_lyrdb(path: Path | str) -> tuple[dict[str, int], dict[str, str]]:
    """Count <item> entries per rule in a KLayout results database.

    Returns (counts by rule, rule descriptions).  Nested categories are named 'parent.child'."""
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as exc:
        raise SignoffError(f"cannot read DRC results database: {exc}", where=str(path)) from None
    desc: dict[str, str] = {}

    def walk(cats, prefix=""):
        for cat in cats.findall("category"):
            name = prefix + (cat.findtext("name") or "").strip()
            desc[name] = (cat.findtext("description") or "").strip()
            sub = cat.find("categories")
            if sub is not None:
                walk(sub, name + ".")

    top = root.find("categories")
    if top is not None:
        walk(top)
    counts: Counter[str] = Counter()
    items = root.find("items")
    for item in (items.findall("item") if items is not None else []):
        cat = (item.findtext("category") or "?").strip().strip("'\"")
        counts[cat] += 1
    return dict(counts), desc


def decks_run(rd: Path, cell: str) -> tuple[str, ...]:
    """Which decks left a log in the run folder. With --mp=1 the main deck logs as '<..>_main.log';
    with --mp>1 it is split into one log per table (activ, metal1, ...)."""
    stems = [p.name[:-4] for p in rd.glob("*.log") if not p.name.startswith("drc_run_")]
    suffixes = {s.rsplit(f"_{cell}_", 1)[-1] for s in stems}
    ran = [d for d in ("antenna", "sg13g2_maximal") if d in suffixes]
    if "main" in suffixes or suffixes - {"antenna", "sg13g2_maximal", "density"}:
        ran.insert(0, "main")
    return tuple(ran)


KLAYOUT_CRASH = "Signal number:"   # what KLayout prints when it dies on a signal (segfault)


def run_drc(gds: Path | str, cell: str | None = None, run_dir: Path | str | None = None, *,
            mp: int = 1, timeout: float = 1800.0, threads: int | None = None,
            crash_retries: int = 1) -> DrcResult:
    """Run the kit's full DRC deck (no density) on `gds`/`cell` in a fresh `run_dir`.

    mp: run_drc.py's --mp (split the main deck into per-table runs).  Keep 1: on the test cell
    --mp=2 took 81 s against 27 s, since every table run re-reads and re-derives the layers.
    threads: KLayout threads per deck (run_drc.py's --density_thr, which it applies to every deck);
    None keeps the kit's default (all cores).  On the LNA (~0.05 mm2) KLayout 0.30.8 sometimes dies
    with a segfault inside the multi-threaded maximal deck (seen with 8 and with 2 threads, never
    with 1); 1 thread costs little there (103 s against ~90 s).
    crash_retries: a run in which KLayout crashed on a signal (nothing was checked) is repeated in a
    fresh folder up to this many times; violations are never retried away."""
    for attempt in range(crash_retries + 1):
        try:
            return _run_drc_once(gds, cell, run_dir, mp=mp, timeout=timeout, threads=threads)
        except _KLayoutCrash as exc:
            if attempt == crash_retries:
                raise SignoffError(str(exc.args[0]), where=exc.args[1],
                                   fix=f"inspect {exc.args[2]}; try threads=1") from None
            print(f"  DRC: KLayout crashed ({exc.args[0][:80]}...), running again", flush=True)
    raise AssertionError("unreachable")


class _KLayoutCrash(Exception):
    pass


def _run_drc_once(gds, cell, run_dir, *, mp: int, timeout: float, threads: int | None) -> DrcResult:
    gds = check_gds(gds)
    cell = cell or gds.stem
    pdk.require_tool("klayout")  # run_drc.py starts `klayout -b`
    script = kit_klayout_tech() / "drc" / "run_drc.py"
    if not script.is_file():
        raise SignoffError(f"kit DRC runner missing: {script}", fix="install the IHP Open PDK KLayout DRC decks")
    rd = fresh_run_dir(run_dir, cell, "drc")
    cmd = [python_for_kit_scripts(), str(script), f"--path={gds}", f"--run_dir={rd}", f"--topcell={cell}",
           "--run_mode=deep", f"--mp={max(1, int(mp))}", *DECK_FLAGS]
    if threads is not None:
        cmd.append(f"--density_thr={max(1, int(threads))}")
    t0 = time.perf_counter()
    try:
        proc = subprocess.run(cmd, cwd=rd, env=env(), stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SignoffError(f"DRC did not finish within {timeout:.0f} s", where=cell, fix=f"see {rd}") from None
    elapsed = time.perf_counter() - t0
    (rd / "run_drc.stdout").write_text(proc.stdout + "\n" + proc.stderr)
    full = sorted(rd.glob(f"*_{cell}_full.lyrdb"))
    if (proc.returncode not in (0, 1) or not full) and KLAYOUT_CRASH in proc.stdout + proc.stderr:
        raise _KLayoutCrash(f"run_drc.py failed: KLayout crashed (exit {proc.returncode})", cell, rd)
    if proc.returncode not in (0, 1) or not full:
        raise SignoffError(f"run_drc.py failed (exit {proc.returncode}, no merged lyrdb): "
                           + tail(rd / "run_drc.stdout"), where=cell, fix=f"inspect {rd}")
    ran = decks_run(rd, cell)
    missing = [d for d in REQUIRED_DECKS if d not in ran]
    if missing:
        raise SignoffError(f"DRC run incomplete: deck(s) {', '.join(missing)} did not run", where=cell,
                           fix=f"inspect {rd}")
    by_rule, desc = parse_lyrdb(full[0])
    n = sum(by_rule.values())
    if proc.returncode == 1 and n == 0:
        raise SignoffError("run_drc.py reported failure but the lyrdb holds no violation: "
                           + tail(rd / "run_drc.stdout"), where=cell, fix=f"inspect {rd}")
    return DrcResult(n, by_rule, DECK_NAME, rd, full[0], ran, elapsed, desc)
