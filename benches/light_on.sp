Dauro light-on: dark, then a 1.5 mA pp PRBS7 up to one settled pattern, for settling and supply power
.include $ROOT/benches/lib/channel.spice
.include $ROOT/build/stimulus/prbs_1p5ma.spice

.options klu

.control
set num_threads=1
save xdut.vc vdd vsupply#branch
* the prbs record's light, stopped once the loop has settled and one pattern has followed
tran 25p 1.05u 0 100p
wrdata light_on.txt v(xdut.vc) v(vdd) i(vsupply)
.endc
.end
