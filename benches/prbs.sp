Dauro prbs: light-on to a 1.5 mA pp PRBS7 at 1 Gb/s, loop settling, the received data, then a threshold step
.include $ROOT/benches/lib/channel.spice
.include $ROOT/build/stimulus/prbs_1p5ma.spice

.control
set num_threads=1
save outp outn xdut.vc vdd vsupply#branch xdut.out xdut.ref xdut.g
tran 10p 1.681u 0 10p
wrdata prbs.txt v(outp)-v(outn) v(xdut.vc) v(vdd) i(vsupply) v(xdut.out) v(xdut.ref) v(xdut.g)
.endc
.end
