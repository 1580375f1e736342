"""Check measured figures against spec rows, worst case over corners, and write signoff.json.

One generic checker for every block: it knows rows (sense, limit, unit), never circuits.
"""

from __future__ import annotations

import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping

from .fileio import atomic_write_text
from .errors import SpecError, ZestError
from .spec import SpecRow, load_spec, render_table
from .units import format_eng, to_unit

VIEWS = ("schematic", "extracted")


@dataclass(frozen=True)
class Measurement:
    """One measured figure: row `row_id` at corner `corner`, SI float (NaN = measurement failed)."""

    corner: str = field(metadata={"desc": "Corner name (pdk.Corner.name or any label)"})
    row_id: str = field(metadata={"desc": "Spec row id, e.g. 'lna.gain'"})
    value: float = field(metadata={"desc": "Measured value, SI (dB / degC as is); NaN when it failed"})


MeasurementsIn = Mapping[str, Mapping[str, float | None]] | Iterable[Measurement]


def as_records(measurements: MeasurementsIn) -> list[Measurement]:
    """Normalise {corner: {row_id: value}} or an iterable of Measurement into records (None -> NaN)."""
    if isinstance(measurements, Mapping):
        out = []
        for corner, values in measurements.items():
            if not isinstance(values, Mapping):
                raise SpecError(f"measurements for corner '{corner}' are not a mapping row_id -> value",
                                fix='use {"<corner>": {"<row id>": <SI float>, ...}, ...}')
            for rid, v in values.items():
                out.append(Measurement(str(corner), str(rid), _as_float(v, corner, rid)))
        return out
    out = []
    for m in measurements:
        if not isinstance(m, Measurement):
            raise SpecError(f"expected Measurement records, got {type(m).__name__}")
        out.append(Measurement(m.corner, m.row_id, _as_float(m.value, m.corner, m.row_id)))
    return out


def _as_float(v, corner, rid) -> float:
    if v is None:
        return math.nan
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(f"value {v!r} of '{rid}' at corner '{corner}' is not a number",
                        fix="give SI floats (or null for a failed measurement)")
    return float(v)


@dataclass
class RowResult:
    """Outcome of one row: worst case over the corners it was measured at."""

    row: SpecRow
    worst: float | None  # SI; None when nothing usable was measured
    worst_corner: str | None
    margin: float | None  # SI; positive = inside the limit
    passed: bool
    n_corners: int
    note: str = ""

    @property
    def id(self) -> str:
        return self.row.id

    def as_dict(self) -> dict:
        """JSON-ready: numbers in the row's display unit (`unit`), plus `*_si` copies."""
        r = self.row

        def disp(v):
            return None if v is None or not math.isfinite(v) else to_unit(v, r.unit)

        return {
            "id": r.id, "block": r.block, "sense": r.sense, "unit": r.unit,
            "limit": disp(r.limit), "brief": disp(r.brief), "paper": r.paper,
            "worst": disp(self.worst), "worst_corner": self.worst_corner, "margin": disp(self.margin),
            "pass": self.passed, "corners_measured": self.n_corners, "note": self.note,
            "limit_si": r.limit, "worst_si": self.worst if self.worst is not None and math.isfinite(self.worst) else None,
            "margin_si": self.margin if self.margin is not None and math.isfinite(self.margin) else None,
        }


TABLE_HEADER = ("row", "brief limit", "reviewed limit", "paper", "worst measured", "worst corner", "margin",
                "PASS/FAIL")


@dataclass
class CheckReport:
    results: list[RowResult]
    unused: list[str] = field(default_factory=list)  # measured ids that are not rows being checked

    @property
    def ok(self) -> bool:
        return bool(self.results) and all(r.passed for r in self.results)

    @property
    def failed(self) -> list[RowResult]:
        return [r for r in self.results if not r.passed]

    def result(self, row_id: str) -> RowResult:
        for r in self.results:
            if r.id == row_id:
                return r
        raise KeyError(row_id)

    def rows(self) -> list[tuple[str, ...]]:
        out = [TABLE_HEADER]
        for res in self.results:
            r = res.row
            margin = "n/a" if res.margin is None or not math.isfinite(res.margin) else (
                ("+" if res.margin >= 0 else "") + format_eng(res.margin, r.unit))
            verdict = "PASS" if res.passed else "FAIL" + (f" ({res.note})" if res.note else "")
            out.append((r.id, f"{r.sense} {r.fmt(r.brief)}", f"{r.sense} {r.fmt(r.limit)}", r.paper or "-",
                        r.fmt(res.worst), res.worst_corner or "-", margin, verdict))
        return out

    def table(self) -> str:
        text = render_table(self.rows(), max_width=80)
        verdict = "ALL PASS" if self.ok else f"{len(self.failed)} of {len(self.results)} rows FAIL"
        return f"{text}\n{verdict}"

    def to_dict(self) -> dict:
        return {"ok": self.ok, "rows": [r.as_dict() for r in self.results], "unused_measurements": self.unused}

    def to_json(self, indent: int = 2) -> str:
        return json.dumps(self.to_dict(), indent=indent)


def check(measurements: MeasurementsIn, rows: Iterable[SpecRow], corners: Iterable[str] | None = None) -> CheckReport:
    """Worst case of each row over the corners and its verdict.

    `measurements`: {corner: {row_id: SI float}} or Measurement records. `rows`: the spec rows to check
    (e.g. spec.rows_for("lna")). `corners`: if given, every row must be measured at every one of them.
    A row with no measurement, a missing corner or a NaN anywhere FAILS with a note.
    """
    rows = list(rows)
    records = as_records(measurements)
    wanted = {r.id for r in rows}
    by_row: dict[str, dict[str, float]] = {}
    dup: set[str] = set()
    for m in records:
        per = by_row.setdefault(m.row_id, {})
        if m.corner in per:
            dup.add(m.row_id)
        per[m.corner] = m.value
    expected = list(dict.fromkeys(corners)) if corners is not None else None
    results = []
    for row in rows:
        values = by_row.get(row.id, {})
        notes = []
        if not values:
            results.append(RowResult(row, None, None, None, False, 0, "not measured at any corner"))
            continue
        nan_at = sorted(c for c, v in values.items() if math.isnan(v))
        missing = [c for c in expected if c not in values] if expected is not None else []
        finite = {c: v for c, v in values.items() if not math.isnan(v)}
        if row.id in dup:
            notes.append("measured twice at a corner (last value kept)")
        if finite:
            pick = min if row.sense == ">=" else max
            worst_corner = pick(finite, key=lambda c: finite[c])
            worst = finite[worst_corner]
            margin = worst - row.limit if row.sense == ">=" else row.limit - worst
            passed = margin >= 0
        else:
            worst_corner, worst, margin, passed = None, None, None, False
        if nan_at:
            notes.append(f"NaN at {len(nan_at)} corner(s): {', '.join(nan_at[:3])}{' ...' if len(nan_at) > 3 else ''}")
            passed = False
        if missing:
            notes.append(f"missing at {len(missing)} corner(s): {', '.join(missing[:3])}"
                         f"{' ...' if len(missing) > 3 else ''}")
            passed = False
        results.append(RowResult(row, worst, worst_corner, margin, passed, len(finite), "; ".join(notes)))
    unused = sorted(set(by_row) - wanted)
    return CheckReport(results, unused)


def _atomic_write_json(path: Path, data: dict) -> None:
    text = json.dumps(data, indent=2, allow_nan=False) + "\n"  # serialise first: a failure writes nothing
    atomic_write_text(path, text)


def signoff_dict(report: CheckReport, block: str, view: str, corners_count: int, drc: dict | None = None,
                 lvs: dict | None = None, area_mm2: float | None = None, extra: dict | None = None) -> dict:
    if view not in VIEWS:
        raise ZestError(f"view '{view}' is not one of {', '.join(VIEWS)}", fix="use schematic or extracted")
    drc = dict(drc or {})
    lvs = dict(lvs or {})
    data = {
        "block": block,
        "view": view,
        "ok": report.ok,
        "corners": int(corners_count),
        "rows": [r.as_dict() for r in report.results],
        "drc": {"violations": drc.pop("violations", None), "deck": drc.pop("deck", None), **drc},
        "lvs": {"match": lvs.pop("match", None), **lvs},
        "area_mm2": area_mm2,
    }
    if extra:
        clash = set(extra) & set(data)
        if clash:
            raise ZestError(f"extra keys {sorted(clash)} would overwrite sign-off fields", fix="rename them")
        data.update(extra)
    return data


def write_signoff(report: CheckReport, block: str, view: str, corners_count: int, path, drc: dict | None = None,
                  lvs: dict | None = None, area_mm2: float | None = None, extra: dict | None = None) -> Path:
    """Write the sign-off record atomically (tmp file + os.replace) and return its path.

    Keys: block, view, ok, corners (count), rows [{id, sense, unit, limit, brief, paper, worst, worst_corner,
    margin, pass, ...} with numbers in the row's unit], drc {violations, deck}, lvs {match}, area_mm2
    (null where there is no layout), plus `extra`.
    """
    path = Path(path)
    _atomic_write_json(path, signoff_dict(report, block, view, corners_count, drc, lvs, area_mm2, extra))
    return path


def load_measurements(path) -> tuple[dict[str, dict[str, float | None]], list[str] | None]:
    """Read a measurements JSON (format: see check_main). Returns ({corner: {row: value}}, expected corners)."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as exc:
        raise SpecError(f"cannot read measurements ({exc.strerror})", where=str(path)) from None
    except ValueError as exc:
        raise SpecError(f"measurements are not valid JSON ({exc})", where=str(path)) from None
    if not isinstance(data, dict):
        raise SpecError("measurements JSON must be an object", where=str(path), fix='use {"corners": {...}}')
    expected = None
    if "corners" in data:
        unknown = set(data) - {"corners", "expected_corners", "comment"}
        if unknown:
            raise SpecError(f"unknown keys {sorted(unknown)} in measurements JSON", where=str(path),
                            fix="use corners, expected_corners, comment")
        expected = data.get("expected_corners")
        if expected is not None and not (isinstance(expected, list) and all(isinstance(c, str) for c in expected)):
            raise SpecError("expected_corners must be a list of corner names", where=str(path))
        data = data["corners"]
    if not isinstance(data, dict) or not data:
        raise SpecError("no corners in measurements JSON", where=str(path), fix='use {"corners": {"<corner>": {...}}}')
    return data, expected


def check_main(measurements_json, spec_path, block: str, view: str, out_dir=None) -> int:
    """Check a block's measurements against the spec, print the table, write <out_dir>/<block>/signoff.json.

    Measurements JSON (values SI floats - A, V, s, Hz, m2, ... - dB and degC as they are; null = failed):

        {"corners": {"ss_wcs_1.08V_+85C": {"lna.gain": 24.3, "lna.idd": 0.0087}, ...},
         "expected_corners": ["ss_wcs_1.08V_+85C", ...]}          # optional: each row must have all

    A bare {corner: {row: value}} object is accepted too. `block` "all" checks every row.
    Returns 0 when every row passes, 1 when any row fails, 2 on bad input (message on stderr).
    """
    try:
        spec = load_spec(spec_path)
        rows = spec.rows_for(block)
        data, expected = load_measurements(measurements_json)
        report = check(data, rows, corners=expected)
        print(report.table())
        count = len(expected) if expected is not None else len(data)
        from .paths import build_root
        path = write_signoff(report, block, view, count, Path(out_dir or build_root()) / block / "signoff.json")
        print(f"wrote {path}")
    except ZestError as exc:
        print(f"error: {exc.message()}", file=sys.stderr)
        return 2
    return 0 if report.ok else 1
