* LNA bench: small differential step ({{ step_mv }} mV), settling check (zest-sizer)
{% include "lna_bench_common.j2" %}
vs src 0 dc 0 pulse(0 {{ step_mv }}m 1n 20p 20p 100n 200n)
rs src p1 {{ rs }}
.control
option method=gear
.endc
.tran 2p {{ t_stop }}n
.end
