# Bad input on purpose: noise figure below 0 dB
[meta]
name = "small"
version = "0.1"
reviewed = "2026-12-16"
paper = "none"

[conditions]
supply = "1.2 V"
band_lo = "3.1 GHz"
band_hi = "5.0 GHz"
f_nf = "4 GHz"
z_diff = "100 ohm"
nf_t0 = "290 K"

[corners]
mos = ["mos_tt", "mos_ss"]
res = ["res_typ"]
vdd = ["1.08 V", "1.32 V"]
temp = ["-40 degC", "85 degC"]
info_mos = ["mos_fs"]

[[row]]
id = "amp.gain"
block = "amp"
title = "Amplifier gain"
sense = ">="
unit = "dB"
brief = "20 dB"
limit = "20 dB"
paper = "25 dB"
definition = "Minimum gain over the band."

[[row]]
id = "amp.nf"
block = "amp"
title = "Noise figure"
sense = "<="
unit = "dB"
brief = "-1 dB"
limit = "-1 dB"
definition = "NF at f_nf."

[[row]]
id = "amp.s11"
block = "amp"
title = "Input match"
sense = "<="
unit = "dB"
brief = "-10 dB"
limit = "-10 dB"
definition = "Max S11 over the band."

[[row]]
id = "amp.idd"
block = "amp"
title = "Amplifier supply current"
sense = "<="
unit = "mA"
brief = "2 mA"
limit = "1.8 mA"
reason = "10 % kept for the bias branch"
definition = "DC current from VDD."

[[row]]
id = "amp.area"
block = "amp"
title = "Amplifier area"
sense = "<="
unit = "mm2"
brief = "0.01 mm2"
limit = "0.01 mm2"
paper = "0.4 mm2 (with pads)"
definition = "Bounding box area."

[[row]]
id = "det.vout"
block = "det"
title = "Detector output step"
sense = ">="
unit = "mV"
brief = "20 mV"
limit = "20 mV"
paper = "10 mVpp minimum detectable input"
definition = "Peak output change for the test burst."

[[row]]
id = "det.rise"
block = "det"
title = "Detector rise time"
sense = "<="
unit = "ns"
brief = "5 ns"
limit = "5 ns"
definition = "10-90 % rise of the output step."

[[row]]
id = "det.idd"
block = "det"
title = "Detector supply current"
sense = "<="
unit = "mA"
brief = "1 mA"
limit = "1.2 mA"
definition = "DC current from VDD."

[[row.revisions]]
date = "2027-01-10"
reason = "mirror needs more headroom current at ss/1.08 V"
limit = "1.2 mA"
