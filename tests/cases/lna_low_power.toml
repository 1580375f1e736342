# zest-sizer test case: a low-power variant of the LNA rows of specs/uwb_rx.toml
# (gain >= 18 dB, NF <= 7.5 dB at <= 7 mA); same format, conditions and corners. Used by tests/test_lna.py:
# the sizing must give a different (lower-current) design that meets these rows.

[meta]
name = "lna_low_power"
version = "1.0.0"
paper = "Ha, Park, Eo: A 3-5 GHz Non-Coherent IR-UWB Receiver (0.18 um CMOS, 1.8 V)"

[conditions]
supply = "1.2 V"
band_lo = "3.1 GHz"
band_hi = "5.0 GHz"
f_nf = "4 GHz"
z_diff = "100 ohm"
nf_t0 = "290 K"

[corners]
mos = ["mos_ff", "mos_tt", "mos_ss"]
res = ["res_bcs", "res_typ", "res_wcs"]
vdd = ["1.08 V", "1.2 V", "1.32 V"]
temp = ["-40 degC", "27 degC", "85 degC"]
info_mos = ["mos_fs", "mos_sf"]

[[row]]
id = "lna.gain"
block = "lna"
title = "LNA differential voltage gain, 3.1-5.0 GHz (minimum over band)"
sense = ">="
unit = "dB"
brief = "18 dB"
limit = "18 dB"
paper = "30 dB"
definition = """Minimum over 3.1-5.0 GHz of 20*log10(|v(OUTP)-v(OUTN)| / |v(INP)-v(INN)|), \
from the LNA input pins to its output pins, with the outputs loaded by the envelope detector's \
input (its netlist, or its extracted input model), the inputs driven from a 100 ohm differential source."""

[[row]]
id = "lna.ripple"
block = "lna"
title = "LNA gain ripple in band"
sense = "<="
unit = "dB"
brief = "3 dB"
limit = "3 dB"
definition = "Maximum minus minimum of the lna.gain curve over 3.1-5.0 GHz, at the same corner."

[[row]]
id = "lna.s11"
block = "lna"
title = "LNA input reflection S11 (maximum over band)"
sense = "<="
unit = "dB"
brief = "-10 dB"
limit = "-10 dB"
paper = "-10 dB"
definition = """Maximum over 3.1-5.0 GHz of 20*log10|S11|, against a 100 ohm differential port \
(ideal balun in the bench), with the 0.7 nH bond-wire source degeneration in the bench."""

[[row]]
id = "lna.nf"
block = "lna"
title = "LNA noise figure at 4 GHz"
sense = "<="
unit = "dB"
brief = "7.5 dB"
limit = "7.5 dB"
paper = "3.5 dB"
definition = """10*log10(F) at 4 GHz from .noise: F = output noise / output noise due to the 100 ohm \
differential source resistor alone, with the source noise referred to T0 = 290 K (IEEE convention) \
whatever the simulation temperature; the circuit's own noise is at the corner temperature."""

[[row]]
id = "lna.lowgain_drop"
block = "lna"
title = "LNA low-gain mode gain reduction at 4 GHz"
sense = ">="
unit = "dB"
brief = "12 dB"
limit = "12 dB"
definition = "lna.gain at 4 GHz with GLO low minus the same with GLO high (= VDD), same corner."

[[row]]
id = "lna.idd"
block = "lna"
title = "LNA supply current"
sense = "<="
unit = "mA"
brief = "7 mA"
limit = "7 mA"
definition = "DC current drawn from the VDD pin of the LNA at its operating point, high-gain mode, no signal."
