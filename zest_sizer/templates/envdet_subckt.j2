* envelope detector (zest-sizer): squaring pair + replica, PMOS loads with parallel Rf, cascoded squarer, AC-coupled gain stages, Rout/Cout
* pins: INP INN OUTP OUTN VDD VSS; differential output, v(OUTP)-v(OUTN) rises with the envelope
{% if cdl %}
* LVS view: NMOS bulk and rppd third pin = VSS (substrate via ptap1), PMOS bulk = VDD (ntap1)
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
Rptap1 VSS sub! ptap1 w=0.78u l=0.78u
Rntap1 VDD sub! ntap1 w=0.78u l=0.78u
{% endif %}
.ENDS
