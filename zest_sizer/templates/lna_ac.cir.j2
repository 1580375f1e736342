* LNA bench: op (idd), ac gain and stability sweep, (zest-sizer)
{% include "lna_bench_common.j2" %}
* source: 1 V ac behind {{ rs }} ohm
vs src 0 dc 0 ac 1
rs src p1 {{ rs }} noisy=0
.save all
.op
.ac lin {{ n_band }} {{ band_lo }} {{ band_hi }}
.ac dec 50 1e8 2e10
.end
