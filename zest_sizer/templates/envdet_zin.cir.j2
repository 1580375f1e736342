* envdet input admittance per side at the carrier: INP driven (ac 1 V), INN held at AC ground (zest-sizer)
.lib {{ models }}/cornerCAP.lib cap_typ
{{ subckt }}
* supplies (bench)
vdd vdd 0 {vdd}
vss vss 0 0
{{ dut }}
vzp inp 0 dc 0 ac 1
vzn inn 0 dc 0 ac 0
.ac lin 1 {{ f }} {{ f }}
.end
