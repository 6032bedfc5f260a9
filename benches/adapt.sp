Dauro adapt: PRBS7 through a 400 MHz fibre with the equaliser adapting, from the settled operating point
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/eq_probe.spice

* the unit pattern from its mean, where the operating point has the compression settled
.param adapt_level=150u
aunit %v([unit]) fibre_light
.model fibre_light filesource (file="$ROOT/build/stimulus/adapt_f400.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
elight light 0 unit 0 {adapt_level}

* adapt rises at 20 ns, and a short low pulse at the end of the data check knocks vq back
.param adapt_on=1 adapt_pulse_at=1.9u

.options klu

.control
set num_threads=1
* boost of the probe against vq, 500 MHz over 100 MHz
foreach vq 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter @vprobe_vq[dc] = $vq
  ac lin 5 100meg 500meg
  wrdata adapt_probe_$vq v(probe_p)-v(probe_n)
end
save outp outn xdut.vq xdut.xad.vh xdut.xad.vw
tran 25p 2.281u 0 50p
wrdata adapt.txt v(outp)-v(outn) v(xdut.vq) v(xdut.xad.vh)-v(xdut.xad.vw)
.endc
.end
