* envdet static operating point: idd and static differential output (zest-sizer)
{% include "envdet_bench_common.j2" %}
vsp srcp 0 dc 0
vsn srcn 0 dc 0
.op
.end
