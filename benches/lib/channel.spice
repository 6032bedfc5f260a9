* Whole-channel bench fixture: supply, photodiode, bench currents and the output load
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/spice/agc.spice
.include $ROOT/spice/la.spice
.include $ROOT/spice/dauro_rx.spice
.param vdd=1.2
.param ith_amps=10u

vsupply vdd 0 {vdd}

* photodiode cathode on the supply through its bond wire, decoupled at the cathode
rpd vdd vpd 10
cpd vpd 0 1n
xpd vpd in light photodiode

* bench reference currents, each with its own output resistance
iref vdd ibias 100u
rbias vdd ibias 10meg
isth ith 0 {ith_amps}
rith ith 0 10meg

xdut in outp outn ibias ith vdd 0 dauro_rx

* clock recovery input, 50 fF differential
cload outp outn 50f
