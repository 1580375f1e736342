"""The extracted netlist written in the kit model's device form.

kpex extracts through an LVS that does not combine devices, so a drawn MOS of ng fingers comes out as
ng one-finger devices, and every tie (ptap1 / ntap1) as a bare instance. Simulated as they stand, both
differ from the kit's own model of what was drawn:

* MOS: the kit's sg13_lv_* cards scale parameters with the instance's ng (for example the outer fringe
  capacitance ``cfrw = 2e-16 / ng``). ng one-finger devices therefore carry ng times the fringe of the
  drawn ng-finger device: on the LNA's 49-finger input device, 25 fF more gate-drain capacitance
  (92 fF against 67 fF at its operating point). Each finger line is rewritten as 1/ng of the drawn
  device (w = total width, ng = fingers, m = 1/ng; its own as/ad/ps/pd times ng), so the parallel
  fingers add up to exactly the kit's ng-finger device while every finger keeps its own terminal
  nodes in the resistor network.
* Ties: ptap1 / ntap1 default to R = 262.8 ohm whatever their size (the value of a 0.78 um square); the
  kit's schematic symbols compute R from the drawn area A and perimeter P as
  1 / (A / 9.8e-10 ohm m2 + P / 9.8e-4 ohm m). A and P are read from the extraction's own LVS.

Which layout device is which finger of which drawn device comes from the LVS cross-reference (the
schematic given to kpex names finger k of device X as X_f<k>). Device numbers in the kpex netlist
(X$<id>) are the LVS device ids.
"""

from __future__ import annotations

import gzip
import re
import tempfile
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import SignoffError, spice_number

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TIE_MODELS = ("ptap1", "ntap1")
TIE_AREA_OHM_M2 = 9.8e-10     # kit symbols ptap1.sym / ntap1.sym: R = 1 / (A / 9.8e-10 + P / 9.8e-4)
TIE_PERIM_OHM_M = 9.8e-4
_FINGER = re.compile(r"_F\d+$", re.I)


@dataclass
class DrawnDevices:
    finger_group: dict[int, str]      # layout device id -> drawn (schematic) device name, MOS only
    fingers: dict[str, int]           # drawn device name -> finger count
    tie_ohm: dict[int, float]         # layout device id -> tie resistance from its drawn A and P


def tie_resistance(area_m2: float, perimeter_m: float) -> float:
    return 1.0 / (area_m2 / TIE_AREA_OHM_M2 + perimeter_m / TIE_PERIM_OHM_M)


def read_lvsdb(run_dir: Path | str):
    """The LVS database (klayout.db.LayoutVsSchematic) a kpex or LVS run wrote under `run_dir`."""
    import klayout.db as kdb

    found = sorted(Path(run_dir).rglob("*.lvsdb.gz")) + sorted(Path(run_dir).rglob("*.lvsdb"))
    if not found:
        raise SignoffError(f"no LVS database under {run_dir}", fix="run the extraction with a schematic")
    path = found[0]
    if path.suffix == ".gz":
        with tempfile.NamedTemporaryFile(suffix=".lvsdb", delete=False) as fh:
            fh.write(gzip.open(path).read())
        path = Path(fh.name)
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    return lvs


def drawn_devices(run_dir: Path | str) -> DrawnDevices:
    """Finger groups and tie resistances of the layout devices, from the kpex run's LVS database."""
    lvs = read_lvsdb(run_dir)
    group, count, ties = {}, defaultdict(int), {}
    for cp in lvs.xref().each_circuit_pair():
        for dp in lvs.xref().each_device_pair(cp):
            lay, sch = dp.first(), dp.second()
            if lay is None:
                continue
            kind = lay.device_class().name.lower()
            if kind in MOS_MODELS:
                if sch is None:
                    raise SignoffError(f"extracted {kind} device {lay.expanded_name()} has no schematic partner",
                                       fix="the extraction's LVS must match (see its log)")
                name = _FINGER.sub("", sch.expanded_name().upper())
                group[lay.id()] = name
                count[name] += 1
            elif kind in TIE_MODELS:
                ties[lay.id()] = tie_resistance(lay.parameter("A") * 1e-12, lay.parameter("P") * 1e-6)
    return DrawnDevices(group, dict(count), ties)


def _scale(value: str, k: float) -> str:
    return f"{spice_number(value) * k:.6g}"


def kit_device_form(text: str, drawn: DrawnDevices) -> tuple[str, dict]:
    """Rewrite the MOS finger lines and the ties of a kpex netlist (see the module note).
    Returns (text, {'mos_fingers_regrouped': n, 'ties_sized': n})."""
    out, n_mos, n_tie = [], 0, 0
    for ln in text.splitlines():
        w = ln.split()
        m = re.match(r"^X\$(\d+)$", w[0]) if w else None
        if m:
            dev_id = int(m.group(1))
            plain = [t for t in w[1:] if "=" not in t]
            model = plain[-1].lower() if plain else ""
            if model in MOS_MODELS and dev_id in drawn.finger_group:
                ng = drawn.fingers[drawn.finger_group[dev_id]]
                if ng > 1:
                    params = {k.lower(): v for k, v in (t.split("=", 1) for t in w[1:] if "=" in t)}
                    if "ng" in params or "m" in params:
                        raise SignoffError(f"device line already carries ng/m: {ln[:120]}")
                    new = {"w": _scale(params["w"], ng), "l": params["l"], "ng": str(ng), "m": f"{1.0 / ng:.12g}"}
                    new.update({k: _scale(params[k], ng) for k in ("as", "ad", "ps", "pd") if k in params})
                    ln = " ".join([w[0]] + plain + [f"{k}={v}" for k, v in new.items()])
                    n_mos += 1
            elif model in TIE_MODELS and dev_id in drawn.tie_ohm and not any("=" in t for t in w[1:]):
                ln = f"{ln.rstrip()} R={drawn.tie_ohm[dev_id]:.6g}"
                n_tie += 1
        out.append(ln)
    return "\n".join(out) + ("\n" if text.endswith("\n") else ""), {"mos_fingers_regrouped": n_mos,
                                                                      "ties_sized": n_tie}


def devices_only(text: str) -> str:
    """The extracted netlist without its parasitics: wiring resistors (R lines) shorted (1 milliohm), wiring
    capacitors (C lines) removed, ties ideal. What is left is the devices as extracted, which must simulate
    like the schematic: the check that extraction and its kit form changed nothing but the wiring."""
    out = []
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0][:1] in "Rr" and len(w) >= 4:
            ln = f"{w[0]} {w[1]} {w[2]} 1m"
        elif w and w[0][:1] in "Cc" and len(w) >= 4:
            continue
        elif w and w[0].startswith("X$") and any(t.lower() in TIE_MODELS for t in w[1:]):
            ln = " ".join(t for t in w if not t.upper().startswith("R=")) + " R=1m"
        out.append(ln)
    return "\n".join(out) + "\n"
