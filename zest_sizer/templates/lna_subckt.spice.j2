* 3-stage differential shunt-feedback LNA, current-reuse PMOS loads (zest-sizer, simulation view)
* needs the kit's MOS/RES corner libraries and cornerCAP.lib (cap_cmim) loaded by the bench
.subckt lna {{ pins }}
{% for line in lines %}
{{ line }}
{% endfor %}
.ends lna
