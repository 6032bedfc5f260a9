* Dauro receive channel, photodiode input to limited differential output
.subckt dauro_rx in outp outn ibias ith vdd vss

* bias
xbias ibias vbn vbp vdd vss bias

* front end with compression
xtia in out vbp vdd vss tia
xshunt in out vc g vbn vdd vss shunt
xrep ref vc vbp vdd vss tia_rep
xagc out ref vc ith vbn vbp vdd vss agc

* equaliser and limiting amplifier
* out falls with light, and the equaliser inverts, so outp rises with light
xeq out eqp eqn vq vbn vdd vss eq
xqb vq vbn vbp vdd vss eq_qbias

* the adaptive detectors' inputs, 40 fF on each equaliser output
xcdp eqp vss cap_cmim w=5.16e-6 l=5.16e-6 m=1
xcdn eqn vss cap_cmim w=5.16e-6 l=5.16e-6 m=1
xla eqp eqn outp outn vbn vbp vdd vss la

.ends dauro_rx
