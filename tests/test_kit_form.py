"""The extracted netlist in the kit's device form (zest_sizer.signoff.kit_form): fingers regrouped as 1/ng of
their drawn device, ties sized from their drawn area and perimeter. Fast: no tool runs."""

from __future__ import annotations

import pytest

from zest_sizer.signoff import spice_number
from zest_sizer.signoff.kit_form import DrawnDevices, kit_device_form, tie_resistance
from zest_sizer.signoff.pex import device_signatures

NETLIST = """.SUBCKT amp IN OUT VDD VSS sub!
X$1 OUT.P0.nSD IN.P1.GatPoly VSS.P0.nSD sub! sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$2 VSS.P1.nSD IN.P2.GatPoly OUT.P0.nSD sub! sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06
X$3 OUT IN VDD $I7 sg13_lv_pmos w=3e-06 l=1.3e-07 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
X$4 VSS.P2.pSD sub! ptap1
X$5 VDD.P0.nSD $I7 ntap1
R1 OUT.P0.nSD OUT 1.5
C1 OUT sub! 1f
.ENDS amp
"""


def _drawn() -> DrawnDevices:
    return DrawnDevices(finger_group={1: "MN1", 2: "MN1", 3: "MP1"}, fingers={"MN1": 2, "MP1": 1},
                        tie_ohm={4: tie_resistance(0.78e-6 * 10e-6, 2 * (0.78e-6 + 10e-6)),
                                 5: tie_resistance(0.78e-6 ** 2, 4 * 0.78e-6)})


def _params(line: str) -> dict[str, float]:
    return {k.lower(): spice_number(v) for k, v in (t.split("=", 1) for t in line.split() if "=" in t)}


def test_tie_formula_is_the_kits():
    # the kit's ptap1/ntap1 model default (262.8 ohm) is its formula at the symbol's 0.78 um square
    assert tie_resistance(0.78e-6 ** 2, 4 * 0.78e-6) == pytest.approx(262.8, abs=0.1)
    # a long strip ties far better
    assert tie_resistance(0.78e-6 * 20e-6, 2 * 20.78e-6) < 20


def test_fingers_become_fractions_of_the_drawn_device():
    text, stats = kit_device_form(NETLIST, _drawn())
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("X$")}
    assert stats == {"mos_fingers_regrouped": 2, "ties_sized": 2}
    for k, src_as in ((1, 6.8e-13), (2, 3.8e-13)):
        p = _params(lines[f"X${k}"])
        assert p["w"] == pytest.approx(4e-6) and p["ng"] == 2 and p["m"] == pytest.approx(0.5)
        assert p["as"] == pytest.approx(2 * src_as) and p["l"] == pytest.approx(1.3e-7)
        assert lines[f"X${k}"].split()[1:6] == NETLIST.splitlines()[k].split()[1:6]   # same nodes
    assert lines["X$3"] == NETLIST.splitlines()[3]        # one finger: as extracted
    assert _params(lines["X$4"])["r"] == pytest.approx(tie_resistance(7.8e-12, 21.56e-6), rel=1e-5)
    assert _params(lines["X$5"])["r"] == pytest.approx(262.8, abs=0.1)
    assert "R1 OUT.P0.nSD OUT 1.5" in text and "C1 OUT sub! 1f" in text
    # the device check still counts 2 fingers of 4 um total
    sig = device_signatures(text, ["IN", "OUT", "VDD", "VSS"], "amp")
    nmos = [v for k, v in sig.items() if k.startswith("sg13_lv_nmos")]
    assert nmos == [(2, 4.0)]


def test_a_line_that_already_has_ng_is_refused():
    from zest_sizer.signoff import SignoffError
    bad = NETLIST.replace("X$1 OUT.P0.nSD IN.P1.GatPoly VSS.P0.nSD sub! sg13_lv_nmos w=2e-06",
                          "X$1 OUT.P0.nSD IN.P1.GatPoly VSS.P0.nSD sub! sg13_lv_nmos ng=2 w=2e-06")
    with pytest.raises(SignoffError):
        kit_device_form(bad, _drawn())


def test_devices_only_strips_wiring_and_keeps_devices():
    from zest_sizer.signoff.kit_form import devices_only
    text, _ = kit_device_form(NETLIST, _drawn())
    bare = devices_only(text)
    assert "C1 " not in bare and "R1 OUT.P0.nSD OUT 1m" in bare
    ties = [ln for ln in bare.splitlines() if "tap1" in ln]
    assert len(ties) == 2 and all(ln.endswith(" R=1m") and ln.count("R=") == 1 for ln in ties)
    assert [ln for ln in bare.splitlines() if "sg13_lv" in ln] == [ln for ln in text.splitlines() if "sg13_lv" in ln]
