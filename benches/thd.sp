Dauro thd: 50 MHz 400 uA pp sine on 200 uA, TIA output after the loop settles
.include $ROOT/benches/lib/channel.spice

vlight light 0 sin(200u 200u 50meg 0 0 0)

.control
set num_threads=1
save xdut.out
save @n.xdut.xtia.xm1.nsg13_lv_nmos[vds] @n.xdut.xtia.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xtia.xmp.nsg13_lv_pmos[vds] @n.xdut.xtia.xmp.nsg13_lv_pmos[vdss]
tran 10p 1.2u 0 10p

* saturation margins of the TIA's devices, magnitudes for the PMOS
let m1_margin = @n.xdut.xtia.xm1.nsg13_lv_nmos[vds] - @n.xdut.xtia.xm1.nsg13_lv_nmos[vdss]
let mp_margin = abs(@n.xdut.xtia.xmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtia.xmp.nsg13_lv_pmos[vdss])
wrdata thd.txt v(xdut.out) m1_margin mp_margin
.endc
.end
