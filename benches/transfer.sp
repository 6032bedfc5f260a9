Dauro transfer: steady photocurrent to the TIA output with the compression loop closed
.include $ROOT/benches/lib/channel.spice

vlight light 0 dc 0

.control
set num_threads=1
dc vlight 0 1.5m 10u
wrdata transfer.txt v(xdut.out) v(xdut.ref) v(xdut.g) v(xdut.vc)
let drop = v(xdut.ref) - v(xdut.out)
meas dc out_drop_max_mv max drop
let out_drop_mv = out_drop_max_mv * 1e3
print out_drop_mv
.endc
.end
