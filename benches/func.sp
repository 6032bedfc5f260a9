Dauro func: 10 uA pp PRBS7 at 1 Gb/s through the whole channel
.include $ROOT/benches/lib/channel.spice
.include $ROOT/build/stimulus/prbs_10ua.spice

.options klu

.control
set num_threads=1
save outp outn
tran 25p 0.45u 0 100p
wrdata func.txt v(outp)-v(outn)
.endc
.end
