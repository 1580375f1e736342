* envdet burst bench: {{ f_ghz }} GHz burst, {{ t_burst_ns }} ns, source amplitude asrc per side (zest-sizer)
{% include "envdet_bench_common.j2" %}
* unit burst (sine, whole cycles, zero DC), scaled per side by asrc (a runner parameter)
vup up 0 dc 0 pwl({{ pwl }})
esp srcp 0 up 0 {asrc}
esn srcn 0 up 0 {-asrc}
{% if noise %}
* transient noise at the output (bench): trrandom gaussian S/H, shaped by a noiseless RC, added to OUTP
.options seed={{ seed }}
vnz nz0 0 dc 0 trrandom(2 {{ ts }} 0 {{ nsig }} 0)
rnz nz0 nz 1k noisy=0
cnz nz 0 {{ cnz }}
enz outpn 0 vol='v(outp)+v(nz)'
{% else %}
enz outpn 0 vol='v(outp)'
{% endif %}
.save v(outpn) v(outn) v(outp) v(inp) v(inn) i(vdd)
.control
option method=gear
.endc
.tran {{ tstep }} {{ tstop }}
.end
