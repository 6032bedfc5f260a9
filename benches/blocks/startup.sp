Dauro start-up: supply ramp from 0 in 1 us with no light, the compression loop must reach rest

.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/tia.spice
.include ../../build/netlist/shunt.spice
.include ../../build/netlist/tia_rep.spice
.include ../../build/netlist/peakdet.spice
.include ../../build/netlist/ota5t.spice
.include ../../build/netlist/eq.spice
.include ../../build/netlist/la_stage.spice
.include ../../build/netlist/la_dcoc.spice
.include ../../benches/lib/photodiode.spice
.include ../../spice/agc.spice
.include ../../spice/la.spice
.include ../../spice/dauro_rx.spice
.options method=gear reltol=1e-4

* supply ramp, then held
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* photodiode dark, cathode on the supply through its bond wire
vlight light 0 0
rpd vdd vpd 10
xpd vpd in light photodiode

* bench reference currents
iref vdd ibias 100u
rbias vdd ibias 10meg
isth ith 0 10u
rith ith 0 10meg

xdut in outp outn ibias ith vdd 0 dauro_rx
cload outp outn 50f

.control
set num_threads=1
set bench_error = 0

* rest state from the operating point at full supply
op
let vc_op = v(xdut.vc)
let offset_op_mv = (v(xdut.out) - v(xdut.ref))*1e3
set vcop = "$&vc_op"
set offop = "$&offset_op_mv"

save xdut.vc xdut.out xdut.ref vdd
tran 10p 1.3u 0 10p
let vc_end = -1
let out_end = -1
let ref_end = -1
meas tran vc_end avg v(xdut.vc) from=1.25u to=1.3u
meas tran out_end avg v(xdut.out) from=1.25u to=1.3u
meas tran ref_end avg v(xdut.ref) from=1.25u to=1.3u
let offset_end_mv = (out_end - ref_end)*1e3
let vc_error_mv = (vc_end - $vcop)*1e3

* A latch holds vc and out near 0.2 V, hundreds of mV from the operating point. At tt vc is
* still returning from the rest clamp's undershoot when the record ends, hence 60 mV.
if vc_end < 0 or out_end < 0 or ref_end < 0
  set bench_error = 1
end
if abs(vc_error_mv) > 60 or abs(offset_end_mv - $offop) > 30
  set bench_error = 1
end
echo "vc_op = $vcop"
echo "vc_end = $&vc_end"
echo "vc_error_mv = $&vc_error_mv"
echo "out_end = $&out_end"
echo "offset_op_mv = $offop"
echo "offset_end_mv = $&offset_end_mv"
echo "bench_error = $bench_error"
.endc
.end
