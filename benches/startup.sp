Dauro startup: supply ramp from 0 in 0.3 us, dark; the compression loop must come to rest, not latch
.include $ROOT/benches/lib/parts.spice
.include $ROOT/benches/lib/fixture.spice
.param vdd=1.2

* The operating point takes the DC values, the transient the ramps. The reference currents come
* up with the supply, since a bench source that forced 10 uA into an unpowered chip would drag
* ref below ground.
vsupply vdd 0 dc {vdd} pwl(0 0 0.3u {vdd})
iref vdd ibias dc 100u pwl(0 0 0.3u 100u)
rbias vdd ibias 10meg
isth ith 0 dc 10u pwl(0 0 0.3u 10u)
rith ith 0 10meg
vlight light 0 0

.options klu

.control
set num_threads=1
op
let vc_rest = v(xdut.vc)
let offset_rest = v(xdut.out) - v(xdut.ref)

save xdut.vc xdut.out xdut.ref
tran 1n 3u 0 2n
meas tran vc_end avg v(xdut.vc) from=2.95u to=3u
meas tran out_end avg v(xdut.out) from=2.95u to=3u
meas tran ref_end avg v(xdut.ref) from=2.95u to=3u

* A latch holds vc and out near 0.2 V, hundreds of mV from rest. The record runs 3 us, longer
* than the other transients, because at ss_cold the detectors' hold capacitors come back from the
* ramp's minimum only at their droop rate, and the loop rests about 2 us after the ramp.
let vc_error_mv = abs(vc_end - op1.vc_rest) * 1e3
let out_error_mv = abs(out_end - ref_end - op1.offset_rest) * 1e3
print vc_error_mv out_error_mv
.endc
.end
