Dauro thd: 50 MHz 400 uA pp sine on 200 uA, TIA output after the loop settles
.include $ROOT/benches/lib/channel.spice

vlight light 0 sin(200u 200u 50meg 0 0 0)

.control
set num_threads=1
save xdut.out
tran 10p 1.2u 0 10p
wrdata thd.txt v(xdut.out)
.endc
.end
