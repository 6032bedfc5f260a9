Dauro dc: operating points, dark, at the PRBS mean and at full light, for the saturation margins
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/tia_probe.spice
.include $ROOT/benches/lib/shunt_probe.spice

vlight light 0 dc 0

.control
set num_threads=1
op
echo "operating point: dark"
show all

* shunt state in the dark, from the probes
let ms = @n.xshunt_probe.xms.nsg13_lv_nmos[ids]
let ml = @n.xshunt_probe.xml.nsg13_lv_nmos[ids]
let m1 = @n.xprobe.xm1.nsg13_lv_nmos[ids]
let ma_vgs = @n.xshunt_probe.xma.nsg13_lv_nmos[vgs]
let ma_vth = @n.xshunt_probe.xma.nsg13_lv_nmos[vth]
echo "shunt in the dark: ms $&ms ml $&ml m1 $&m1 ma_vgs $&ma_vgs ma_vth $&ma_vth g $&v(xdut.g) probe_g $&v(shunt_probe_g)"

alter vlight dc = 750u
op
echo "operating point: 750 uA"
show all
alter vlight dc = 1.5m
op
echo "operating point: 1.5 mA"
show all
.endc
.end
