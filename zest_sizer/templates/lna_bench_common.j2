{# shared part of every LNA bench: the cmim library, the DUT, supply, 0.7 nH VSS bond wire, detector load #}
.lib {{ cap_lib }} cap_typ
{{ subckt }}
* supply (ideal, bench) and the package: 0.7 nH bond wire in the common VSS return
vdd vdda 0 {vdd}
lbw vssi 0 0.7n
vglo glo 0 {glo*vdd}
{{ dut }}
* envelope-detector input model: {{ c_load_ff }} fF in parallel with {{ r_load }} ohm per side
cloadp outp 0 {{ c_load_ff }}f
cloadn outn 0 {{ c_load_ff }}f
rloadp outp 0 {{ r_load }} noisy=0
rloadn outn 0 {{ r_load }} noisy=0
* ideal E/F balun: v(inp)-v(inn) = v(p1), current into p1 = differential input current;
* the secondary floats (common mode set by the LNA's self-bias through rcm = 1 Gohm)
ebp inp bx p1 0 0.5
vbsense bx cm 0
ebn cm inn p1 0 0.5
fbal p1 0 vbsense -1
rcm cm 0 1e9 noisy=0
