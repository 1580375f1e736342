* envdet burst bench: {{ f_ghz }} GHz burst, {{ t_burst_ns }} ns, source amplitude asrc per side (zest-sizer)
{% include "envdet_bench_common.j2" %}
* unit burst (sine, whole cycles, zero DC), scaled per side by asrc (a runner parameter)
vup up 0 dc 0 pwl({{ pwl }})
esp srcp 0 up 0 {asrc}
esn srcn 0 up 0 {-asrc}
{% if noise %}
{% include "envdet_shaping.j2" %}
* the noise adds to OUTP (bench node outpn = v(outp) + noise)
enz outpn 0 vol='v(outp)+v(nz)'
{% else %}
enz outpn 0 vol='v(outp)'
{% endif %}
.save v(outpn) v(outn) v(outp) v(inp) v(inn) i(vdd)
.control
option method=gear
.endc
.tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
.end
