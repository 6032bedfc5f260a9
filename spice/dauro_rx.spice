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
xeq out eqp eqn vbn vdd vss eq
xla eqp eqn outp outn vbn vbp vdd vss la

.ends dauro_rx
