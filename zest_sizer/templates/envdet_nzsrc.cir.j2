* envdet output-noise source alone: trrandom gaussian S/H (seed {{ seed }}) shaped by a noiseless RC (zest-sizer)
* the burst bench adds exactly this node to v(OUTP); its statistics do not depend on the detector
.options seed={{ seed }}
vnz nz0 0 dc 0 trrandom(2 {{ ts }} 0 {{ nsig }} 0)
rnz nz0 nz 1k noisy=0
cnz nz 0 {{ cnz }}
.save v(nz)
.tran {{ ts }} {{ tstop }} 0 {{ ts }}
.end
