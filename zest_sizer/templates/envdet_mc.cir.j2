* envdet mismatch Monte Carlo: {{ runs }} runs, seed {{ seed }}, _mismatch sections re-parsed per run (zest-sizer)
{% include "envdet_bench_common.j2" %}
vsp srcp 0 dc 0
vsn srcn 0 dc 0
.control
setseed {{ seed }}
let mc_run = 0
dowhile mc_run < {{ runs }}
  mc_source
  op
  print v(outp)-v(outn) >> {{ outfile }}
  let mc_run = mc_run + 1
end
.endc
.op
.end
