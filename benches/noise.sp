Dauro noise: equaliser output noise 10 kHz to 1 GHz over the 100 MHz transimpedance
.include $ROOT/benches/lib/channel.spice

vlight light 0 dc 0 ac 1

.control
set num_threads=1
ac dec 10 10meg 1g
let zt = mag(v(xdut.eqp) - v(xdut.eqn))
meas ac zt100 find zt at=100meg
noise v(xdut.eqp, xdut.eqn) vlight dec 40 10k 1g
wrdata noise.txt noise1.onoise_spectrum noise1.inoise_spectrum
print onoise_total
let in_rms_na = onoise_total / ac1.zt100 * 1e9
let zt100_kohm = ac1.zt100 / 1e3
print in_rms_na zt100_kohm
.endc
.end
