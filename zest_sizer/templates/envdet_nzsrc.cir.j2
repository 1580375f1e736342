* envdet output-noise source alone (zest-sizer): the same network the burst bench adds to v(OUTP)
{% include "envdet_shaping.j2" %}
.save v(nz)
.tran {{ ts }} {{ tstop }} 0 {{ ts }}
.end
