* LNA bench: a {{ step_mv }} mV differential step, then a common-mode current kick; settling check (zest-sizer)
{% include "lna_bench_common.j2" %}
vs src 0 dc 0 pulse(0 {{ step_mv }}m 1n 20p 20p 100n 200n)
rs src p1 {{ rs }}
* common-mode kick: equal current pulses into both outputs (exercises the common-mode loops with the bond wire)
icmp 0 outp pulse(0 50u 6n 20p 20p 1n 200n)
icmn 0 outn pulse(0 50u 6n 20p 20p 1n 200n)
.control
option method=gear
.endc
.tran 5p {{ t_stop }}n
.end
