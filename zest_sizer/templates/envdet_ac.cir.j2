* envdet input divider at the carrier: |v(inp)-v(inn)| for 1 V differential at the source (zest-sizer)
{% include "envdet_bench_common.j2" %}
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
.ac lin 1 {{ f }} {{ f }}
.end
