* envelope detector (zest-sizer): squaring pair + replica, cascodes, PMOS loads with parallel Rf,
* AC-coupled NMOS gain stages, a large-pair PMOS last stage, Rout/Cout
* pins: INP INN OUTP OUTN VDD VSS; differential output, v(OUTP)-v(OUTN) rises with the envelope
{% if cdl %}
* LVS view: NMOS bulks and resistor substrate pins on VSS, PMOS bulks on VDD (the layout ties them with plain
* taps); tap devices (ptap1 VSS-sub!, ntap1) only where a layout draws its taps as devices (taps > 0)
{% else %}
* simulation view: needs the kit's MOS/RES corner libraries and cornerCAP.lib (cap_cmim) loaded by the bench
{% endif %}
{% if note %}
* {{ note }}
{% endif %}
.SUBCKT {{ subname }} {{ pins }}
{% for line in lines %}
{{ line }}
{% endfor %}
{% if cdl %}
{% for i in range(taps[0]) %}
Rptap{{ i }} VSS sub! ptap1 A=0.6084p P=3.12u m=1
{% endfor %}
{% for i in range(taps[1]) %}
Rntap{{ i }} VDD VDD ntap1 A=0.6084p P=3.12u m=1
{% endfor %}
{% endif %}
.ENDS
