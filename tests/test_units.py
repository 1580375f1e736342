"""units.py: parsing quantities into SI and formatting them back."""

import math

import pytest

from zest_sizer.errors import SpecError, ZestError
from zest_sizer.units import UnitError, format_eng, from_unit, parse_quantity, parse_si, split_unit, to_unit


@pytest.mark.parametrize("text, value, base", [
    ("24 dB", 24.0, "dB"),
    ("9 mA", 9e-3, "A"),
    ("0.15 mm2", 1.5e-7, "m2"),
    ("5 ns", 5e-9, "s"),
    ("3.1 GHz", 3.1e9, "Hz"),
    ("100 ohm", 100.0, "ohm"),
    ("-40 degC", -40.0, "degC"),
    ("290 K", 290.0, "K"),
    ("1.2 V", 1.2, "V"),
    ("20 mV", 0.02, "V"),
    ("1.5 kohm", 1500.0, "ohm"),
    ("900 uA", 9e-4, "A"),
    ("0.7 nH", 0.7e-9, "H"),
    ("2e-3 A", 2e-3, "A"),
    ("-10 dB", -10.0, "dB"),
])
def test_parse_examples(text, value, base):
    q = parse_quantity(text)
    assert q.base == base
    assert q.value == pytest.approx(value, rel=1e-12, abs=0)


def test_decimal_prefixes_are_exact():
    assert parse_si("9 mA") == 0.009
    assert parse_si("1.62 mm2") == 1.62e-6
    assert parse_si("1.5 mA") == 0.0015


def test_row_unit_accepts_other_prefix_of_same_dimension():
    assert parse_si("900 uA", expect="mA") == pytest.approx(9e-4)
    assert parse_si("0.15 mm2", expect="um2") == pytest.approx(1.5e-7)


@pytest.mark.parametrize("text", ["24", "24 ", 24, 24.0])
def test_missing_unit(text):
    with pytest.raises(UnitError, match="no unit"):
        parse_quantity(text, expect="dB", where="row x")


def test_unknown_unit():
    with pytest.raises(UnitError, match="unknown unit 'mAmp'"):
        parse_quantity("9 mAmp")


def test_wrong_dimension_for_row():
    with pytest.raises(UnitError) as exc:
        parse_quantity("24 mA", expect="dB", where="row lna.gain")
    msg = str(exc.value)
    assert "row lna.gain" in msg and "current" in msg and "dB" in msg


def test_unit_error_is_a_spec_error():
    assert issubclass(UnitError, SpecError) and issubclass(UnitError, ZestError)


def test_not_a_number():
    with pytest.raises(UnitError, match="not a number"):
        parse_quantity("lots of mA")


def test_trailing_text_only_when_allowed():
    with pytest.raises(UnitError, match="unexpected text"):
        parse_quantity("1.62 mm2 (with pads)")
    assert parse_quantity("1.62 mm2 (with pads)", trailing=True).value == pytest.approx(1.62e-6)


def test_split_unit():
    assert split_unit("mA") == ("A", 1e-3)
    assert split_unit("mm2")[0] == "m2" and split_unit("mm2")[1] == pytest.approx(1e-6)
    assert split_unit("dB") == ("dB", 1.0)
    assert split_unit("GHz") == ("Hz", 1e9)


def test_to_and_from_unit():
    assert to_unit(9e-3, "mA") == pytest.approx(9.0)
    assert from_unit(9.0, "mA") == 0.009
    assert to_unit(1.5e-7, "mm2") == pytest.approx(0.15)


@pytest.mark.parametrize("value, unit, text", [
    (9e-3, "A", "9 mA"),
    (9e-3, "mA", "9 mA"),
    (1.5e-3, "mA", "1.5 mA"),
    (1.5e-7, "mm2", "0.15 mm2"),
    (1.5e-7, "m2", "0.15 mm2"),
    (1e-10, "m2", "100 um2"),
    (3.1e9, "Hz", "3.1 GHz"),
    (4e9, "GHz", "4 GHz"),
    (5e-9, "s", "5 ns"),
    (0.02, "mV", "20 mV"),
    (0.02, "V", "20 mV"),
    (-40.0, "degC", "-40 degC"),
    (24.0, "dB", "24 dB"),
    (-10.0, "dB", "-10 dB"),
    (100.0, "ohm", "100 ohm"),
    (150e3, "ohm", "150 kohm"),
    (-5e-4, "A", "-500 uA"),
    (0.0, "mA", "0 mA"),
])
def test_format_eng(value, unit, text):
    assert format_eng(value, unit) == text


def test_format_eng_row_unit_wins_over_engineering_prefix():
    # a mA row keeps mA even where another prefix would read shorter
    assert format_eng(2e-4, "mA") == "0.2 mA"


def test_format_missing_values():
    assert format_eng(None, "mA") == "n/a"
    assert format_eng(math.nan, "dB") == "n/a"


def test_round_trip():
    for text in ("9 mA", "0.15 mm2", "5 ns", "3.1 GHz", "20 mV", "-40 degC"):
        q = parse_quantity(text)
        assert format_eng(q.value, q.unit) == text
