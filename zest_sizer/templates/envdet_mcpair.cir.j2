* MC set-up check: two identical {{ model }} devices, {{ runs }} runs, seed {{ seed }} (zest-sizer)
vg g 0 0.6
vd d 0 0.6
xm1 d g 0 0 {{ model }} w={{ w }} l={{ l }} ng=1 m=1
xm2 d g 0 0 {{ model }} w={{ w }} l={{ l }} ng=1 m=1
.control
setseed {{ seed }}
let mc_run = 0
dowhile mc_run < {{ runs }}
  mc_source
  op
  print @n.xm1.n{{ model }}[vth] - @n.xm2.n{{ model }}[vth] >> {{ outfile }}
  let mc_run = mc_run + 1
end
.endc
.op
.end
