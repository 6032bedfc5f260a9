Dauro prbs: light-on to a 1.5 mA pp PRBS7 at 1 Gb/s, loop settling, the received data, then a threshold step
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/tia_probe.spice
.include $ROOT/build/stimulus/prbs_1p5ma.spice

.options klu

.control
set num_threads=1
save outp outn xdut.vc xdut.out xdut.ref xdut.g
* saturation margins of the TIA, from its schematic copy (magnitudes for the PMOS)
save @n.xprobe.xm1.nsg13_lv_nmos[vds] @n.xprobe.xm1.nsg13_lv_nmos[vdss]
save @n.xprobe.xmp.nsg13_lv_pmos[vds] @n.xprobe.xmp.nsg13_lv_pmos[vdss]
tran 25p 1.681u 0 100p
let m1_margin = @n.xprobe.xm1.nsg13_lv_nmos[vds] - @n.xprobe.xm1.nsg13_lv_nmos[vdss]
let mp_margin = abs(@n.xprobe.xmp.nsg13_lv_pmos[vds]) - abs(@n.xprobe.xmp.nsg13_lv_pmos[vdss])
wrdata prbs.txt v(outp)-v(outn) v(xdut.vc) v(xdut.out) v(xdut.ref) v(xdut.g) m1_margin mp_margin
.endc
.end
