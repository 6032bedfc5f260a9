Dauro prbs: light-on to a 1.5 mA pp PRBS7 at 1 Gb/s, loop settling and the received data
.include $ROOT/benches/lib/channel.spice
.include $ROOT/build/stimulus/prbs_1p5ma.spice

.control
set num_threads=1
save outp outn xdut.vc vdd vsupply#branch xdut.out xdut.ref xdut.g
save @n.xdut.xtia.xm1.nsg13_lv_nmos[vds] @n.xdut.xtia.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xtia.xmp.nsg13_lv_pmos[vds] @n.xdut.xtia.xmp.nsg13_lv_pmos[vdss]
tran 10p 1.3u 0 10p

* saturation margins of the TIA's devices, magnitudes for the PMOS
let m1_margin = @n.xdut.xtia.xm1.nsg13_lv_nmos[vds] - @n.xdut.xtia.xm1.nsg13_lv_nmos[vdss]
let mp_margin = abs(@n.xdut.xtia.xmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtia.xmp.nsg13_lv_pmos[vdss])
wrdata prbs.txt v(outp)-v(outn) v(xdut.vc) v(vdd) i(vsupply) v(xdut.out) v(xdut.ref) v(xdut.g) m1_margin mp_margin
.endc
.end
