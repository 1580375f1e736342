"""Quantities with units: parse "9 mA" into SI floats, format SI floats back for display.

Every number in a spec file carries its unit. Internally everything is a plain SI float
(A, V, s, Hz, ohm, m2, K); dB and degC are kept as they are (a ratio in dB, a temperature in C).
A row's unit (e.g. "mA") fixes both the dimension its values must have and how they are shown.
"""

from __future__ import annotations

import math
import re
from decimal import Decimal
from dataclasses import dataclass

from .errors import SpecError


class UnitError(SpecError):
    """A quantity has no unit, an unknown unit, or a unit of the wrong dimension."""


# Base units that take SI prefixes, and the power the prefix is raised to (m2: mm2 = (1e-3 m)^2).
_PREFIXABLE = {"A": 1, "V": 1, "s": 1, "Hz": 1, "ohm": 1, "m": 1, "m2": 2, "F": 1, "H": 1, "W": 1}
# Units that never take a prefix.
_PLAIN = ("dB", "dBm", "degC", "K")

# Prefix -> power of ten.
PREFIX_EXP = {"f": -15, "p": -12, "n": -9, "u": -6, "\u00b5": -6, "m": -3, "": 0,
              "k": 3, "M": 6, "G": 9, "T": 12}
PREFIXES = {p: 10.0 ** e for p, e in PREFIX_EXP.items()}
# Prefixes chosen for display, smallest first.
_DISPLAY_PREFIXES = ("f", "p", "n", "u", "m", "", "k", "M", "G", "T")
# Spelling variants accepted on input.
_ALIASES = {"Ohm": "ohm", "Ω": "ohm", "ohms": "ohm", "sec": "s", "C": "degC", "°C": "degC",
            "mm^2": "mm2", "um^2": "um2", "m^2": "m2"}

def _pow10(exp: int) -> float:
    return 10.0 ** exp


def _scale(x, scale: float) -> float:
    """x * scale, correctly rounded ('9 mA' is exactly 0.009, '1.62 mm2' exactly 1.62e-6)."""
    exp = round(math.log10(scale))
    if math.isclose(scale, 10.0 ** exp):
        return float(Decimal(str(x)) * Decimal(10) ** exp)
    return float(x) * scale


_DIMENSION_NAMES = {"A": "current", "V": "voltage", "s": "time", "Hz": "frequency",
                    "ohm": "resistance", "m": "length", "m2": "area", "F": "capacitance",
                    "H": "inductance", "W": "power", "dB": "ratio in dB", "dBm": "power in dBm",
                    "degC": "temperature in C", "K": "absolute temperature"}


@dataclass(frozen=True)
class Quantity:
    """A parsed quantity: `value` in SI (or dB / degC), `base` its base unit, `unit` as written."""

    value: float
    base: str
    unit: str
    text: str = ""


def split_unit(unit: str) -> tuple[str, float]:
    """('mA') -> ('A', 1e-3); ('mm2') -> ('m2', 1e-6). Raises UnitError for an unknown unit."""
    u = _ALIASES.get(unit, unit)
    if u in _PLAIN or u in _PREFIXABLE:
        return u, 1.0
    for base, power in sorted(_PREFIXABLE.items(), key=lambda kv: -len(kv[0])):
        if u.endswith(base) and u[: -len(base)] in PREFIXES:
            return base, _pow10(PREFIX_EXP[u[: -len(base)]] * power)
    known = ", ".join(list(_PLAIN) + [f"[prefix]{b}" for b in _PREFIXABLE])
    raise UnitError(f"unknown unit '{unit}'", fix=f"use one of {known} (prefixes f p n u m k M G T)")


def is_unit(unit: str) -> bool:
    try:
        split_unit(unit)
        return True
    except UnitError:
        return False


def dimension(unit: str) -> str:
    """Human name of a unit's dimension ('mA' -> 'current')."""
    return _DIMENSION_NAMES[split_unit(unit)[0]]


_QTY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*(.*?)\s*$")


def parse_quantity(text, expect: str | None = None, where: str = "", trailing: bool = False) -> Quantity:
    """Parse "9 mA" into Quantity(0.009, "A", "mA").

    `expect` is the unit the value must be compatible with (e.g. a row's "mA" accepts "900 uA",
    rejects "24 dB"). `trailing=True` allows free text after the unit ("1.62 mm2 (with pads)").
    Raises UnitError (a SpecError) naming `where` for a bare number, an unknown unit or a wrong dimension.
    """
    example = f"e.g. \"1 {expect}\"" if expect else 'e.g. "9 mA"'
    if isinstance(text, bool) or not isinstance(text, (str, int, float)):
        raise UnitError(f"expected a quantity with a unit, got {text!r}", where=where,
                        fix=f"write it as a string with its unit, {example}")
    if isinstance(text, (int, float)):
        raise UnitError(f"number {text} has no unit", where=where,
                        fix=f"write it as a string with its unit, {example}")
    m = _QTY.match(text)
    if not m:
        raise UnitError(f"'{text}' is not a number followed by a unit", where=where, fix=example)
    number, unit, rest = m.groups()
    if not unit:
        raise UnitError(f"'{text}' has no unit", where=where, fix=f"add the unit, {example}")
    if rest and not trailing:
        raise UnitError(f"unexpected text after the unit in '{text}'", where=where, fix=example)
    try:
        base, scale = split_unit(unit)
    except UnitError as exc:
        raise UnitError(exc.what, where=where, fix=exc.fix) from None
    if expect is not None:
        want = split_unit(expect)[0]
        if base != want:
            raise UnitError(f"'{text}' is a {_DIMENSION_NAMES[base]} ({unit}) but this value must be a "
                            f"{_DIMENSION_NAMES[want]} ({expect})", where=where,
                            fix=f"give the value in {expect}" + ("" if want in _PLAIN else f" or another prefixed {want}"))
    value = _scale(number, scale)
    if not math.isfinite(value):
        raise UnitError(f"'{text}' is not a finite number", where=where, fix=example)
    return Quantity(value, base, unit, text)


def parse_si(text, expect: str | None = None, where: str = "") -> float:
    """Shortcut: the SI float of a quantity."""
    return parse_quantity(text, expect, where).value


def to_unit(value_si: float, unit: str) -> float:
    """SI float -> number in `unit` (0.009, 'mA') -> 9.0."""
    return value_si / split_unit(unit)[1]


def from_unit(value: float, unit: str) -> float:
    """Number in `unit` -> SI float (9.0, 'mA') -> 0.009."""
    return _scale(value, split_unit(unit)[1])


def _num(x: float, digits: int) -> str:
    text = f"{x:.{digits}g}"
    if "e" in text and abs(x) >= 1:  # no "1.5e+05" for display
        text = f"{x:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "+0") else text


def format_eng(value_si: float | None, unit: str, digits: int = 4) -> str:
    """Format an SI float for display.

    With a prefixed unit ("mA") the value is shown in that unit: format_eng(9e-3, "mA") -> "9 mA".
    With a bare base unit ("A") an engineering prefix is chosen: format_eng(9e-3, "A") -> "9 mA".
    dB, dBm, degC and K are shown as they are. None/NaN gives "n/a".
    """
    if value_si is None or (isinstance(value_si, float) and math.isnan(value_si)):
        return "n/a"
    base, scale = split_unit(unit)
    if math.isinf(value_si):
        return f"{'-' if value_si < 0 else ''}inf {unit}"
    if base in _PLAIN or unit != base:
        return f"{_num(value_si / scale, digits)} {unit}"
    power = _PREFIXABLE[base]
    shown = base[:-1] if power == 2 else base  # "m2" -> prefix + "m" + "2"
    if value_si == 0:
        return f"0 {unit}"
    # Areas: prefer the larger unit while the number stays >= 0.01 (0.15 mm2, not 150000 um2).
    floor = 1.0 if power == 1 else 0.01
    chosen = "f"
    for p in _DISPLAY_PREFIXES:
        if abs(value_si) / _pow10(PREFIX_EXP[p] * power) >= floor:
            chosen = p
    label = f"{chosen}{shown}{'2' if power == 2 else ''}"
    return f"{_num(value_si / _pow10(PREFIX_EXP[chosen] * power), digits)} {label}"
