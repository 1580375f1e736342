.lib {{ models }}/cornerCAP.lib cap_typ
{{ subckt }}
* supplies (bench)
vdd vdd 0 {vdd}
vss vss 0 0
{{ dut }}
* LNA output impedance, per side (bench model): series {{ r_lna }} ohm from the source, {{ c_lna }} F at the LNA output
rlnap srcp inp {{ r_lna }} noisy=0
rlnan srcn inn {{ r_lna }} noisy=0
clnap inp 0 {{ c_lna }}
clnan inn 0 {{ c_lna }}
