"""Rows not yet met: the committed list (specs/unmet.json) and the check that holds every CI run to it.

CI measures each block's views at the CI corners (typical and the two extremes) and holds every figure against
the spec table.  A row that misses its limit at a corner is a failure, unless this list names it - row, view,
corner - with the figure it reaches and why it is out of reach so far.  The list is printed in every CI log, so
what is not met is never hidden, and it is a ratchet:

* a row that misses at a (view, corner) the list does not name fails CI: it was met, or never measured there;
* a listed figure that moved from the one recorded fails CI (worse: a regression; better: record the new
  figure), so the list always shows what the code reaches today;
* a listed row that is met now fails CI until its entry is taken off.

Figures are SI floats in code; the file holds them in the row's display unit (as the spec table does).
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping

from .errors import SpecError
from .spec import SpecRow
from .units import to_unit

DEFAULT_PATH = Path(__file__).resolve().parents[1] / "specs" / "unmet.json"
DB_TOL = 0.02        # dB: a listed figure may move this much between runs and machines
REL_TOL = 5e-3       # any other unit, relative


@dataclass(frozen=True)
class Entry:
    """A row that is not met at one corner of one view (figures in the row's display unit)."""

    row: str
    view: str          # '<block>/<view>', e.g. 'lna/extracted', 'frontend/layout'
    corner: str        # corner name, or 'layout' for a figure of the drawn layout (area)
    reached: float     # the figure CI measures today, display unit
    unit: str
    why: str


def load(path: Path | str = DEFAULT_PATH) -> list[Entry]:
    path = Path(path)
    try:
        doc = json.loads(path.read_text())
        entries = [Entry(str(e["row"]), str(e["view"]), str(e["corner"]), float(e["reached"]), str(e["unit"]),
                         str(e["why"])) for e in doc["rows"]]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise SpecError(f"unreadable list of rows not yet met ({exc})", where=str(path),
                        fix='{"rows": [{"row", "view", "corner", "reached", "unit", "why"}, ...]}') from None
    seen = set()
    for e in entries:
        key = (e.row, e.view, e.corner)
        if key in seen:
            raise SpecError(f"{e.row} at {e.view} {e.corner} is listed twice", where=str(path))
        if not e.why.strip():
            raise SpecError(f"{e.row} at {e.view} {e.corner}: no reason given", where=str(path),
                            fix="say why the row is out of reach and what was tried")
        seen.add(key)
    return entries


@dataclass(frozen=True)
class Miss:
    """A row measured outside its limit at one corner (SI value; NaN = the measurement failed)."""

    row: SpecRow
    view: str
    corner: str
    value: float


def misses(view: str, measurements: Mapping[str, Mapping[str, float]], rows: Iterable[SpecRow]) -> list[Miss]:
    """Every (row, corner) of `measurements` ({corner: {row id: SI}}) outside its limit, or not a number."""
    out = []
    for row in rows:
        for corner, vals in measurements.items():
            if row.id not in vals:
                continue
            v = as_float(vals[row.id])
            ok = math.isfinite(v) and (v >= row.limit if row.sense == ">=" else v <= row.limit)
            if not ok:
                out.append(Miss(row, view, corner, v))
    return out


def as_float(value) -> float:
    """A measured figure as a float; NaN for anything that is not a number (None, text)."""
    try:
        return float(value)
    except (TypeError, ValueError):
        return math.nan


def coverage(view: str, measurements: Mapping[str, Mapping[str, float]], row_ids: Iterable[str],
             corners: Iterable[str], not_measured: Mapping[str, str] | None = None) -> list[str]:
    """What a view's measurements lack: every row in `row_ids` must have a finite figure at every corner in
    `corners`.  A row left out on purpose is named in `not_measured` ({row id: why}); it needs a reason.  A row
    or corner that is missing is a failure (a bench that stopped producing a figure must not read as a pass)."""
    not_measured = dict(not_measured or {})
    problems = [f"{rid} is excused from {view} without a reason" for rid, why in not_measured.items()
                if not str(why).strip()]
    wanted = [r for r in dict.fromkeys(row_ids) if r not in not_measured]
    for corner in dict.fromkeys(corners):
        vals = measurements.get(corner)
        if vals is None:
            problems.append(f"{view}: the corner {corner} was not measured (rows {', '.join(wanted)})")
            continue
        absent = [r for r in wanted if r not in vals]
        if absent:
            problems.append(f"{view} at {corner}: {', '.join(absent)} not measured")
        bad = [r for r in wanted if r in vals and not math.isfinite(as_float(vals[r]))]
        if bad:
            problems.append(f"{view} at {corner}: {', '.join(bad)} not a finite figure")
    return problems


def _close(a: float, b: float, unit: str) -> bool:
    if unit.startswith("dB"):
        return abs(a - b) <= DB_TOL
    return math.isclose(a, b, rel_tol=REL_TOL, abs_tol=1e-12)


@dataclass
class Reconciliation:
    lines: list[str]          # the list as CI prints it
    problems: list[str]       # each one fails CI


def reconcile(entries: list[Entry], measured: Mapping[str, Mapping[str, Mapping[str, float]]],
              rows: Iterable[SpecRow]) -> Reconciliation:
    """Hold CI's measurements (`measured`: view -> {corner: {row id: SI}}) against the list.  Only the views in
    `measured` are judged (a listed entry of a view CI did not measure this run is shown as not measured)."""
    rows = list(rows)
    by_id = {r.id: r for r in rows}
    found = {}
    for view, meas in measured.items():
        for m in misses(view, meas, rows):
            found[(m.row.id, view, m.corner)] = m
    listed = {(e.row, e.view, e.corner): e for e in entries}
    problems = []
    lines = ["Rows not yet met (specs/unmet.json), as measured by this run:", "",
             "| row | view | corner | limit | reached | recorded | status |", "|---|---|---|---|---|---|---|"]
    for key in sorted(set(found) | set(listed)):
        rid, view, corner = key
        row = by_id.get(rid)
        e, m = listed.get(key), found.get(key)
        limit = f"{row.sense} {row.fmt(row.limit)}" if row else "?"
        if row is None:
            problems.append(f"{rid}: listed in specs/unmet.json but not a spec row")
            continue
        if m is not None:
            shown = to_unit(m.value, row.unit) if math.isfinite(m.value) else math.nan
            reached = row.fmt(m.value) if math.isfinite(m.value) else "not a number"
            if reached == row.fmt(row.limit):      # a miss by less than the digits shown: show more
                reached = f"{shown:.6g} {row.unit}"
        else:
            reached = "met" if view in measured else "not measured"
        if e is None:
            status = "FAIL: newly missed (not on the list)"
            problems.append(f"{rid} misses its limit on {view} at {corner}: {reached} ({limit}); it is not on the "
                            "list of rows not yet met, so it was met before or never measured there")
        elif m is None and view in measured:
            status = "FAIL: met now, take it off the list"
            problems.append(f"{rid} on {view} at {corner} meets its limit now: remove it from specs/unmet.json")
        elif m is None:
            status = "not measured by this run"
        elif not math.isfinite(shown) or not _close(shown, e.reached, row.unit):
            status = f"FAIL: moved from the recorded {e.reached:g} {e.unit}"
            problems.append(f"{rid} on {view} at {corner}: reaches {reached}, the list records {e.reached:g} {e.unit}; "
                            "record what the code reaches (and why, if it got worse)")
        else:
            status = "not met (listed)"
        recorded = f"{e.reached:g} {e.unit}" if e else "-"
        lines.append(f"| {rid} | {view} | {corner} | {limit} | {reached} | {recorded} | {status} |")
    if len(lines) == 4:
        lines.append("| (none) | | | | | | every row met |")
    return Reconciliation(lines, problems)


def entries_for(found: list[Miss], why: dict[str, str] | None = None) -> list[dict]:
    """List entries for `found` (to write a new specs/unmet.json after a change was understood)."""
    why = why or {}
    return [{"row": m.row.id, "view": m.view, "corner": m.corner,
             "reached": round(to_unit(m.value, m.row.unit), 4), "unit": m.row.unit, "why": why.get(m.row.id, "")}
            for m in found]
