* LNA bench: operating point only (supply current over corners) (zest-sizer)
{% include "lna_bench_common.j2" %}
vs src 0 dc 0
rs src p1 {{ rs }} noisy=0
.op
.end
