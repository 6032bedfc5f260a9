Dauro thd: 50 MHz 400 uA pp sine on 200 uA, TIA output after the loop settles, then a threshold step
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/tia_probe.spice
.include $ROOT/build/stimulus/thd_400ua.spice

.options klu

.control
set num_threads=1
save xdut.out xdut.vc
* saturation margins of the TIA, from its schematic copy (magnitudes for the PMOS)
save @n.xprobe.xm1.nsg13_lv_nmos[vds] @n.xprobe.xm1.nsg13_lv_nmos[vdss]
save @n.xprobe.xmp.nsg13_lv_pmos[vds] @n.xprobe.xmp.nsg13_lv_pmos[vdss]
tran 25p 1.081u 0 100p
let m1_margin = @n.xprobe.xm1.nsg13_lv_nmos[vds] - @n.xprobe.xm1.nsg13_lv_nmos[vdss]
let mp_margin = abs(@n.xprobe.xmp.nsg13_lv_pmos[vds]) - abs(@n.xprobe.xmp.nsg13_lv_pmos[vdss])
wrdata thd.txt v(xdut.out) v(xdut.vc) m1_margin mp_margin
.endc
.end
