* LNA bias reference alone: current into the vbn0 diode (zest-sizer)
vdd VDD 0 {vdd}
vss VSS 0 0
{% for line in lines %}
{{ line }}
{% endfor %}
* a copy of the vbn0 diode, held at the same drain voltage, reads the reference current
xmcopy dcopy vbn0 VSS VSS {{ nmos }} w={{ wo }} l={{ lo }} ng={{ ngo }} m=1
vcopy dcopy vsense 0
ecopy vsense 0 vbn0 0 1
.op
.end
