* output-noise source (bench): trrandom gaussian S/H, seed {{ seed }}, then {{ n_hp }} buffered high-pass and
* {{ n_lp }} buffered low-pass RC sections (1 kohm, noiseless) reproducing the .noise spectrum of the output
.options seed={{ seed }}
vnz nzs0 0 dc 0 trrandom(2 {{ ts }} 0 {{ nsig }} 0)
{% for i in range(n_hp) %}
chp{{ i }} nzs{{ i }} nzh{{ i }} {{ chp }}
rhp{{ i }} nzh{{ i }} 0 1k noisy=0
ehp{{ i }} nzs{{ i + 1 }} 0 nzh{{ i }} 0 1
{% endfor %}
{% for i in range(n_lp) %}
rlp{{ i }} nzs{{ n_hp + i }} nzl{{ i }} 1k noisy=0
clp{{ i }} nzl{{ i }} 0 {{ clp }}
elp{{ i }} {{ "nz" if i == n_lp - 1 else "nzs" ~ (n_hp + i + 1) }} 0 nzl{{ i }} 0 1
{% endfor %}
