"""Where does a block lose its figures after extraction?  One-at-a-time attribution by net group.

For each group of schematic nets, two variants of the extracted netlist are simulated:
  * its resistors shorted (1 milliohm): what the routing resistance of that group costs;
  * its capacitors removed: what the wiring capacitance of that group costs.
The figure recovered against the full extracted netlist is the group's share. It is a sensitivity (one
group at a time, not additive in general), which is what a designer needs to know where to work first.
"""

from __future__ import annotations

from collections.abc import Callable, Mapping
from concurrent.futures import ThreadPoolExecutor
import re
from pathlib import Path

from .pex_split import node_net


def variant(text: str, net_of: Callable[[str], str], nets: set[str], what: str) -> str:
    """`text` with the resistors ('R') of `nets` shorted or their capacitors ('C') removed."""
    out = []
    for ln in text.splitlines():
        w = ln.split()
        if w and what == "R" and w[0][:1] in "Rr" and len(w) >= 4 and net_of(w[1]) in nets:
            ln = f"{w[0]} {w[1]} {w[2]} 1m"
        elif w and what == "C" and w[0][:1] in "Cc" and len(w) >= 4 and \
                (net_of(w[1]) in nets or net_of(w[2]) in nets):
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def attribute(netlist: Path, names: Mapping[str, str], groups: Mapping[str, set[str]],
              evaluate: Callable[[Path, str], dict[str, float]], work: Path, workers: int = 4,
              log=print) -> dict:
    """{'full': rows, 'groups': {group: {'R': rows, 'C': rows}}} with rows from `evaluate(path, tag)`.
    `names` maps layout net names (as in the netlist) to schematic names (upper case)."""
    text = Path(netlist).read_text()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    def net_of(node: str) -> str:
        return node_net(node, names).upper()

    jobs = {("full", ""): Path(netlist)}
    for g, nets in groups.items():
        up = {n.upper() for n in nets}
        for what in ("R", "C"):
            p = work / f"{re.sub(r'[^A-Za-z0-9]+', '_', g).strip('_')}_{what}.spice"
            p.write_text(variant(text, net_of, up, what))
            jobs[(g, what)] = p
    done = [0]

    def run(item):
        key, path = item
        rows = evaluate(path, "_attr_" + re.sub(r"[^A-Za-z0-9]+", "_", f"{key[0]}_{key[1]}").strip("_"))
        done[0] += 1
        if log:
            log(f"attribution: {done[0]}/{len(jobs)} ({key[0]} {key[1] or 'full'})")
        return key, rows

    with ThreadPoolExecutor(workers) as pool:
        res = dict(pool.map(run, jobs.items()))
    out = {"full": res[("full", "")], "groups": {}}
    for g in groups:
        out["groups"][g] = {"R": res[(g, "R")], "C": res[(g, "C")]}
    return out
