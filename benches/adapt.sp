Dauro adapt: PRBS7 through a fibre of fibre MHz (0 for none), the loop closed or held by adapt_on
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/eq_probe.spice

* the unit pattern from its mean through each fibre, the chosen one scaled to the photocurrent
.param adapt_level=150u fibre=400
anone %v([unit_none]) light_none
af400 %v([unit_f400]) light_f400
af700 %v([unit_f700]) light_f700
.model light_none filesource (file="$ROOT/build/stimulus/adapt_none.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model light_f400 filesource (file="$ROOT/build/stimulus/adapt_f400.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model light_f700 filesource (file="$ROOT/build/stimulus/adapt_f700.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
elight light l1 unit_f400 0 {adapt_level * (fibre == 400)}
el1 l1 l2 unit_f700 0 {adapt_level * (fibre == 700)}
el2 l2 0 unit_none 0 {adapt_level * (fibre == 0)}

* adapt rises at 20 ns, and a short low pulse at the end of the data check knocks vq back
.param adapt_on=1 adapt_pulse_at=1.9u

.options klu

.control
set num_threads=1
* boost of the probe against vq, 500 MHz over 100 MHz
foreach vq 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alter @vprobe_vq[dc] = $vq
  ac lin 5 100meg 500meg
  wrdata adapt_probe_$vq v(probe_p)-v(probe_n)
end
save outp outn xdut.vq xdut.xad.vh xdut.xad.vw
tran 25p 2.281u 0 50p
wrdata adapt.txt v(outp)-v(outn) v(xdut.vq) v(xdut.xad.vh)-v(xdut.xad.vw)
.endc
.end
