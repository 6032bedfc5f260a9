Dauro power budget: each block's supply power, dark and over the checked 1.5 mA pp PRBS7
.include $ROOT/benches/lib/parts.spice
.include $ROOT/benches/lib/references.spice
.include $ROOT/build/stimulus/prbs_1p5ma.spice
.param vdd=1.2

* the channel's blocks as in dauro_rx, each on its own ammeter from the bench supply
.subckt dauro_rx_split in outp outn ibias ith adapt vdd vss
vam_bias vdd vdd_bias 0
vam_tia vdd vdd_tia 0
vam_shunt vdd vdd_shunt 0
vam_rep vdd vdd_rep 0
vam_agc vdd vdd_agc 0
vam_eq vdd vdd_eq 0
vam_la vdd vdd_la 0
vam_adapt vdd vdd_adapt 0
xbias ibias vbn vbp vdd_bias vss bias
xtia in out vbp vdd_tia vss tia
xshunt in out vc g vbn vdd_shunt vss shunt
xrep ref vc vbp vdd_rep vss tia_rep
xagc out ref vc ith vbn vbp vdd_agc vss agc
xeq out eqp eqn vq vbn vdd_eq vss eq
xla eqp eqn outp outn vbn vbp vdd_la vss la
xad eqp eqn adapt vq vbn vbp vdd_adapt vss eq_adapt
.ends dauro_rx_split

vsupply vdd 0 {vdd}
vphoto vphoto 0 {vdd}
rpd vphoto vpd 10
cpd vpd 0 1n
xpd vpd in light photodiode
xdut in outp outn ibias ith adapt vdd 0 dauro_rx_split
cload outp outn 50f

.options klu

.control
set num_threads=1
save vdd vsupply#branch v.xdut.vam_bias#branch v.xdut.vam_tia#branch v.xdut.vam_shunt#branch
save v.xdut.vam_rep#branch v.xdut.vam_agc#branch v.xdut.vam_eq#branch v.xdut.vam_la#branch v.xdut.vam_adapt#branch
tran 10p 1.3u 0 10p
wrdata power_budget.txt v(vdd) i(vsupply) i(v.xdut.vam_bias) i(v.xdut.vam_tia) i(v.xdut.vam_shunt) i(v.xdut.vam_rep) i(v.xdut.vam_agc) i(v.xdut.vam_eq) i(v.xdut.vam_la) i(v.xdut.vam_adapt)
.endc
.end
