Dauro noise budget: each device's share of the equaliser output noise, 10 kHz to 1 GHz
.include $ROOT/benches/lib/channel.spice

vlight light 0 dc 0 ac 1

.control
set num_threads=1
ac dec 10 10meg 1g
let zt = mag(v(xdut.eqp) - v(xdut.eqn))
meas ac zt100 find zt at=100meg

* A summary count of 1 makes ngspice keep every device's integrated output noise in noise2,
* which the post script groups by part.
noise v(xdut.eqp, xdut.eqn) vlight dec 40 10k 1g 1
let in_rms_na = onoise_total / ac1.zt100 * 1e9
let zt100 = ac1.zt100
print in_rms_na
set filetype=ascii
write budget_totals.raw
.endc
.end
