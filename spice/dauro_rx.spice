* Dauro receive channel, photodiode input to limited differential output
.subckt dauro_rx in outp outn ibias ith adapt vdd vss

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
xla eqp eqn outp outn vbn vbp vdd vss la


* the boost's control: adapt low holds vq at vss, the fixed response; high closes the loop
xad eqp eqn adapt vq vbn vbp vdd vss eq_adapt

.ends dauro_rx
