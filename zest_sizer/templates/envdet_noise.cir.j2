* envdet output noise at the static operating point (zest-sizer)
{% include "envdet_bench_common.j2" %}
vsp srcp 0 dc 0 ac 1
vsn srcn 0 dc 0
.noise v(outp,outn) vsp dec {{ ppd }} {{ fmin }} {{ fmax }}
.end
