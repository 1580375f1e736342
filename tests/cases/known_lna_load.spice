* Known-answer DUT for the LNA benches' output load (written by the project, not a block: ideal elements on
* purpose). Pins in the LNA's order. The c-bench-known case drives ideal outputs, which no bench load can
* change; this one drives each output through 1 kohm, so the gain in band depends on the detector-input model
* the benches hang on OUTP/OUTN (36 fF || 100 kohm per side): a wrong load shows as a wrong gain.
* - input: 100 ohm from each input pin to VSS (200 ohm differential, noisy at the simulation temperature)
* - amplifier: noiseless, differential gain 20 (GLO low) or 2 (GLO high), flat; 1 kohm (noiseless) in series
*   with each output
* - supply: 2.4 kohm from VDD to VSS (noiseless)
.subckt lna INP INN OUTP OUTN VDD VSS GLO
rinp INP VSS 100
rinn INN VSS 100
bop op VSS v = 10*v(INP,INN)*(v(GLO,VSS) > 0.6 ? 0.1 : 1)
bon on VSS v = -10*v(INP,INN)*(v(GLO,VSS) > 0.6 ? 0.1 : 1)
routp op OUTP 1k noisy=0
routn on OUTN 1k noisy=0
rdd VDD VSS 2.4k noisy=0
.ends lna
