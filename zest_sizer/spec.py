"""Load, validate, print and guard a zest-sizer spec file (TOML).

File format (see specs/uwb_rx.toml):

    [meta]        name, version, reviewed (YYYY-MM-DD, optional until the review is done), paper
    [conditions]  supply (V); optional band_lo, band_hi, f_nf (Hz), z_diff (ohm), nf_t0 (K)
    [corners]     mos, res (kit section names), vdd (V), temp (degC), optional info_mos
    [[row]]       id, block, title, sense (">=" or "<="), unit, brief, limit, definition;
                  optional paper (free text, a leading quantity is parsed), reason (required when
                  limit != brief), and [[row.revisions]] entries {date, reason, limit} for changes
                  made after the review (the latest revision's limit must equal the row's limit).

Every number is a string with its unit. Every problem raises SpecError naming the file, the
row/field (and the line where known), what is wrong and what to do.
"""

from __future__ import annotations

import datetime as _dt
import json
import math
import re
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

from . import pdk
from .fileio import atomic_write_text
from .errors import PdkError, SpecError
from .units import UnitError, format_eng, parse_quantity, split_unit

SENSES = (">=", "<=")


def _f(desc: str, **kw):
    """A dataclass field with a description (read by docs and by the unknown-field check)."""
    return field(metadata={"desc": desc}, **kw)


@dataclass(frozen=True)
class Revision:
    """A change of a row's limit made after the review."""

    date: _dt.date = _f("Day the change was decided (must be after meta.reviewed to pass the guard)")
    reason: str = _f("Why the reviewed limit had to change (non-empty)")
    limit: float = _f("The new limit, SI")
    limit_text: str = _f("The new limit as written in the file")


@dataclass(frozen=True)
class SpecRow:
    """One checked figure of the spec table."""

    id: str = _f("Unique row id, '<block>.<figure>' (e.g. 'lna.gain')")
    block: str = _f("Block that must meet the row (lna, envdet, frontend, ...)")
    title: str = _f("One-line human title")
    sense: str = _f("'>=' (measured must be at least limit) or '<=' (at most limit)")
    unit: str = _f("Display unit of the row; every value of the row must have its dimension")
    brief: float = _f("Limit given by the design brief, SI (always shown beside the checked limit)")
    limit: float = _f("Reviewed limit that is checked, SI")
    definition: str = _f("Exact measurement definition (bench, nodes, sweep, statistic)")
    brief_text: str = _f("Brief limit as written")
    limit_text: str = _f("Reviewed limit as written")
    paper: str | None = _f("Paper's figure, free text (None when the paper gives none)", default=None)
    paper_value: float | None = _f("Paper figure parsed to SI when it starts with a quantity of the row's dimension",
                                   default=None)
    reason: str | None = _f("Why the reviewed limit differs from the brief", default=None)
    revisions: tuple[Revision, ...] = _f("Dated changes after the review, oldest first", default=())
    line: int | None = _f("Line of the row's id in the file", default=None)

    @property
    def revised(self) -> bool:
        """True when the checked limit is not the brief's, or the row was changed after review."""
        return bool(self.revisions) or not math.isclose(self.limit, self.brief, rel_tol=1e-9, abs_tol=0.0)

    @property
    def base_unit(self) -> str:
        return split_unit(self.unit)[0]

    def fmt(self, value_si: float | None) -> str:
        return format_eng(value_si, self.unit)


@dataclass(frozen=True)
class Meta:
    """Identity of the spec."""

    name: str = _f("Spec name")
    version: str = _f("Spec version")
    reviewed: _dt.date | None = _f("Day the limits were reviewed and frozen", default=None)
    paper: str | None = _f("Reference paper", default=None)


@dataclass(frozen=True)
class Conditions:
    """Operating conditions shared by all benches (SI floats)."""

    supply: float = _f("Nominal supply, V")
    band_lo: float | None = _f("Lower band edge, Hz", default=None)
    band_hi: float | None = _f("Upper band edge, Hz", default=None)
    f_nf: float | None = _f("Spot frequency of the noise figure, Hz", default=None)
    z_diff: float | None = _f("Differential source/port impedance, ohm", default=None)
    nf_t0: float | None = _f("Reference temperature of the noise figure, K", default=None)


_CONDITION_UNITS = {"supply": "V", "band_lo": "Hz", "band_hi": "Hz", "f_nf": "Hz", "z_diff": "ohm", "nf_t0": "K"}


@dataclass(frozen=True)
class CornerSet:
    """The PVT sign-off grid: kit corner sections x supplies x temperatures."""

    mos: tuple[str, ...] = _f("MOS corner sections of the kit (sign-off)")
    res: tuple[str, ...] = _f("Resistor corner sections of the kit")
    vdd: tuple[float, ...] = _f("Supplies, V")
    temp: tuple[float, ...] = _f("Temperatures, degC")
    info_mos: tuple[str, ...] = _f("MOS corners simulated for information only (not signed off)", default=())

    def grid(self) -> list[pdk.Corner]:
        """The sign-off corners (len = mos x res x vdd x temp)."""
        return pdk.pvt_grid(self.mos, self.res, self.vdd, self.temp)

    def info_grid(self) -> list[pdk.Corner]:
        return pdk.pvt_grid(self.info_mos, self.res, self.vdd, self.temp) if self.info_mos else []


@dataclass(frozen=True)
class Spec:
    """A loaded, validated spec file."""

    path: Path = _f("File the spec was read from")
    meta: Meta = _f("[meta]")
    conditions: Conditions = _f("[conditions]")
    corners: CornerSet = _f("[corners]")
    rows: tuple[SpecRow, ...] = _f("[[row]] entries in file order")

    def rows_for(self, block: str | None) -> list[SpecRow]:
        """Rows of one block (None or 'all': every row). Unknown block -> SpecError."""
        if block in (None, "all"):
            return list(self.rows)
        rows = [r for r in self.rows if r.block == block]
        if not rows:
            raise SpecError(f"no rows for block '{block}'", where=str(self.path),
                            fix=f"use one of: {', '.join(self.blocks())}")
        return rows

    def blocks(self) -> list[str]:
        return list(dict.fromkeys(r.block for r in self.rows))

    def row(self, row_id: str) -> SpecRow:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise SpecError(f"no row '{row_id}'", where=str(self.path))


# --------------------------------------------------------------------------- physical ranges

# Per base unit: (lowest, highest, what it means). Row limits, briefs and revisions must lie inside.
PHYSICAL_RANGE: dict[str, tuple[float | None, float | None, str]] = {
    "A": (0.0, None, "a current magnitude cannot be negative"),
    "V": (0.0, None, "a voltage amplitude/offset magnitude cannot be negative"),
    "s": (0.0, None, "a time cannot be negative"),
    "Hz": (0.0, None, "a frequency cannot be negative"),
    "ohm": (0.0, None, "a resistance cannot be negative"),
    "m": (0.0, None, "a length cannot be negative"),
    "m2": (0.0, None, "an area cannot be negative"),
    "F": (0.0, None, "a capacitance cannot be negative"),
    "H": (0.0, None, "an inductance cannot be negative"),
    "W": (0.0, None, "a power cannot be negative"),
    "K": (0.0, None, "an absolute temperature cannot be negative"),
    "degC": (-273.15, None, "a temperature cannot be below absolute zero"),
    "dB": (None, None, ""),
    "dBm": (None, None, ""),
}
# dB rows whose figure has a narrower range, keyed by the last part of the row id.
FIGURE_RANGE: dict[str, tuple[float | None, float | None, str]] = {
    "nf": (0.0, None, "a noise figure cannot be below 0 dB"),
    "s11": (None, 0.0, "a passive port's S11 cannot be above 0 dB"),
    "s22": (None, 0.0, "a passive port's S22 cannot be above 0 dB"),
    "ripple": (0.0, None, "a ripple (max - min) cannot be negative"),
}


def _check_range(row_id: str, base: str, value: float, text: str, where: str) -> None:
    rules = [PHYSICAL_RANGE.get(base, (None, None, ""))]
    key = row_id.rsplit(".", 1)[-1].lower()
    if base == "dB" and key in FIGURE_RANGE:
        rules.append(FIGURE_RANGE[key])
    for lo, hi, why in rules:
        if (lo is not None and value < lo) or (hi is not None and value > hi):
            bound = f">= {lo:g}" if lo is not None and value < lo else f"<= {hi:g}"
            raise SpecError(f"'{text}' is outside the physical range: {why}", where=where,
                            fix=f"give a value {bound} in this row's unit (check the sign)")


# --------------------------------------------------------------------------- loading helpers

class _Src:
    """The file's text, for line numbers of rows and fields (tomllib gives lines only on syntax errors)."""

    def __init__(self, path: Path, text: str):
        self.path, self.lines = path, text.splitlines()

    def table_line(self, header: str) -> int | None:
        pat = re.compile(rf"^\s*\[\s*{re.escape(header)}\s*\]")
        return next((i + 1 for i, ln in enumerate(self.lines) if pat.match(ln)), None)

    def row_starts(self) -> list[int]:
        pat = re.compile(r"^\s*\[\[\s*row\s*\]\]")
        return [i + 1 for i, ln in enumerate(self.lines) if pat.match(ln)]

    def key_line(self, start: int | None, key: str) -> int | None:
        """First line `key = ...` at or after line `start`, before the next table header."""
        if start is None:
            return None
        pat = re.compile(rf"^\s*{re.escape(key)}\s*=")
        for i in range(start, len(self.lines)):
            ln = self.lines[i]
            if i + 1 > start and re.match(r"^\s*\[", ln) and not re.match(r"^\s*\[\[\s*row\.", ln):
                return None
            if pat.match(ln):
                return i + 1
        return None

    def sub_table_line(self, start: int | None, header: str, nth: int) -> int | None:
        """Line of the nth [[header]] after line `start`, before the next [[row]]."""
        if start is None:
            return None
        pat = re.compile(rf"^\s*\[\[\s*{re.escape(header)}\s*\]\]")
        count = 0
        for i in range(start, len(self.lines)):
            if re.match(r"^\s*\[\[\s*row\s*\]\]", self.lines[i]):
                return None
            if pat.match(self.lines[i]):
                if count == nth:
                    return i + 1
                count += 1
        return None

    def where(self, ctx: str, line: int | None) -> str:
        loc = f"{self.path}:{line}" if line else str(self.path)
        return f"{loc}: {ctx}" if ctx else loc


def _allowed(cls) -> dict[str, object]:
    return {f.name: f for f in fields(cls)}


def _unknown(table: dict, allowed, src: _Src, ctx: str, start: int | None) -> None:
    for key in table:
        if key not in allowed:
            raise SpecError(f"unknown field '{key}'", where=src.where(ctx, src.key_line(start, key) or start),
                            fix=f"remove it or use one of: {', '.join(allowed)}")


def _required(table: dict, keys, src: _Src, ctx: str, start: int | None) -> None:
    for key in keys:
        if key not in table or table[key] in ("", None):
            raise SpecError(f"missing required field '{key}'", where=src.where(ctx, start),
                            fix=f"add {key} = ... to {ctx or 'the table'}")


def _text(value, src: _Src, ctx: str, line: int | None, key: str) -> str:
    if not isinstance(value, str):
        raise SpecError(f"field '{key}' must be a string, got {value!r}", where=src.where(ctx, line),
                        fix=f'write {key} = "..."')
    return value


def _date(value, src: _Src, ctx: str, line: int | None, key: str) -> _dt.date:
    if isinstance(value, _dt.datetime):
        return value.date()
    if isinstance(value, _dt.date):
        return value
    try:
        return _dt.date.fromisoformat(str(value))
    except ValueError:
        raise SpecError(f"{key} '{value}' is not a date", where=src.where(ctx, line),
                        fix=f'write {key} = "YYYY-MM-DD"') from None


def _qty(value, unit: str, src: _Src, ctx: str, line: int | None, key: str, trailing: bool = False):
    try:
        return parse_quantity(value, unit, where=src.where(f"{ctx}.{key}" if ctx else key, line), trailing=trailing)
    except UnitError as exc:
        raise SpecError(exc.what, where=exc.where, fix=exc.fix) from None


# --------------------------------------------------------------------------- sections

_TOP = {"meta": "[meta]", "conditions": "[conditions]", "corners": "[corners]", "row": "[[row]] entries"}


def _load_meta(data: dict, src: _Src) -> Meta:
    line = src.table_line("meta")
    _unknown(data, _allowed(Meta), src, "[meta]", line)
    _required(data, ("name", "version"), src, "[meta]", line)
    rev = data.get("reviewed")
    return Meta(name=_text(data["name"], src, "[meta]", line, "name"),
                version=str(data["version"]),
                reviewed=_date(rev, src, "[meta]", src.key_line(line, "reviewed"), "reviewed") if rev else None,
                paper=data.get("paper"))


def _load_conditions(data: dict, src: _Src) -> Conditions:
    line = src.table_line("conditions")
    _unknown(data, _allowed(Conditions), src, "[conditions]", line)
    _required(data, ("supply",), src, "[conditions]", line)
    vals = {k: _qty(v, _CONDITION_UNITS[k], src, "conditions", src.key_line(line, k), k).value
            for k, v in data.items()}
    for k, v in vals.items():
        _check_range(k, split_unit(_CONDITION_UNITS[k])[0], v, data[k], src.where(f"conditions.{k}", src.key_line(line, k)))
    cond = Conditions(**vals)
    if cond.band_lo is not None and cond.band_hi is not None and cond.band_lo >= cond.band_hi:
        raise SpecError(f"band_lo ({data['band_lo']}) is not below band_hi ({data['band_hi']})",
                        where=src.where("[conditions]", line), fix="swap or correct the band edges")
    return cond


def _load_corners(data: dict, src: _Src, check_kit: bool) -> CornerSet:
    line = src.table_line("corners")
    _unknown(data, _allowed(CornerSet), src, "[corners]", line)
    _required(data, ("mos", "res", "vdd", "temp"), src, "[corners]", line)
    out: dict[str, tuple] = {}
    for key in ("mos", "res", "vdd", "temp", "info_mos"):
        items = data.get(key, [])
        kl = src.key_line(line, key)
        if not isinstance(items, list) or (key != "info_mos" and not items):
            raise SpecError(f"corners.{key} must be a non-empty list", where=src.where(f"corners.{key}", kl),
                            fix=f'write {key} = [...]')
        if key == "vdd":
            vals = tuple(_qty(v, "V", src, "corners", kl, key).value for v in items)
            for v, t in zip(vals, items):
                if not 0.5 <= v <= 1.5:
                    raise SpecError(f"supply {t} is outside the lv devices' range", where=src.where("corners.vdd", kl),
                                    fix="use 1.08..1.32 V for sg13_lv devices")
        elif key == "temp":
            vals = tuple(_qty(v, "degC", src, "corners", kl, key).value for v in items)
            for v, t in zip(vals, items):
                if not -55 <= v <= 150:
                    raise SpecError(f"temperature {t} is outside the models' range",
                                    where=src.where("corners.temp", kl), fix="use -55..150 degC")
        else:
            want = "res" if key == "res" else "mos"
            vals = tuple(_text(v, src, f"corners.{key}", kl, key) for v in items)
            for name in vals:
                if not name.startswith(want + "_") or name.endswith("_mismatch"):
                    raise SpecError(f"'{name}' is not a {want} corner", where=src.where(f"corners.{key}", kl),
                                    fix=f"list {want}_* sections here (mismatch is selected per run, not listed)")
                if check_kit:
                    pdk.pdk_root()  # a missing kit is a PdkError, not a spec problem
                    try:
                        pdk.check_corner_name(name)
                    except PdkError as exc:
                        raise SpecError(f"{exc.what} (the kit has no corner '{name}')",
                                        where=src.where(f"corners.{key}", kl), fix=exc.fix) from None
        if len(set(vals)) != len(vals):
            raise SpecError(f"corners.{key} lists a value twice", where=src.where(f"corners.{key}", kl),
                            fix="list each corner once")
        out[key] = vals
    return CornerSet(**out)


_ROW_KEYS = ("id", "block", "title", "sense", "unit", "brief", "limit", "paper", "definition", "reason", "revisions")
_ROW_REQUIRED = ("id", "block", "title", "sense", "unit", "brief", "limit", "definition")
_REV_KEYS = ("date", "reason", "limit")


def _load_row(data: dict, index: int, start: int | None, src: _Src) -> SpecRow:
    if not isinstance(data, dict):
        raise SpecError("a row must be a table", where=src.where(f"row #{index + 1}", start),
                        fix="use [[row]] headers")
    rid = data.get("id")
    ctx = f"row '{rid}'" if isinstance(rid, str) and rid else f"row #{index + 1}"
    _unknown(data, _ROW_KEYS, src, ctx, start)
    _required(data, _ROW_REQUIRED, src, ctx, start)
    line = lambda key: src.key_line(start, key) or start  # noqa: E731
    for key in ("id", "block", "title", "sense", "unit", "definition"):
        _text(data[key], src, ctx, line(key), key)
    if not re.fullmatch(r"[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)+", rid):
        raise SpecError(f"row id '{rid}' is not of the form block.figure", where=src.where(ctx, line("id")),
                        fix="use letters, digits and _ separated by dots, e.g. lna.gain")
    sense = data["sense"].strip()
    if sense not in SENSES:
        raise SpecError(f"sense '{data['sense']}' is not '>=' or '<='", where=src.where(f"{ctx}.sense", line("sense")),
                        fix="write sense = \">=\" (at least) or \"<=\" (at most)")
    unit = data["unit"].strip()
    try:
        base, _ = split_unit(unit)
    except UnitError as exc:
        raise SpecError(exc.what, where=src.where(f"{ctx}.unit", line("unit")), fix=exc.fix) from None

    def value(key, raw, ln):
        q = _qty(raw, unit, src, ctx, ln, key)
        _check_range(rid, base, q.value, raw, src.where(f"{ctx}.{key}", ln))
        return q.value

    brief = value("brief", data["brief"], line("brief"))
    limit = value("limit", data["limit"], line("limit"))
    paper, paper_value = data.get("paper"), None
    if paper is not None:
        paper = _text(paper, src, ctx, line("paper"), "paper").strip()
        try:
            paper_value = parse_quantity(paper, unit, trailing=True).value
        except UnitError:
            paper_value = None  # free text, or a figure in another unit: kept as text only
    reason = data.get("reason")
    if reason is not None:
        reason = _text(reason, src, ctx, line("reason"), "reason").strip() or None

    revs = []
    raw_revs = data.get("revisions", [])
    if not isinstance(raw_revs, list):
        raise SpecError("revisions must be a list of tables", where=src.where(ctx, line("revisions")),
                        fix="write each as [[row.revisions]] with date, reason, limit")
    for j, rv in enumerate(raw_revs):
        rctx = f"{ctx}.revisions[{j}]"
        rl = src.sub_table_line(start, "row.revisions", j) or start
        if not isinstance(rv, dict):
            raise SpecError("a revision must be a table {date, reason, limit}", where=src.where(rctx, rl))
        _unknown(rv, _REV_KEYS, src, rctx, rl)
        _required(rv, _REV_KEYS, src, rctx, rl)
        rreason = _text(rv["reason"], src, rctx, rl, "reason").strip()
        if not rreason:
            raise SpecError("revision has an empty reason", where=src.where(rctx, rl), fix="say why the limit changed")
        revs.append(Revision(date=_date(rv["date"], src, rctx, rl, "date"), reason=rreason,
                             limit=value(f"revisions[{j}].limit", rv["limit"], rl), limit_text=rv["limit"]))
    revs.sort(key=lambda r: r.date)
    if revs and not math.isclose(revs[-1].limit, limit, rel_tol=1e-9):
        raise SpecError(f"limit {data['limit']} differs from the latest revision's limit {revs[-1].limit_text}",
                        where=src.where(f"{ctx}.limit", line("limit")),
                        fix="set limit to the latest revision's limit, or add a revision for the new limit")
    if not math.isclose(limit, brief, rel_tol=1e-9) and not reason and not revs:
        raise SpecError(f"limit {data['limit']} differs from the brief's {data['brief']} but no reason is given",
                        where=src.where(ctx, line("limit")),
                        fix='add reason = "..." explaining why the reviewed limit differs from the brief')
    return SpecRow(id=rid, block=data["block"].strip(), title=data["title"], sense=sense, unit=unit,
                   brief=brief, limit=limit, definition=data["definition"], brief_text=data["brief"],
                   limit_text=data["limit"], paper=paper, paper_value=paper_value, reason=reason,
                   revisions=tuple(revs), line=start)


def load_spec(path, check_kit: bool = True) -> Spec:
    """Read and validate a spec file. Raises SpecError (or PdkError when the kit is missing).

    `check_kit=False` skips checking corner names against the installed kit.
    """
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as exc:
        raise SpecError(f"cannot read spec file ({exc.strerror})", where=str(path),
                        fix="check the path (specs/<name>.toml)") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError:
        raise SpecError("spec file is not UTF-8 text", where=str(path), fix="save it as UTF-8") from None
    src = _Src(path, text)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        msg = str(exc)
        m = re.search(r"\(at line (\d+), column (\d+)\)", msg)
        where = f"{path}:{m.group(1)}:{m.group(2)}" if m else str(path)
        what = re.sub(r"\s*\(at line \d+, column \d+\)", "", msg) or "invalid TOML"
        raise SpecError(f"malformed TOML: {what}", where=where,
                        fix="fix the TOML syntax there (quotes, '=', brackets)") from None

    for key in data:
        if key not in _TOP:
            raise SpecError(f"unknown field/table '{key}'",
                            where=src.where("", src.table_line(key) or src.key_line(0, key)),
                            fix=f"remove it or use one of: {', '.join(_TOP)}")
    for key in ("meta", "conditions", "corners", "row"):
        if key not in data:
            raise SpecError(f"missing required {_TOP[key]}", where=str(path), fix=f"add {_TOP[key]}")
    for key in ("meta", "conditions", "corners"):
        if not isinstance(data[key], dict):
            raise SpecError(f"'{key}' must be a table", where=str(path), fix=f"write it as {_TOP[key]}")
    if not isinstance(data["row"], list) or not data["row"]:
        raise SpecError("no [[row]] entries", where=str(path), fix="add at least one [[row]]")

    meta = _load_meta(data["meta"], src)
    conditions = _load_conditions(data["conditions"], src)
    corners = _load_corners(data["corners"], src, check_kit)
    starts = src.row_starts()
    rows: list[SpecRow] = []
    seen: dict[str, int | None] = {}
    for i, rd in enumerate(data["row"]):
        start = starts[i] if i < len(starts) else None
        row = _load_row(rd, i, start, src)
        if row.id in seen:
            first = f" (first at line {seen[row.id]})" if seen[row.id] else ""
            raise SpecError(f"duplicate row id '{row.id}'{first}", where=src.where(f"row '{row.id}'", start),
                            fix="give every row a unique id")
        seen[row.id] = start
        if meta.reviewed is not None:
            for rv in row.revisions:
                if rv.date <= meta.reviewed:
                    raise SpecError(f"revision dated {rv.date} is not after the review ({meta.reviewed})",
                                    where=src.where(f"row '{row.id}'.revisions", start),
                                    fix="a revision records a change after the review: date it after meta.reviewed")
        rows.append(row)
    return Spec(path=path, meta=meta, conditions=conditions, corners=corners, rows=tuple(rows))


# --------------------------------------------------------------------------- printing

TABLE_HEADER = ("id", "title", "brief", "reviewed limit", "paper", "revised")


def _revised_text(row: SpecRow) -> str:
    parts = []
    if not math.isclose(row.limit, row.brief, rel_tol=1e-9) and row.reason:
        parts.append(row.reason)
    parts += [f"{r.date}: {r.reason} ({r.limit_text})" for r in row.revisions]
    if not row.revised:
        return "no"
    return "yes: " + "; ".join(parts) if parts else "yes"


def spec_table(spec: Spec) -> list[tuple[str, ...]]:
    """The reviewed table as printable rows (first row = header): the brief is beside every limit."""
    out = [TABLE_HEADER]
    for r in spec.rows:
        out.append((r.id, r.title, f"{r.sense} {r.fmt(r.brief)}", f"{r.sense} {r.fmt(r.limit)}",
                    r.paper or "-", _revised_text(r)))
    return out


def render_table(rows: list[tuple[str, ...]], max_width: int = 60) -> str:
    def cut(s: str) -> str:
        return s if len(s) <= max_width else s[: max_width - 3] + "..."

    rows = [tuple(cut(str(c)) for c in r) for r in rows]
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    lines = ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]
    lines.insert(1, "  ".join("-" * w for w in widths))
    return "\n".join(lines)


def spec_header(spec: Spec) -> str:
    m, c, k = spec.meta, spec.conditions, spec.corners
    lines = [f"spec {m.name} v{m.version}  (reviewed {m.reviewed or 'not yet'})  {spec.path}"]
    if m.paper:
        lines.append(f"paper: {m.paper}")
    cond = [f"supply {format_eng(c.supply, 'V')}"]
    if c.band_lo is not None and c.band_hi is not None:
        cond.append(f"band {format_eng(c.band_lo, 'GHz')} .. {format_eng(c.band_hi, 'GHz')}")
    for name, unit in (("f_nf", "GHz"), ("z_diff", "ohm"), ("nf_t0", "K")):
        val = getattr(c, name)
        if val is not None:
            cond.append(f"{name} {format_eng(val, unit)}")
    lines.append("conditions: " + ", ".join(cond))
    lines.append(f"corners: mos {'/'.join(k.mos)} x res {'/'.join(k.res)} x vdd "
                 f"{'/'.join(f'{v:g}' for v in k.vdd)} V x temp {'/'.join(f'{t:g}' for t in k.temp)} C"
                 f" = {len(k.mos) * len(k.res) * len(k.vdd) * len(k.temp)} sign-off corners"
                 + (f"; info only: {'/'.join(k.info_mos)}" if k.info_mos else ""))
    return "\n".join(lines)


def format_spec(spec: Spec) -> str:
    return spec_header(spec) + "\n\n" + render_table(spec_table(spec))


def print_spec(spec: Spec) -> None:
    print(format_spec(spec))


# --------------------------------------------------------------------------- review guard

def baseline_dict(spec: Spec) -> dict:
    if spec.meta.reviewed is None:
        raise SpecError("the spec has no review date", where=str(spec.path),
                        fix='set meta.reviewed = "YYYY-MM-DD" once the limits are reviewed')
    return {
        "spec": spec.meta.name,
        "version": spec.meta.version,
        "reviewed": spec.meta.reviewed.isoformat(),
        "rows": {r.id: {"limit": r.limit, "unit": r.base_unit, "display_unit": r.unit, "sense": r.sense,
                        "limit_text": r.limit_text} for r in spec.rows},
    }


def freeze_baseline(spec: Spec, path) -> Path:
    """Write the reviewed baseline (per row: SI limit, unit, sense; plus the review date)."""
    path = Path(path)
    atomic_write_text(path, json.dumps(baseline_dict(spec), indent=2) + "\n")
    return path


def load_baseline(path) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        _dt.date.fromisoformat(data["reviewed"])
        for rid, r in data["rows"].items():
            float(r["limit"]), str(r["unit"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as exc:
        raise SpecError(f"unreadable review baseline ({exc})", where=str(path),
                        fix="regenerate it with zest_sizer.spec.freeze_baseline(spec, path) after a review") from None
    return data


def guard_violations(spec: Spec, baseline: dict) -> list[str]:
    """Changes to the reviewed table that are not justified. Empty list = the table is intact.

    A row whose limit (or unit) differs from the baseline is accepted only if it carries a revision
    dated after the baseline's review date, with a non-empty reason and the row's current limit.
    A baseline row that no longer exists is always a violation.
    """
    reviewed = _dt.date.fromisoformat(baseline["reviewed"])
    rows = {r.id: r for r in spec.rows}
    problems = []
    for rid, base in baseline["rows"].items():
        row = rows.get(rid)
        if row is None:
            problems.append(f"{rid}: reviewed row was removed (rows are never dropped after review)")
            continue
        if row.base_unit != base["unit"]:
            problems.append(f"{rid}: unit changed from {base['unit']} to {row.base_unit}")
            continue
        if math.isclose(row.limit, float(base["limit"]), rel_tol=1e-9, abs_tol=1e-30):
            continue
        ok = any(rv.date > reviewed and rv.reason.strip() and math.isclose(rv.limit, row.limit, rel_tol=1e-9)
                 for rv in row.revisions)
        if not ok:
            problems.append(f"{rid}: limit changed from {format_eng(float(base['limit']), row.unit)} to "
                            f"{row.fmt(row.limit)} without a revision dated after {reviewed} with a reason")
    return problems


# --------------------------------------------------------------------------- the brief itself

# The brief's quantities (issue 1's specification paragraph and use cases, as transcribed in the shared case
# c-spec-brief/brief_table.json) and the spec row that carries each.  A brief quantity missing here, or a
# spec row no quantity names, is a violation: every row of the brief stays, and nothing else is checked.
BRIEF_ROWS = {
    "LNA gain, minimum over 3.1-5.0 GHz": "lna.gain",
    "LNA gain ripple in band": "lna.ripple",
    "LNA S11, maximum over band": "lna.s11",
    "LNA NF at 4 GHz": "lna.nf",
    "LNA low-gain mode gain reduction": "lna.lowgain_drop",
    "LNA supply current": "lna.idd",
    "detector supply current": "envdet.idd",
    "LNA plus detector area": "frontend.area",
    "detector envelope output for a 10 mVpp differential 4 GHz burst of 2 ns": "envdet.vout",
    "detector envelope rise time": "envdet.rise",
    "detector output offset sigma, 30-run fixed-seed mismatch Monte Carlo": "envdet.offset_sigma",
}
# The one revision the brief allows: the first milestone's hand analysis, on the review day.  The set is
# closed (the milestone is over): a row added to it later is a second revision, which the brief forbids.
FIRST_MILESTONE = _dt.date(2026, 12, 16)
FIRST_MILESTONE_REVISIONS = {"lna.gain": 20.0}     # row id -> revised limit, in the row's unit


def brief_violations(spec: Spec, brief: dict, rows_of: dict[str, str] | None = None,
                     revised: dict[str, float] | None = None) -> list[str]:
    """The spec file held against the brief's own table (`brief`: the JSON of c-spec-brief/brief_table.json).

    Every brief row is present (by `rows_of`, quantity -> row id) with the brief's sense and figure as its
    `brief`; its checked limit equals that figure unless the row is one of `revised` (the first milestone's
    revision: limit as given, a written reason, the spec reviewed on FIRST_MILESTONE); no row carries a later
    revision; the conditions (supply, band, NF frequency, source impedance) and the sign-off corner set are
    the brief's.  Empty list = the table is the brief's."""
    rows_of = BRIEF_ROWS if rows_of is None else rows_of
    revised = FIRST_MILESTONE_REVISIONS if revised is None else revised
    rows = {r.id: r for r in spec.rows}
    problems: list[str] = []
    seen = set()
    for b in brief.get("rows", []):
        q = b["quantity"]
        rid = rows_of.get(q)
        if rid is None:
            problems.append(f"brief row '{q}' has no spec row (BRIEF_ROWS)")
            continue
        seen.add(rid)
        row = rows.get(rid)
        if row is None:
            problems.append(f"{rid}: missing (brief row '{q}')")
            continue
        try:
            figure = parse_quantity(f"{b['brief']} {b['unit']}", expect=row.unit).value
        except UnitError as exc:
            problems.append(f"{rid}: the brief's unit {b['unit']} does not fit the row's {row.unit} ({exc.what})")
            continue
        if row.sense != b["sense"]:
            problems.append(f"{rid}: sense {row.sense}, the brief's is {b['sense']}")
        if not math.isclose(row.brief, figure, rel_tol=1e-9, abs_tol=1e-30):
            problems.append(f"{rid}: brief figure {row.fmt(row.brief)}, the brief says {b['brief']} {b['unit']}")
        if row.revisions:
            problems.append(f"{rid}: revised after the review ({', '.join(str(r.date) for r in row.revisions)}); "
                            "the brief allows only the first milestone's revision")
        if rid in revised:
            want = parse_quantity(f"{revised[rid]} {row.unit}", expect=row.unit).value
            if not math.isclose(row.limit, want, rel_tol=1e-9, abs_tol=1e-30):
                problems.append(f"{rid}: limit {row.fmt(row.limit)}, the first milestone revised it to "
                                f"{row.fmt(want)}")
            if not (row.reason or "").strip():
                problems.append(f"{rid}: the first milestone's revision carries no reason")
            if spec.meta.reviewed != FIRST_MILESTONE:
                problems.append(f"{rid}: revised limit, but the spec's review date is {spec.meta.reviewed}, not the "
                                f"first milestone's {FIRST_MILESTONE}")
        elif not math.isclose(row.limit, figure, rel_tol=1e-9, abs_tol=1e-30):
            problems.append(f"{rid}: limit {row.fmt(row.limit)} differs from the brief's {b['brief']} {b['unit']} "
                            "without the first milestone's revision")
        paper = b.get("paper_printed_beside")
        if paper is not None and (row.paper_value is None or not math.isclose(
                row.paper_value, parse_quantity(f"{paper} {b['unit']}").value, rel_tol=1e-9)):
            problems.append(f"{rid}: paper figure {row.paper!r}, the brief prints {paper} {b['unit']} beside it")
    for rid in rows:
        if rid not in seen:
            problems.append(f"{rid}: not a row of the brief")
    c = spec.conditions
    for label, have, want in (("supply", c.supply, brief.get("supply_V")),
                              ("band_lo", c.band_lo, (brief.get("band_GHz") or [None, None])[0]),
                              ("band_hi", c.band_hi, (brief.get("band_GHz") or [None, None])[1]),
                              ("f_nf", c.f_nf, brief.get("nf_frequency_GHz")),
                              ("z_diff", c.z_diff, brief.get("source_impedance_differential_ohm"))):
        scale = 1e9 if label in ("band_lo", "band_hi", "f_nf") else 1.0
        if want is None or have is None or not math.isclose(have, want * scale, rel_tol=1e-9):
            problems.append(f"conditions.{label}: {have}, the brief's is {want}")
    bc = brief.get("corners", {})
    cs = spec.corners
    for label, have, want, norm in (("mos", cs.mos, bc.get("mos"), str), ("res", cs.res, bc.get("res"), str),
                                    ("vdd", cs.vdd, bc.get("vdd_V"), lambda x: round(float(x), 9)),
                                    ("temp", cs.temp, bc.get("temp_C"), lambda x: round(float(x), 9))):
        if want is None or sorted(map(norm, have)) != sorted(map(norm, want)):
            problems.append(f"corners.{label}: {list(have)}, the brief's set is {want}")
    return problems
