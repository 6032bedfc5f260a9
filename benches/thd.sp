Dauro thd: 50 MHz 400 uA pp sine on 200 uA, TIA output after the loop settles, then a threshold step
.include $ROOT/benches/lib/channel.spice
.include $ROOT/build/stimulus/thd_400ua.spice

.control
set num_threads=1
save xdut.out xdut.vc
tran 10p 1.581u 0 10p
wrdata thd.txt v(xdut.out) v(xdut.vc)
.endc
.end
