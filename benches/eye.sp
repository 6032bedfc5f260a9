Dauro eye: light-on to a PRBS7 at 1 Gb/s of height eye_level, for the records (make model-records)
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/tia_probe.spice
.include $ROOT/build/stimulus/eye_unit.spice

* the unit pattern scaled to the photocurrent; a bench stimulus, ahead of the photodiode model
.param eye_level=1.5m
elight light 0 unit 0 {eye_level}

.options klu

.control
set num_threads=1
save outp outn
save @n.xprobe.xm1.nsg13_lv_nmos[vds] @n.xprobe.xm1.nsg13_lv_nmos[vdss]
save @n.xprobe.xmp.nsg13_lv_pmos[vds] @n.xprobe.xmp.nsg13_lv_pmos[vdss]
tran 25p 1.3u 0 25p
let m1_margin = @n.xprobe.xm1.nsg13_lv_nmos[vds] - @n.xprobe.xm1.nsg13_lv_nmos[vdss]
let mp_margin = abs(@n.xprobe.xmp.nsg13_lv_pmos[vds]) - abs(@n.xprobe.xmp.nsg13_lv_pmos[vdss])
wrdata eye.txt v(outp)-v(outn) m1_margin mp_margin
.endc
.end
