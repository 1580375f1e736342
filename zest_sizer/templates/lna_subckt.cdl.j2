* 3-stage differential shunt-feedback LNA (zest-sizer, LVS view for the kit's KLayout LVS)
* rppd third pin and NMOS bulk = VSS (the substrate, tied by the ptap1 tap); PMOS bulk = VDD (ntap1)
.SUBCKT lna {{ pins }}
{% for line in lines %}
{{ line }}
{% endfor %}
Rptap1 VSS sub! ptap1 w=0.78u l=0.78u
Rntap1 VDD sub! ntap1 w=0.78u l=0.78u
.ENDS
