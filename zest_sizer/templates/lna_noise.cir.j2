* LNA bench: .noise against the differential source (zest-sizer)
{% include "lna_bench_common.j2" %}
* source: 1 V ac behind {{ rs }} ohm, noiseless (noisy=0): its T0 = 290 K noise is added analytically,
* NF = 10 log10(1 + inoise^2 / (4 k T0 Rs)); the circuit's own noise is at the corner temperature.
* (a deck of its own: ngspice numbers noise plots after other analyses' plots otherwise)
vs src 0 dc 0 ac 1
rs src p1 {{ rs }} noisy=0
.noise v(outp,outn) vs lin {{ n_noise }} {{ noise_lo }} {{ noise_hi }}
.end
