* LNA bench: S-parameters against a {{ rs }} ohm differential port through the ideal balun (zest-sizer)
{% include "lna_bench_common.j2" %}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 {{ rs }}
* ngspice's .sp needs two ports: port 2 is a dummy terminated port, isolated from the DUT
vp2 p2 0 dc 0 ac 1 portnum 2 z0 {{ rs }}
rdum p2 0 {{ rs }}
.sp lin {{ n_band }} {{ band_lo }} {{ band_hi }}
.sp lin 100 1e8 1e10
.end
