# zest-sizer test case: the envelope detector rows of specs/uwb_rx.toml with a smaller input,
# 5 mVpp differential (2.5 mV peak differential: 1.25 mV peak per side) giving >= 20 mV out. Used by
# tests/test_envdet.py: the sizer must change the design and meet it, or refuse it clearly
# (SizingNotFound naming envdet.vout).

[meta]
name = "envdet_5mvpp"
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
id = "envdet.idd"
block = "envdet"
title = "Envelope detector supply current"
sense = "<="
unit = "mA"
brief = "1.5 mA"
limit = "1.5 mA"
definition = "DC current drawn from the VDD pin of the envelope detector at its operating point, no signal."

[[row]]
id = "envdet.vout"
block = "envdet"
title = "Envelope output for a 5 mVpp, 4 GHz, 2 ns differential burst"
sense = ">="
unit = "mV"
brief = "20 mV"
limit = "20 mV"
paper = "10 mVpp minimum detectable input"
definition = """Peak change of the differential output v(OUTP)-v(OUTN) from its pre-burst value, \
for a 5 mVpp differential (2.5 mV peak differential: 1.25 mV peak per side, opposite phase) 4 GHz sine burst lasting 2 ns \
at the detector input, driven through the LNA's output impedance."""

[[row]]
id = "envdet.rise"
block = "envdet"
title = "Envelope rise time"
sense = "<="
unit = "ns"
brief = "5 ns"
limit = "5 ns"
definition = "10 % to 90 % of the envdet.vout step, from the same burst bench."

[[row]]
id = "envdet.offset_sigma"
block = "envdet"
title = "Detector output offset, mismatch Monte Carlo sigma"
sense = "<="
unit = "mV"
brief = "3 mV"
limit = "3 mV"
definition = """Sample standard deviation of the static differential output over 30 mismatch Monte Carlo runs \
(mos and res _mismatch sections, re-parsed per run, fixed seed)."""

