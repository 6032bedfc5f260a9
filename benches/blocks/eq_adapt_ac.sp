* eq_adapt: detector paths, input load and operating point, inputs held at the eq output level
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/eq_adapt.spice
.param vdd=1.2

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

* eq output level, vdd - 0.14 V
vcm cm 0 {vdd-0.14}
vinp inp cm dc 0 ac 0.5
einn inn cm inp cm -1
vad adapt 0 {vdd}
vsup vdd vdda 0
xdut inp inn adapt vq vbn vbp vdda 0 eq_adapt

* vq held at 0.7 V: without signal the transconductor is off, and this current is the droop's
vmeas vq vqs 0
vqs vqs 0 0.7

.control
set num_threads=1
let fail = 0
op
let supply_ua = 1e6*i(vsup)
let vh_v = v(xdut.vh)
let vw_v = v(xdut.vw)
let vr_v = v(xdut.vr)
let vgb_v = v(xdut.vgb)
let co_v = v(xdut.co)
let pres_v = v(xdut.pres)
let leak_na = 1e9*i(vmeas)
let droop_mv_per_pattern = 1e3*leak_na*1e-9*127e-9/8e-12
let id_det_ua = -1e6*@n.xdut.xmhp.nsg13_lv_pmos[ids]
let gm_id_det = @n.xdut.xmhp.nsg13_lv_pmos[gm]/@n.xdut.xmhp.nsg13_lv_pmos[ids]
let sf_ua = 1e6*@n.xdut.xmsfp.nsg13_lv_nmos[ids]
let cgg_det_ff = 1e15*@n.xdut.xmhp.nsg13_lv_pmos[cgg]
let sp_v = v(xdut.sp)
let at_v = v(xdut.at)
let cs_v = v(xdut.cs)
let ap_v = v(xdut.ap)
let cp_v = v(xdut.cp)
let tail_ua = 1e6*@n.xdut.xmt.nsg13_lv_nmos[ids]
let comp_tail_ua = 1e6*@n.xdut.xmct.nsg13_lv_nmos[ids]
let sink_ua = 1e6*@n.xdut.xmns.nsg13_lv_nmos[ids]
let mirror_ua = -1e6*@n.xdut.xmcdl.nsg13_lv_pmos[ids]
let ref_ua = 1e6*@n.xdut.xmnt0.nsg13_lv_nmos[ids]
print supply_ua leak_na droop_mv_per_pattern vh_v vw_v vr_v vgb_v sp_v at_v cs_v ap_v cp_v co_v pres_v id_det_ua gm_id_det cgg_det_ff sf_ua tail_ua comp_tail_ua sink_ua mirror_ua ref_ua

ac dec 40 100k 10g
let hh = v(xdut.ghp)/(v(inp)-v(cm))
let hw = v(xdut.gwp)/(v(inp)-v(cm))
let hhm = mag(hh)
let hwm = mag(hw)
let yin = -i(vinp)/(v(inp)-v(cm))
let cin = imag(yin)/(2*pi*frequency)
wrdata eq_adapt_paths.txt hh hw
meas ac hh_1g find hhm at=1g
meas ac hw_1g find hwm at=1g
meas ac hw_100m find hwm at=100meg
let hp_half = hh_1g/sqrt(2)
meas ac hp_corner when hhm=hp_half rise=1
let hw_half = hw_100m/sqrt(2)
meas ac wb_corner when hwm=hw_half rise=1
meas ac cin_100m find cin at=100meg
meas ac cin_500m find cin at=500meg
meas ac cin_1g find cin at=1g
let k_1g = hw_1g/hh_1g
let hp_corner_mhz = hp_corner/1e6
let wb_corner_mhz = wb_corner/1e6
let cin_ff_100m = 1e15*cin_100m
let cin_ff_500m = 1e15*cin_500m
let cin_ff_1g = 1e15*cin_1g
print hh_1g hw_1g k_1g hp_corner_mhz wb_corner_mhz cin_ff_100m cin_ff_500m cin_ff_1g
if hp_corner < 1 or wb_corner < 1
  let fail = 1
end
if fail > 0
  echo "bench_error = 1"
end
.endc
.end
