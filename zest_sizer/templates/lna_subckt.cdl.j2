* 3-stage differential shunt-feedback LNA (zest-sizer, LVS view for the kit's KLayout LVS)
* NMOS bulks and rppd bodies on sub! (the substrate, tied to VSS by the ptap1 taps); PMOS bulks on their n-well nets (ntap1 to VDD)
.SUBCKT lna {{ pins }}
{% for line in lines %}
{{ line }}
{% endfor %}
.ENDS
