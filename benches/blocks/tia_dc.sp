TIA DC bench: out and MS current against mean photocurrent, headroom, MS turn-on

.param vdd=1.2
.param vcset=1.0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../benches/lib/photodiode.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/tia.spice
.include ../../build/netlist/shunt.spice
.include ../../build/netlist/tia_rep.spice

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

vlight light 0 0
rpd vdd vpd 10
xpd vpd in light photodiode

xtia in out vbp vdd 0 tia
xshunt in out vc g vbn vdd 0 shunt
vrep vdd vdd_rep 0
xrep ref vc vbp vdd_rep 0 tia_rep
* peak detector input on ref
xpkr vdd ref 0 0 sg13_lv_nmos w=12u l=0.13u ng=1

vvc vcs 0 {vcset}
rvc vcs vc 10k

xeq vdd out 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
xpk vdd out 0 0 sg13_lv_nmos w=12u l=0.13u ng=1

.control
set num_threads=1
set bench_error = 0
save v(out) v(in) v(g) v(ref) v(vcs) i(vrep) @n.xshunt.xms.nsg13_lv_nmos[ids]
+ @n.xtia.xm1.nsg13_lv_nmos[vds] @n.xtia.xm1.nsg13_lv_nmos[vdss]
+ @n.xtia.xmp.nsg13_lv_pmos[vds] @n.xtia.xmp.nsg13_lv_pmos[vdss]

* dark level and MS turn-on, the vc at which MS reaches 1 uA in the dark
dc vvc 1.0 0.0 -0.002
let ims = @n.xshunt.xms.nsg13_lv_nmos[ids]
let vc_on = -999
meas dc vc_on find v(vcs) when ims=1e-6
meas dc out_dark find v(out) at=1.0
meas dc ref_dark find v(ref) at=1.0
meas dc irep find i(vrep) at=1.0
let irep_ma = irep*1e3
if vc_on < 0.05 or vc_on > 0.99
  set bench_error = 1
end
let dark_offset_mv = (out_dark - ref_dark)*1e3
echo "vc_on = $&vc_on"
echo "out_dark = $&out_dark"
echo "ref_dark = $&ref_dark"
echo "dark_offset_mv = $&dark_offset_mv"
echo "irep_ma = $&irep_ma"
set vcon = "$&vc_on"
set vout0 = "$&out_dark"

* upper headroom: lowering vc in the dark lifts out above its dark level
let mp_margin = @n.xtia.xmp.nsg13_lv_pmos[vds] - @n.xtia.xmp.nsg13_lv_pmos[vdss]
let excursion = (v(out) - out_dark)*1e3
let mp_up = -999
meas dc mp_up find mp_margin when excursion=150
if mp_up < -1
  set bench_error = 1
end
let mp_margin_mv_up150 = mp_up*1e3
echo "mp_margin_mv_up150 = $&mp_margin_mv_up150"

* lower headroom: MS off, light pulls out 250 mV below its dark level
alter vvc dc = 1.0
dc vlight 0 0.5m 0.005m
let m1_margin = @n.xtia.xm1.nsg13_lv_nmos[vds] - @n.xtia.xm1.nsg13_lv_nmos[vdss]
let excursion = (v(out) - $vout0)*1e3
let m1_down = -999
meas dc m1_down find m1_margin when excursion=-250
if m1_down < -1
  set bench_error = 1
end
let m1_margin_mv_down250 = m1_down*1e3
echo "m1_margin_mv_down250 = $&m1_margin_mv_down250"

* transfer at several vc, from rest down to deep compression
set step = 0
foreach dvc 0.05 0 -0.1 -0.2 -0.3
  let vcval = $vcon + $dvc
  set vcv = "$&vcval"
  alter vvc dc = $vcv
  dc vlight 0 1.5m 0.025m
  let ims = @n.xshunt.xms.nsg13_lv_nmos[ids]
  let excursion = (v(out) - $vout0)*1e3
  let e0 = -9999
  let e3 = -9999
  meas dc e0 find excursion at=0
  meas dc e1 find excursion at=0.3m
  meas dc e2 find excursion at=0.75m
  meas dc e3 find excursion at=1.2m
  meas dc i2 find ims at=0.75m
  meas dc i3 find ims at=1.2m
  if e0 < -9000 or e3 < -9000
    set bench_error = 1
  end
  let i2 = i2*1e6
  let i3 = i3*1e6
  echo "vc_$step = $vcv"
  echo "out_mv_0_vc$step = $&e0"
  echo "out_mv_300u_vc$step = $&e1"
  echo "out_mv_750u_vc$step = $&e2"
  echo "out_mv_1200u_vc$step = $&e3"
  echo "ms_ua_750u_vc$step = $&i2"
  echo "ms_ua_1200u_vc$step = $&i3"
  let next = $step + 1
  set step = "$&next"
end
echo "bench_error = $bench_error"
.endc
.end
