* gm/ID characterisation: {{ devices|length }} devices, nested dc sweep of VDS (inner) and VGS (outer)
* NMOS: gate g, drain d, source and bulk at 0.  PMOS: gate and drain driven at -v(g), -v(d).
vg g 0 0
vd d 0 0
egp gp 0 g 0 -1
edp dp 0 d 0 -1
{% for dev in devices %}
{{ dev.inst }} {{ 'd' if dev.nmos else 'dp' }} {{ 'g' if dev.nmos else 'gp' }} 0 0 {{ dev.model }} w={{ dev.w }} l={{ dev.l }} ng={{ dev.ng }} m=1
{% endfor %}
.save v(g) v(d)
{% for dev in devices %}
.save{% for q in quantities %} @n.{{ dev.inst }}.n{{ dev.model }}[{{ q }}]{% endfor %}

{% endfor %}
.dc vd {{ vds_start }} {{ vds_stop }} {{ vds_step }} vg {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }}
